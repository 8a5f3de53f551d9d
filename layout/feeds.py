from pathlib import Path

import pya

from floorplan import TOP_TRUNK, TRUNK
from ledger import LEDGER, PH_PER_UM, STAGE_ONE_MA, STAGE_TWO_MA, cuts_ohm, plate_cuts, via_ph, wire_ohm
from sheet import METALS

# DESIGN CURRENTS (mA)
# The stage feeds carry the ledger's stage bounds, the same currents their collector straps are
# judged at.
Q1_MA = STAGE_ONE_MA
Q3_MA = STAGE_TWO_MA
STAGE2_MA = 1.0  # Q3's base and the 690 ohm damping load at the output
DRIVER_MA = 3.0  # switch base drive and decode
BIAS_MA = 3.0
SUPPLY_MA = Q1_MA + Q3_MA + STAGE2_MA + DRIVER_MA + BIAS_MA

# FLOORPLAN
SUPPLY_PIN_X = 160.0  # vcc and gnd land here, between the two stage feeds
TM1_SPACE = 1.64  # TopMetal1 to TopMetal1
CROSSING_CLEARANCE = 2.7  # half gap in the TopMetal1 trunk where a control line crosses on TopMetal1
RISER = (99.6, 106.6)  # x span of the supply riser between the stages
Q1_FEED = (99.8, 5.33)  # Q1 feed resistor: x, and height over the riser top
Q1_PLATES = (RISER[0], 108.6)  # x span of the plates over its heads, past the riser's right edge
Q3_FEED = (236.0, -4.0)  # Q3 feed resistor, over the trunks
Q1_RPPD = (8.0, 1.47)  # w and l, 56.4 ohm at tt; its heads carry STAGE_ONE_MA within 1 mA/um
Q3_RPPD = (14.0, 0.95)  # 22.6 ohm at tt; its heads carry STAGE_TWO_MA within 1 mA/um
HEAD_PLATE = 1.0  # plates overhang a resistor head by this much on each side
DROP_GAP = 1.4  # from the MIM edge to a capacitor's ground drop, clear of its top plate
DROP_DEPTH, DROP_WIDTH = 6.0, 10.0  # the drop's via array, 15 TopVia2 cuts
SHUNT_FF = 2.0  # fill capacitance on a pin above this is carried in the straps
ROOT = Path(__file__).resolve().parents[1]


def strap_cuts(bottom, top, box):
    """Cut count per level of Sheet.strap over the box."""
    return list(plate_cuts(bottom, top, box.left, box.bottom, box.right, box.top).items())


def strap(sheet, bottom, top, box):
    sheet.strap(bottom, top, box.left, box.bottom, box.right, box.top)
    return strap_cuts(bottom, top, box)


def rppd_heads(placed, width, length):
    """Metal1 of both heads of an unrotated rppd: the one at its origin first."""
    low = pya.DBox(0.02, -0.43, width - 0.02, -0.13).transformed(placed.transform)
    high = pya.DBox(0.02, length + 0.13, width - 0.02, length + 0.43).transformed(placed.transform)
    return low, high


def feed_resistor(sheet, x, y, size):
    """An unrotated rppd of (w, l) in um, and the Metal1 of its heads."""
    width, length = size
    placed = sheet.device("rppd", x, y, w=f"{width:g}u", l=f"{length:g}u")
    return rppd_heads(placed, width, length)


def head_wire(head, width):
    """A head's Metal1 as a DC wire: the resistor's whole current crosses it, over the resistor's width."""
    return ("Metal1", head.height(), width)


def ground_drop(sheet, name, placed, side):
    """A via array from a capacitor's bottom-plate feed and ring straight up to TopMetal2."""
    local = pya.DBox(side + DROP_GAP, side / 2 - DROP_WIDTH / 2, side + DROP_GAP + DROP_DEPTH, side / 2 + DROP_WIDTH / 2)
    box = local.transformed(placed.transform)
    feed = pya.DBox(side + 0.5, side / 2 - DROP_WIDTH / 2, side + DROP_GAP, side / 2 + DROP_WIDTH / 2)
    sheet.rect("Metal5", *box_coords(feed.transformed(placed.transform)))
    cuts = strap(sheet, "Metal1", "TopMetal2", box)
    record_return(name, DROP_GAP, [("Metal5", DROP_GAP - 0.6, DROP_WIDTH)], cuts)
    return box


def hang_capacitors(sheet, net, xs, y, bar):
    """The two 14 um rfcmims of a feed, hung from its TopMetal1 bar, each with its own drop."""
    feeds, drops = [], []
    for index, x in enumerate(xs):
        placed, feed, _ = sheet.rfcmim(14, x, y, 1)
        sheet.rect("TopMetal1", feed.x - 1.0, bar.bottom, feed.x + 1.0, feed.y + 1.0)
        feeds.append(feed)
        drops.append(ground_drop(sheet, f"{net} capacitor {index + 1}", placed, 14))
    return feeds, drops


def record_return(name, length, wires, cuts):
    upward = [(level, count) for level, count in cuts if level in ("TopVia1", "TopVia2")]
    inductance = PH_PER_UM * length + sum(via_ph(*cut) for cut in upward)
    resistance = sum(wire_ohm(*wire) for wire in wires) + sum(cuts_ohm(*cut) for cut in upward)
    LEDGER.ground_return(name, length, min(count for _, count in upward), inductance, resistance)


def box_coords(box):
    return box.left, box.bottom, box.right, box.top


def crossing_lines(sheet):
    """Centres of the TopMetal1 lines already drawn across the trunk band, which the trunk's
    TopMetal1 must clear."""
    band = pya.Region(pya.DBox(-45.0, TOP_TRUNK[0], 326.0, TOP_TRUNK[1]).to_itype(sheet.layout.dbu))
    lines = pya.Region(sheet.cell.shapes(sheet.layer("TopMetal1"))).merged() & band
    centres = []
    for piece in lines.each():
        box = piece.bbox().to_dtype(sheet.layout.dbu)
        if box.width() > 2 * (CROSSING_CLEARANCE - TM1_SPACE):
            raise ValueError(f"a TopMetal1 line {box.width():.2f} um wide crosses the trunk at x = {box.center().x:.2f}")
        centres.append(box.center().x)
    return sorted(centres)


def draw_feeds(sheet, row):
    stage1, stage2 = row.stage1, row.stage2

    # TRUNKS
    # Metal5 and TopMetal1 carry VCC under the TopMetal2 ground. The TopMetal1 layer is cut
    # where a base or bias line crosses the trunks on TopMetal1.
    sheet.rect("TopMetal2", -52.1, TRUNK[0], 326.0, TRUNK[1])
    sheet.rect("Metal5", -45.0, TRUNK[0], 326.0, TRUNK[1])
    crossings = crossing_lines(sheet)
    edges = [-45.0] + [x for crossing in crossings for x in (crossing - CROSSING_CLEARANCE, crossing + CROSSING_CLEARANCE)] + [326.0]
    for left, right in zip(edges[::2], edges[1::2]):
        strap(sheet, "Metal5", "TopMetal1", pya.DBox(left, TOP_TRUNK[0], right, TOP_TRUNK[1]))
    sheet.pin("TopMetal2", "gnd", SUPPLY_PIN_X, -12.0)
    sheet.pin("TopMetal1", "vcc", SUPPLY_PIN_X, -12.0)
    top_width = TOP_TRUNK[1] - TOP_TRUNK[0]
    trunk_levels = strap_cuts("Metal5", "TopMetal1", pya.DBox(0, 0, 20.0, top_width))

    def trunk_run(x_from, x_to):
        """Wires and cuts along the trunk: TopMetal1, and Metal5 alone under each crossing."""
        low_x, high_x = sorted((x_from, x_to))
        gaps = [crossing for crossing in crossings if low_x < crossing < high_x]
        wires = [("Metal5+TopMetal1", high_x - low_x - 2 * CROSSING_CLEARANCE * len(gaps), top_width)]
        wires += [("Metal5", 2 * CROSSING_CLEARANCE, TRUNK[1] - TRUNK[0]) for _ in gaps]
        return wires, trunk_levels * (2 + 2 * len(gaps))

    # SUPPLY RISER TO STAGE TWO AND THE Q1 FEED
    # Metal2 to Metal5 run in parallel between the stages, stitched along their whole length.
    _, vcc2_x, vcc2_y = stage2.pin("vcc")
    riser = pya.DBox(RISER[0], TOP_TRUNK[0], RISER[1], vcc2_y + 3.5)
    strap(sheet, "Metal2", "Metal5", riser)
    supply2 = pya.DBox(vcc2_x - 0.6, vcc2_y - 0.5, vcc2_x + 14.6, vcc2_y + 3.5)  # over stage two's Metal1 vcc rail
    supply2_cuts = strap(sheet, "Metal1", "Metal5", supply2)
    sheet.rect("Metal5", RISER[1] - 0.5, vcc2_y - 0.5, supply2.left + 0.5, vcc2_y + 2.5)  # clear of the output strap below
    riser_length = riser.top - TRUNK[1]
    wires, cuts = trunk_run(SUPPLY_PIN_X, RISER[1])
    riser_cuts = strap_cuts("Metal2", "Metal5", riser)
    LEDGER.dc_path("VCC pin to the riser top", Q1_MA + STAGE2_MA,
                   wires=wires + [("Metal2+Metal3+Metal4+Metal5", riser_length, riser.width())], cuts=cuts)
    LEDGER.dc_path("stage two supply", STAGE2_MA,
                   wires=[("Metal5", supply2.left - RISER[1], 3.0), ("Metal1", 1.0, supply2.width())],
                   cuts=supply2_cuts, after="VCC pin to the riser top")

    # Q1 FEED
    # The 56 ohm resistor sits on the riser. Its lower head takes VCC from a Metal5 plate and its
    # upper head rises to TopMetal1, which runs down to the vf bar that the two capacitors hang from.
    # The resistor is wider than the riser, so both plates reach past the riser's right edge. Their
    # TopMetal1 keeps to the riser and they stay 2 um inside the stitch column at x = 110.7, so the
    # plane keeps the stitches beside and above the feed.
    low, high = feed_resistor(sheet, Q1_FEED[0], riser.top + Q1_FEED[1], Q1_RPPD)
    supply_plate = pya.DBox(Q1_PLATES[0], riser.top, Q1_PLATES[1], low.top)
    feed_plate = pya.DBox(Q1_PLATES[0], high.bottom, Q1_PLATES[1], high.bottom + 10.0)
    supply_cuts = strap(sheet, "Metal1", "Metal5", supply_plate)  # Via2 to Via4 of the riser below share the load
    feed_cuts = strap(sheet, "Metal1", "Metal5", feed_plate)
    feed_cuts += strap(sheet, "Metal5", "TopMetal1", pya.DBox(RISER[0], feed_plate.bottom, RISER[1], feed_plate.top))
    bar = pya.DBox(55.6, 22.8, RISER[1], 27.3)  # clear of stage one's TopMetal1 below
    run = pya.DBox(RISER[0], bar.bottom, RISER[1], feed_plate.top)
    sheet.rect("TopMetal1", *box_coords(run))
    sheet.rect("TopMetal1", *box_coords(bar))
    vf_pin = (71.1, 25.25)
    sheet.pin("TopMetal1", "vf", *vf_pin)
    LEDGER.dc_path("Q1 feed, VCC side", Q1_MA, wires=[head_wire(low, Q1_RPPD[0]), ("Metal1", 0.5, supply_plate.width())],
                   cuts=supply_cuts[:1] + riser_cuts, after="VCC pin to the riser top")
    LEDGER.dc_path("Q1 feed, vf side", Q1_MA,
                   wires=[head_wire(high, Q1_RPPD[0]), ("Metal1", 0.5, feed_plate.width()),
                          ("TopMetal1", feed_plate.center().y - bar.center().y, run.width()),
                          ("TopMetal1", feed_plate.left - vf_pin[0], bar.height())],
                   cuts=feed_cuts)

    vf_feeds, vf_drops = hang_capacitors(sheet, "vf", (64.6, 91.6), 31.6, bar)
    vf_ground = pya.DBox(36.0, vf_drops[0].bottom, vf_drops[-1].right, vf_drops[0].top)
    sheet.rect("TopMetal2", *box_coords(vf_ground))
    sheet.rect("TopMetal2", vf_ground.left, TRUNK[0], vf_ground.left + 6.0, vf_ground.top)
    record_strap("vf", "vf_pad", vf_pin, vf_feeds, bar.height(), "vf pin to both feed capacitors on the TopMetal1 bar")

    # Q3 FEED
    # Right of stage two, over the trunks: the 22 ohm resistor takes VCC at its lower head from a
    # plate down into the trunk, and its upper head rises to the TopMetal1 bar (vfo) that the two
    # capacitors hang from.
    low, high = feed_resistor(sheet, *Q3_FEED, Q3_RPPD)
    supply_plate = pya.DBox(low.left - HEAD_PLATE, TOP_TRUNK[0], low.right + HEAD_PLATE, low.top)
    feed_plate = pya.DBox(high.left - HEAD_PLATE, high.bottom, high.right + HEAD_PLATE, 4.0)
    supply_cuts = strap(sheet, "Metal1", "Metal5", supply_plate)
    feed_cuts = strap(sheet, "Metal1", "TopMetal1", feed_plate)
    bar = pya.DBox(feed_plate.left, 4.5, 284.0, 9.3)
    sheet.rect("TopMetal1", feed_plate.left, feed_plate.top - 0.5, feed_plate.right, bar.top)
    sheet.rect("TopMetal1", *box_coords(bar))
    vfo_pin = (269.0, 6.9)
    sheet.pin("TopMetal1", "vfo", *vfo_pin)
    wires, cuts = trunk_run(SUPPLY_PIN_X, low.center().x)
    LEDGER.dc_path("Q3 feed, VCC side", Q3_MA,
                   wires=wires + [head_wire(low, Q3_RPPD[0]), ("Metal1", 0.5, supply_plate.width())], cuts=cuts + supply_cuts)
    LEDGER.dc_path("Q3 feed, vfo side", Q3_MA,
                   wires=[head_wire(high, Q3_RPPD[0]), ("Metal1", 0.5, feed_plate.width()),
                          ("TopMetal1", bar.center().y - feed_plate.center().y, feed_plate.width()),
                          ("TopMetal1", vfo_pin[0] - feed_plate.right, bar.height())],
                   cuts=feed_cuts)

    vfo_feeds, vfo_drops = hang_capacitors(sheet, "vfo", (262.0, 290.0), 10.6, bar)
    vfo_ground = pya.DBox(226.0, vfo_drops[0].bottom, 303.0, vfo_drops[0].top)
    sheet.rect("TopMetal2", *box_coords(vfo_ground))
    sheet.rect("TopMetal2", vfo_ground.right - 6.0, TRUNK[0], vfo_ground.right, vfo_ground.top)
    record_strap("vfo", "vfo_pad", vfo_pin, vfo_feeds, bar.height(), "vfo pin to both feed capacitors on the TopMetal1 bar")

    # TRUNK CURRENT
    LEDGER.dc_path("VCC trunk at the pin", SUPPLY_MA, wires=[("Metal5+TopMetal1", top_width, top_width)])
    LEDGER.dc_path("ground trunk at the pin", SUPPLY_MA,
                   wires=[("TopMetal2", TRUNK[1] - TRUNK[0], TRUNK[1] - TRUNK[0])])
    _, ground2_x, _ = stage2.pin("gnd")
    LEDGER.dc_path("ground trunk to stage two", Q3_MA + STAGE2_MA,
                   wires=[("TopMetal2", abs(SUPPLY_PIN_X - ground2_x), TRUNK[1] - TRUNK[0])])
    LEDGER.dc_path("ground trunk to the driver", DRIVER_MA,
                   wires=[("TopMetal2", SUPPLY_PIN_X + 50.5, TRUNK[1] - TRUNK[0])])
    wires, cuts = trunk_run(SUPPLY_PIN_X, -40.5)
    LEDGER.dc_path("VCC trunk to the driver", DRIVER_MA, wires=wires, cuts=cuts)

    # DAMPED DECOUPLING
    # The 40 um cmim sits on VCC, and the 60 um one behind the 32 ohm damping resistor. Each
    # bottom plate drops to TopMetal2 beside its plate.
    sheet.cmim(40, 212.0, -100.0)
    sheet.rect("TopMetal1", 237.8, -60.5, 239.44, -11.0)
    sheet.rect("Metal5", 205.0, -90.0, 212.0, -70.0)
    cuts = strap(sheet, "Metal5", "TopMetal2", pya.DBox(206.0, -89.5, 210.5, -70.5))
    sheet.rect("TopMetal2", 206.0, -89.5, 210.5, TRUNK[1])
    record_return("VCC cmim", 212.0 - 210.5, [], cuts)
    sheet.device("rppd", 262.0, -95.0, w="8u", l="1u")
    sheet.via("Metal1", "TopMetal1", 263.5, -93.72, columns=3, rows=1)
    sheet.rect("TopMetal1", 251.0, -94.6, 264.4, -92.8)
    sheet.via("Metal1", "TopMetal1", 268.5, -95.28, columns=3, rows=1)
    sheet.rect("TopMetal1", 267.6, -100.5, 269.4, -95.0)
    sheet.cmim(60, 258.0, -160.0)
    sheet.rect("Metal5", 318.0, -140.0, 326.0, -120.0)
    cuts = strap(sheet, "Metal5", "TopMetal2", pya.DBox(320.0, -139.5, 324.5, -120.5))
    sheet.rect("TopMetal2", 320.0, -139.5, 324.5, TRUNK[1])
    record_return("damped cmim", 320.0 - 318.0, [], cuts)

    # RF DECOUPLING
    for index in range(4):
        x = 217.6 + 28.0 * index
        placed, feed, _ = sheet.rfcmim(14, x, -28.6, 3)
        sheet.rect("TopMetal1", feed.x - 0.9, feed.y, feed.x + 0.9, TOP_TRUNK[0] + 0.5)
        drop = ground_drop(sheet, f"VCC rfcmim {index + 1}", placed, 14)
        sheet.rect("TopMetal2", drop.center().x - 3.0, drop.top - 0.5, drop.center().x + 3.0, TRUNK[1])

    record_fill()


def top_level_nodes():
    """Each core pin's node in hiltor_fe, from the core's port order and the fe's instance line."""
    ports = next(line.split()[2:] for line in (ROOT / "cells" / "hiltor_core.spice").read_text().splitlines()
                 if line.startswith(".subckt hiltor_core "))
    instance = next(line.split()[1:-1] for line in (ROOT / "cells" / "hiltor_fe.spice").read_text().splitlines()
                    if line.split() and line.split()[-1] == "hiltor_core")
    return dict(zip(ports, instance))


def record_fill():
    """A shunt capacitor at each pin that the fill loads by more than SHUNT_FF."""
    path = ROOT / "layout" / "fill_capacitance.txt"
    if not path.exists():
        raise SystemExit(f"{path} is missing: run make fill-capacitance")
    loaded = [line.split() for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    loaded = [(pin, float(added)) for pin, added in loaded if float(added) > SHUNT_FF]
    nodes = top_level_nodes() if loaded else {}
    for pin, added in loaded:
        LEDGER.shunt(pin, nodes[pin], added, "metal fill within reach of the pin's net")


def record_strap(name, pad, pin, feeds, width, what):
    """The pin to its capacitors' feeds on one bar, the feeds in parallel."""
    lengths = [abs(feed.x - pin[0]) for feed in feeds]
    inductance = 1.0 / sum(1.0 / (PH_PER_UM * length) for length in lengths)
    resistance = 1.0 / sum(1.0 / wire_ohm("TopMetal1", length, width) for length in lengths)
    LEDGER.strap(name, name, pad, inductance, resistance, what)
