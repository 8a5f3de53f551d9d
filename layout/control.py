from types import SimpleNamespace

import pya

import bias as leaf
import swdrv as swdrv_leaf
from floorplan import TRUNK
from ledger import LEDGER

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
        left, right = sorted((driver.transform * pya.DPoint(side * (x + swdrv_leaf.CENTRE), 0) for x in drawn["plate_x"]), key=lambda point: point.x)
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

    # BIAS
    # Drawn upside down, so its legs and outputs face the LNA and its decode faces the control pins.
    bias = sheet.place(leaves["bias"], 45, -21, mirror=True)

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
    sheet.path("TopMetal1", [vb2, (vb2[0], -18.0), (vb2_x, -18.0), (vb2_x, vb2_y)], 1.64)
    sheet.stack("Metal1", "TopMetal1", vb2_x, vb2_y, 1)
    sheet.pin("TopMetal1", "vb2", vb2_x, -4.0)

    # BIAS SUPPLY AND GROUND
    # The leg row's vcc feeds rise straight into the supply trunk, and the ground plate on the
    # bias's gnd trunk runs up to the ground trunk on TopMetal2.
    edge = bias.transform * pya.DPoint(0, -0.24)
    for x in leaf.VCC_FEEDS:
        feed = bias.transform * pya.DPoint(x, 0)
        sheet.rect("Metal5", feed.x - leaf.FEED / 2, edge.y, feed.x + leaf.FEED / 2, TRUNK[0] + 0.5)
    gap = TRUNK[0] - edge.y
    legs = sum(leaf.LEG_MA.values()) / len(leaf.VCC_FEEDS)
    LEDGER.dc_path("bias vcc feed to leg track", legs, wires=[("Metal5", gap + leaf.DRAWN["feed_um"], leaf.FEED)],
                   cuts=[("Via4", 12)])
    LEDGER.dc_path("bias vcc feed on the trunk", legs + leaf.MASTER_MA + leaf.CORE_MA,
                   wires=[("Metal5", gap + leaf.DRAWN["feed_um"], leaf.FEED)])

    # Each reference row has its own plate, and one strip joins them to the ground trunk.
    plates = [bias.transform * pya.DPoint(leaf.TRUNKS["gnd"] + leaf.PLATE_OFFSET, y) for y in leaf.DRAWN["plate_y"]]
    near, far = sorted(plates, key=lambda point: -point.y)
    sheet.rect("TopMetal2", far.x - leaf.PLATE / 2, far.y, far.x + leaf.PLATE / 2, TRUNK[1])
    vt1 = (int((leaf.PLATE - 1.0 - 0.42) / 0.84) + 1) ** 2
    vt2 = (int((leaf.PLATE - 1.0 - 0.9) / 1.96) + 1) ** 2
    vb1_row = leaf.LEG_MA["d1a"] + leaf.LEG_MA["d1b"] + leaf.MASTER_MA + 0.06 + leaf.CORE_MA
    vb2_row = leaf.LEG_MA["d2a"] + leaf.LEG_MA["d2b"]
    LEDGER.dc_path("bias ground plate, vb1 row", vb1_row, cuts=[("TopVia1", vt1), ("TopVia2", vt2)])
    LEDGER.dc_path("bias ground plate, vb2 row", vb2_row, wires=[("TopMetal2", near.y - far.y, leaf.PLATE)],
                   cuts=[("TopVia1", vt1), ("TopVia2", vt2)])
    LEDGER.dc_path("bias ground strip to the trunk", leaf.GROUND_MA, wires=[("TopMetal2", TRUNK[0] - near.y, leaf.PLATE)])

    for name in ("nb", "pg", "po", "emitb", "sense", "kick"):
        _, x, y = bias.pin(name)
        sheet.label("Metal4", f"xbias_{name}", x, y)

    # CONTROL PINS
    _, _, pd_y = driver.pin("pd")
    _, _, txen_y = driver.pin("txen")
    sheet.stack("Metal4", "TopMetal1", -42.0, pd_y, 1)
    sheet.stack("Metal4", "TopMetal1", -45.5, txen_y, 1)
    pd = drop("pd", 48.5)
    txen = drop("txen", 63.3)
    mode = drop("mode", 100.9)
    sheet.path("TopMetal1", [(-42.0, pd_y), (-42.0, -150.0), (pd[0], -150.0), pd], 1.64)
    sheet.path("TopMetal1", [(-45.5, txen_y), (-45.5, -154.0), (txen[0], -154.0), txen], 1.64)
    sheet.path("TopMetal1", [mode, (mode[0], -156.0)], 1.64)
    sheet.pin("TopMetal1", "pd", 0.0, -150.0)
    sheet.pin("TopMetal1", "txen", 0.0, -154.0)
    sheet.pin("TopMetal1", "mode", mode[0], -155.5)

    # VB2 CAPACITOR IN THE BIAS'S EMPTY CORNER
    sheet.cmim(36, 158.0, -96.0)
    sheet.path("TopMetal1", [vb2, (vb2[0], -62.0), (170.0, -62.0), (170.0, -64.0)], 1.64)
    sheet.rect("Metal5", 194.0, -90.0, 203.0, -74.0)
    sheet.strap("Metal5", "TopMetal2", 198.5, -89.5, 202.5, -74.5)
    sheet.rect("TopMetal2", 198.5, -89.5, 202.5, TRUNK[1])
    return SimpleNamespace(driver=driver, bias=bias)
