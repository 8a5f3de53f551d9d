from types import SimpleNamespace

import pya

import bias as leaf
import swdrv as swdrv_leaf
from floorplan import TOP_TRUNK, TRUNK
from ledger import LEDGER, cuts_ohm, wire_ohm, wire_ph

BIAS_X = 45.0  # left edge of the bias
VB2_CAP = 36.0  # side of the VB2 cmim, which sits under the trunks between two vcc feeds
CAP_X = 66.2  # its left edge, from the bias's origin
CAP_GROUND = 2.0  # height of the strap that drops its bottom plate into the ground trunk
TM1_SPACE = 1.64  # TopMetal1 to TopMetal1
CONTROL_TAPS = {"pd": 3.5, "txen": 18.3, "mode": 55.9}  # x on the bias's decode tracks, clear of its trunks
VB2_LINE = -5.4  # y of the vb2 line's run to stage two, over the trunks and clear of their TopMetal1
BASE_LINE = 3.2  # width of each Metal2 base line, clear of the stage-one input capacitor's ring
BUS_PAD = (-0.76, 1.64)  # Metal1 pad on the switch's base bus, from its label


def draw_control(sheet, leaves, row):
    switch, stage1, stage2 = row.switch, row.stage1, row.stage2

    # BASE LINES FROM THE DRIVERS
    # Each base leaves its driver on Metal2 at the outer edge and runs straight up to the start of
    # the switch's base bus, where it drops onto the bus through a Via1 array on a Metal1 pad.
    driver = sheet.place(leaves["swdrv"], 0, -52)
    drawn = swdrv_leaf.DRAWN
    for name, side in (("bt", -1), ("br", 1)):
        exit_point = driver.transform * pya.DPoint(side * (drawn["base_x"] + swdrv_leaf.CENTRE), drawn["base_y"])
        _, base_x, base_y = switch.pin(name)
        inner, outer = base_x - side * 0.15, base_x + side * (BASE_LINE + 0.15)
        sheet.rect("Metal2", exit_point.x - side * 0.3, exit_point.y - swdrv_leaf.BASE / 2,
                   outer, exit_point.y + swdrv_leaf.BASE / 2)
        sheet.rect("Metal2", outer - side * BASE_LINE, exit_point.y - swdrv_leaf.BASE / 2, outer, base_y + BUS_PAD[1])
        sheet.rect("Metal1", inner, base_y + BUS_PAD[0], outer, base_y + BUS_PAD[1])
        columns = int((BASE_LINE - 0.29) / 0.41) + 1
        sheet.via("Metal1", "Metal2", round((inner + outer) / 2, 3), base_y + sum(BUS_PAD) / 2, columns=columns, rows=3)

        # The drive supply plate over the PMOS rises into the supply trunk.
        left, right = sorted((driver.transform * pya.DPoint(side * (x + swdrv_leaf.CENTRE), 0) for x in drawn["plate_x"]),
                             key=lambda point: point.x)
        top = driver.transform * pya.DPoint(0, drawn["plate"][1])
        sheet.rect("Metal5", left.x, top.y, right.x, TRUNK[0] + 0.5)
    run = exit_point.y + swdrv_leaf.BASE / 2
    LEDGER.dc_path("swdrv base to the switch's bus", swdrv_leaf.DRIVE_MA,
                   wires=[("Metal2", drawn["base_run"], swdrv_leaf.BASE), ("Metal2", base_y - run, BASE_LINE)],
                   cuts=[("Via1", drawn["base_cuts"]), ("Via1", 3 * columns)])
    LEDGER.dc_path("swdrv drive supply, trunk to plate", swdrv_leaf.DRIVE_MA,
                   wires=[("Metal5", TRUNK[0] - top.y, right.x - left.x)])

    # DRIVER SUPPLY, GROUND AND CONTROL
    for name, x in (("gnd", -50.5), ("vcc", -40.5), ("pd", -42.0), ("txen", -45.5)):
        _, _, y = driver.pin(name)
        sheet.rect("Metal4", x - 0.5, y - 0.3, -37.0, y + 0.3)
    _, _, y = driver.pin("gnd")
    sheet.stack("Metal4", "TopMetal2", -50.5, y, 2)
    sheet.rect("TopMetal2", -52.1, y, -48.9, TRUNK[1])
    _, _, y = driver.pin("vcc")
    sheet.stack("Metal4", "Metal5", -40.5, y, 1)
    sheet.rect("Metal5", -41.0, y, -40.0, TRUNK[1])

    # VB2 CAPACITOR
    # Right under the trunks, so its bottom plate drops into the ground trunk along its whole top
    # edge: Metal5 stops short of the vcc trunk, and TopVia1 and TopVia2 arrays join it to
    # TopMetal2, which meets the ground trunk. The strap's TopMetal1 keeps its spacing from the
    # cap's own top plate.
    strap_top = TOP_TRUNK[0] - TM1_SPACE  # the strap's TopMetal1 clears the trunk's
    strap_bottom = strap_top - CAP_GROUND
    cap_top = strap_bottom - TM1_SPACE + 0.36  # the cap's top plate sits 0.36 um inside its MIM edge
    cap_left = BIAS_X + CAP_X
    cap = sheet.cmim(VB2_CAP, cap_left, cap_top - VB2_CAP)
    plate = cap.bbox("Metal5")
    sheet.rect("Metal5", plate.left, plate.top - 0.1, plate.right, strap_top)
    sheet.strap("Metal5", "TopMetal2", plate.left, strap_bottom, plate.right, strap_top)
    sheet.rect("TopMetal2", plate.left, strap_bottom, plate.right, TRUNK[0] + 1.0)
    vt1 = int((plate.width() - 1.0 - 0.42) / 0.84 + 1) * int((CAP_GROUND - 1.0 - 0.42) / 0.84 + 1)
    vt2 = int((plate.width() - 1.0 - 0.9) / 1.96 + 1) * int((CAP_GROUND - 1.0 - 0.9) / 1.96 + 1)
    length = TRUNK[0] - cap_top
    LEDGER.ground_return("VB2 cmim", length, vt1 + vt2, wire_ph(length),
                         cuts_ohm("TopVia1", vt1) + cuts_ohm("TopVia2", vt2) + wire_ohm("Metal5", length, plate.width()))

    # BIAS
    # Drawn upside down, so its legs and outputs face the LNA and its decode faces the control pins.
    # It sits under the VB2 capacitor, and its vcc feeds run up past the capacitor's sides.
    bias = sheet.place(leaves["bias"], BIAS_X, plate.bottom - 1.0, mirror=True)

    def drop(name, x_track, top="TopMetal1"):
        """A via stack from one of the bias's Metal4 tracks, at a point clear of its Metal5 trunks."""
        _, _, y = bias.pin(name)
        sheet.stack("Metal4", top, x_track, y, 1)
        return x_track, y

    def tap(name):
        """A via stack from a reference row's track, where the core takes the reference voltage."""
        point = bias.transform * pya.DPoint(*leaf.DRAWN["taps"][name])
        sheet.stack("Metal4", "TopMetal1", point.x, point.y, 1)
        return point.x, point.y

    vb1 = tap("vb1")
    _, vb1_x, vb1_y = stage1.pin("vb")
    sheet.path("TopMetal1", [vb1, (vb1[0], -18.0), (vb1_x, -18.0), (vb1_x, vb1_y)], 1.64)
    sheet.stack("Metal1", "TopMetal1", vb1_x, vb1_y, 1)
    sheet.pin("TopMetal1", "vb1", vb1_x, -4.0)
    vb2 = tap("vb2")
    _, vb2_x, vb2_y = stage2.pin("vb")
    sheet.path("TopMetal1", [vb2, (vb2[0], VB2_LINE), (vb2_x, VB2_LINE), (vb2_x, vb2_y)], 1.64)
    sheet.stack("Metal1", "TopMetal1", vb2_x, vb2_y, 1)
    sheet.pin("TopMetal1", "vb2", vb2_x, -4.0)

    # BIAS SUPPLY AND GROUND
    # The leg row's vcc feeds rise straight into the supply trunk, and the ground plates on the
    # bias's gnd trunk run up to the ground trunk on TopMetal2.
    edge = bias.transform * pya.DPoint(0, -0.24)
    for x in leaf.VCC_FEEDS:
        feed = bias.transform * pya.DPoint(x, 0)
        sheet.rect("Metal5", feed.x - leaf.FEED / 2, edge.y, feed.x + leaf.FEED / 2, TRUNK[0] + 0.5)
    gap = TRUNK[0] - edge.y
    legs = sum(leaf.LEG_MA.values()) / len(leaf.VCC_FEEDS)
    LEDGER.dc_path("bias vcc feed to leg track", legs, wires=[("Metal5", gap + leaf.DRAWN["feed_um"], leaf.FEED)],
                   cuts=[("Via4", leaf.FEED_CUTS[0] * leaf.FEED_CUTS[1])])
    LEDGER.dc_path("bias vcc feed on the trunk", legs + leaf.MASTER_MA + leaf.CORE_MA,
                   wires=[("Metal5", gap + leaf.DRAWN["feed_um"], leaf.FEED)])

    # Each reference row has its own plate, and one strip joins them to the ground trunk.
    plates = [bias.transform * pya.DPoint(leaf.TRUNKS["gnd"] + leaf.PLATE_OFFSET, y) for y in leaf.DRAWN["plate_y"]]
    near, far = sorted(plates, key=lambda point: -point.y)
    sheet.rect("TopMetal2", far.x - leaf.PLATE / 2, far.y, far.x + leaf.PLATE / 2, TRUNK[1])
    vt1 = (int((leaf.PLATE - 1.0 - 0.42) / 0.84) + 1) ** 2
    vt2 = (int((leaf.PLATE - 1.0 - 0.9) / 1.96) + 1) ** 2
    vb1_row = leaf.LEG_MA["d1a"] + leaf.LEG_MA["d1b"] + leaf.MASTER_MA + leaf.CORE_MA
    vb2_row = leaf.LEG_MA["d2a"] + leaf.LEG_MA["d2b"]
    LEDGER.dc_path("bias ground plate, vb1 row", vb1_row, cuts=[("TopVia1", vt1), ("TopVia2", vt2)])
    LEDGER.dc_path("bias ground plate, vb2 row", vb2_row, wires=[("TopMetal2", near.y - far.y, leaf.PLATE)],
                   cuts=[("TopVia1", vt1), ("TopVia2", vt2)])
    LEDGER.dc_path("bias ground strip to the trunk", leaf.GROUND_MA, wires=[("TopMetal2", TRUNK[0] - near.y, leaf.PLATE)])

    for name in ("nb", "pg", "po", "emitb", "sense", "kick"):
        _, x, y = bias.pin(name)
        sheet.label("Metal4", f"xbias_{name}", x, y)

    # CONTROL PINS
    # PD and TXEN run down the driver's outer side and along to the bias's decode, on their own
    # tracks under the bias's upper rows; MODE drops straight to its pin.
    bottom = bias.bbox().bottom
    pd_line, txen_line, mode_end = bottom + 27.0, bottom + 23.0, bottom + 21.0
    _, _, pd_y = driver.pin("pd")
    _, _, txen_y = driver.pin("txen")
    sheet.stack("Metal4", "TopMetal1", -42.0, pd_y, 1)
    sheet.stack("Metal4", "TopMetal1", -45.5, txen_y, 1)
    pd = drop("pd", BIAS_X + CONTROL_TAPS["pd"])
    txen = drop("txen", BIAS_X + CONTROL_TAPS["txen"])
    mode = drop("mode", BIAS_X + CONTROL_TAPS["mode"])
    sheet.path("TopMetal1", [(-42.0, pd_y), (-42.0, pd_line), (pd[0], pd_line), pd], 1.64)
    sheet.path("TopMetal1", [(-45.5, txen_y), (-45.5, txen_line), (txen[0], txen_line), txen], 1.64)
    sheet.path("TopMetal1", [mode, (mode[0], mode_end)], 1.64)
    sheet.pin("TopMetal1", "pd", 0.0, pd_line)
    sheet.pin("TopMetal1", "txen", 0.0, txen_line)
    sheet.pin("TopMetal1", "mode", mode[0], mode_end + 0.5)

    # VB2 TO ITS CAPACITOR
    top_plate = cap.bbox("TopMetal1")
    middle = (top_plate.bottom + top_plate.top) / 2
    sheet.rect("TopMetal1", vb2[0], middle - 0.82, top_plate.left + 1.0, middle + 0.82)
    return SimpleNamespace(driver=driver, bias=bias)
