from ledger import LEDGER, STAGE_TWO_MA, Route, plate_cuts
from lna1 import draw_base_feed
from sheet import Sheet

BASE_RUN_Y = -2.225  # centre of the Q2 base stack
STEM = (-3.6, -1.02)  # y span of the Metal1 stem between the devices, through the gap in the tap
BASE_RUN = (-3.35, 0.4)  # y span of the Metal3 base run
STEM_HALF = 2.1  # reaches both strips' inner ends
STEM_COLUMNS, STEM_ROWS = 9, 5
TAP_GAP = 0.3  # from the stem to each tap
FEED_STRAP = (-9.0, -8.5, -5.6, 5.5)  # Metal3 to Metal5 over the bottom-plate feed of the DC block
COLLECTOR_STRAP = (1.8, 8.0)  # y span of the Q3 collector stack to TopMetal2, above Q3
EMITTER_STRAP = (-11.8, -3.6)  # y span of the Q2 emitter stack to TopMetal2
HOLE = (1.8, 0.9)  # half sides of the hole in a Metal2 plate around a via stack
Q3_PLATE = (2.0, 0.1)  # Q3 base plates from Metal3 up: bottom in the cell, top above Q3 (clear of its collector strap)
STEM_HOLE = (2.5, 1.375)  # from the emitter strap up to the emitter bridge
FEED_X = (23.0, 25.3)  # x span of the Q3 base plates' drop to the damping resistor
PAIR_CAP = (21.0, -1.9, 8.6)  # width, bottom and height of the MIM over the pair, between the straps
EAST_CAP = (27.0, -1.4, 40.0, 25.0)  # corner, width and height of the MIM east of Q3b
GROUND_Y = (-1.6, 5.5)  # TopMetal2 ground over the pair, clear of both straps and of the core's slit row
WEST_DROP = (-5.6, 5.8, -3.0, 12.0)  # from the Q3 tap to the TopMetal2 ground, above the VB2 line and west of the collector strap
BAND = (13.2, 16.0)  # x span of the ground band from the emit label, where the core drops it to the trunk
ROUTES = {}  # drawn RF paths inside the cell, from its pins to the devices


def plate_with_hole(sheet, x1, y1, x2, y2, x, y, hole=HOLE):
    """A Metal2 plate with a hole around (x, y), where a stack passes through without touching it."""
    sheet.rect("Metal2", x1, y1, x2, y - hole[1])
    sheet.rect("Metal2", x1, y - hole[1], x - hole[0], y2)
    sheet.rect("Metal2", x + hole[0], y - hole[1], x2, y2)
    sheet.rect("Metal2", x - hole[0], y + hole[1], x + hole[0], y2)


def draw_lna2(layout):
    sheet = Sheet(layout, "lna2")
    q2_fingers = q3_fingers = 5  # each of the four devices
    cin_side = 8.5  # 0.11 pF
    rb_width, rb_length = 1.0, 3.62  # 1 kohm
    rd_width, rd_length = 1.0, 2.0  # 580 ohm
    ro_width, ro_length = 1.0, 2.4  # 690 ohm

    # CASCODE
    # Q3 sits on Q2 with their substrate rings shared, so the cascode node is one Metal2
    # plate from Q2's collector strip to Q3's emitter strip.
    pitch, rise = 13.7, 6.71
    for x in (0.0, pitch):
        sheet.device("npn13G2", x, 0.0, Nx=q2_fingers)
        sheet.device("npn13G2", x, rise, Nx=q3_fingers)
    right = pitch + 8.325
    for y in (0.0, rise):
        sheet.rect("Metal1", 8.3, y - 1.26, pitch - 0.9, y - 1.02)
        sheet.rect("Metal2", 8.3, y - 0.785, pitch - 0.9, y + 0.77)
    sheet.rect("Metal1", -0.925, 1.02, right, 2.4)
    sheet.via("Metal1", "Metal2", round((right - 0.925) / 2, 2), 1.71, columns=52, rows=3)
    tee = (8.375 + pitch - 0.975) / 2
    plate_with_hole(sheet, -0.925, 1.02, right, rise + 0.77, tee, rise + BASE_RUN_Y, STEM_HOLE)

    # Q2 EMITTERS
    # The emitter plate leaves on its own pin (emit) and never meets the taps' ground metal.
    plate_with_hole(sheet, -0.925, EMITTER_STRAP[0], right, 0.77, tee, BASE_RUN_Y, STEM_HOLE)
    sheet.strap("Metal2", "TopMetal2", -0.925, EMITTER_STRAP[0], right, EMITTER_STRAP[1])
    emit_x = round(right / 2, 2)
    sheet.label("TopMetal2", "emit", emit_x, -4.7)
    band = (emit_x + BAND[0], emit_x + BAND[1])

    # SUBSTRATE TAPS TO GROUND
    # The south taps lie under the ground band, one a device with the base stem between them,
    # and the Q3 tap drops to the west one on Metal1.
    tap_width = round(tee - STEM_HALF - TAP_GAP + 3.15, 3)
    east_tap = round(tee + STEM_HALF + TAP_GAP, 3)
    sheet.device("ptap1", -3.15, -3.13, w=f"{tap_width}u", l="0.5u")
    sheet.device("ptap1", east_tap, -3.13, w=f"{tap_width}u", l="0.5u")
    sheet.device("ptap1", -3.15, rise - 2.63, w="0.5u", l="5.71u")
    sheet.rect("Metal1", -3.2, -2.75, -2.6, rise + 2.95)
    sheet.label("Metal1", "gnd", -2.9, rise)

    # OUTPUT
    sheet.rect("Metal1", -0.925, rise + 1.02, right, rise + COLLECTOR_STRAP[1] + 0.55)
    sheet.strap("Metal1", "TopMetal2", -0.925, rise + COLLECTOR_STRAP[0], right, rise + COLLECTOR_STRAP[1])
    sheet.label("TopMetal2", "out", round(right / 2, 2), rise + 2.9)

    # OUTPUT DAMPING AND SUPPLY
    ro_x, ro_y = round(right / 2 - ro_width / 2, 2), rise + COLLECTOR_STRAP[1] + 0.75
    sheet.device("rppd", ro_x, ro_y, w=f"{ro_width}u", l=f"{ro_length}u")
    vcc_y = ro_y + ro_length + 0.13
    rd_x = 25.6
    rd_y = vcc_y - rd_length - 0.13
    sheet.device("rppd", rd_x, rd_y, w=f"{rd_width}u", l=f"{rd_length}u")
    sheet.rect("Metal1", ro_x + 0.02, vcc_y, rd_x + rd_width - 0.02, vcc_y + 1.0)
    sheet.label("Metal1", "vcc", round(right / 2, 2), vcc_y + 0.5)

    # Q3 BASE
    # A stem between the two devices rises through the cascode plate to plates on Metal3 to
    # Metal5 over Q3b, so each half takes its base from its inner end. The plates run east to
    # the damping resistor, which drops to Metal1 beside Q3b.
    q3_plate = (tee - STEM_HALF, Q3_PLATE[0], FEED_X[1], rise + Q3_PLATE[1])
    sheet.rect("Metal1", tee - STEM_HALF, rise + STEM[0], tee + STEM_HALF, rise + STEM[1])
    sheet.via("Metal1", "Metal3", tee, rise + BASE_RUN_Y, columns=STEM_COLUMNS, rows=STEM_ROWS)
    sheet.strap("Metal3", "Metal5", *q3_plate)
    sheet.strap("Metal1", "Metal3", FEED_X[0], q3_plate[1], FEED_X[1], q3_plate[3])
    sheet.rect("Metal1", rd_x + 0.02, q3_plate[3] - 0.5, rd_x + rd_width - 0.02, rd_y - 0.13)
    sheet.rect("Metal1", FEED_X[1] - 0.5, q3_plate[3] - 0.5, rd_x + rd_width - 0.02, q3_plate[3])

    # Q3 BASE BYPASS
    # The Q3 base plate is the bottom plate of a MIM capacitor laid over the pair, centred on the
    # stem, and of a larger one east of Q3b. Their top plates are ground and rise to a TopMetal2
    # ground that drops to the taps west of Q3a and to the ground band east of Q2b.
    pair_cap = (tee - PAIR_CAP[0] / 2, PAIR_CAP[1], PAIR_CAP[0], PAIR_CAP[2])
    pair = sheet.device("cmim", pair_cap[0], pair_cap[1], w=f"{pair_cap[2]}u", l=f"{pair_cap[3]}u")
    sheet.device("cmim", EAST_CAP[0], EAST_CAP[1], w=f"{EAST_CAP[2]}u", l=f"{EAST_CAP[3]}u")
    sheet.rect("Metal5", pair_cap[0] + pair_cap[2], q3_plate[1], EAST_CAP[0], q3_plate[3])
    pair_top = (pair_cap[0] + 0.55, pair_cap[1] + 0.35, pair_cap[0] + pair_cap[2] - 0.55, GROUND_Y[1])
    east_top = (EAST_CAP[0] + 0.55, EAST_CAP[1] + 0.35, EAST_CAP[0] + EAST_CAP[2] - 0.55, GROUND_Y[1])
    sheet.strap("TopMetal1", "TopMetal2", *pair_top)
    sheet.strap("TopMetal1", "TopMetal2", *east_top)
    sheet.rect("TopMetal2", WEST_DROP[0], GROUND_Y[0], east_top[2], GROUND_Y[1])
    sheet.rect("TopMetal2", WEST_DROP[0], GROUND_Y[0], WEST_DROP[2], WEST_DROP[3])
    sheet.strap("Metal1", "TopMetal2", *WEST_DROP)
    sheet.rect("TopMetal2", band[0], -4.5, band[1], GROUND_Y[0])

    # BYPASS GROUND
    sheet.rect("Metal1", east_tap + 0.19, -4.5, band[1], -2.75)

    # INPUT DC BLOCK
    # Anchored at its bottom-plate feed, so a larger capacitor grows away from Q2.
    base_y = -1.14
    cin_right = -8.0
    cin_x = cin_right - cin_side - 5.6
    cin_y = base_y - cin_side / 2
    sheet.device("rfcmim", cin_x, cin_y, w=f"{cin_side}u", l=f"{cin_side}u", wfeed="2u")
    sheet.rect("Metal1", cin_right - 1.0, -4.5, -3.15 + tap_width - 0.19, -2.75)
    sheet.rect("Metal1", -7.4, -2.35, -3.6, -0.95)
    sheet.strap("Metal1", "Metal3", -7.4, -1.9, -5.4, -0.4)

    # Q2 BASE RUN
    # On Metal3 and Metal4 over the emitter plate, joined along their length, down through a
    # hole in the plate to a stem between the devices.
    sheet.strap("Metal3", "Metal5", *FEED_STRAP)
    sheet.rect("Metal3", -7.4, BASE_RUN[0], tee + STEM_HALF, BASE_RUN[1])
    sheet.rect("Metal4", -7.4, BASE_RUN[0], tee + STEM_HALF, BASE_RUN[1])
    sheet.strap("Metal3", "Metal4", FEED_STRAP[2] + 0.5, BASE_RUN[0], tee + STEM_HALF, BASE_RUN[1])
    sheet.rect("Metal1", tee - STEM_HALF, STEM[0], tee + STEM_HALF, STEM[1])
    sheet.via("Metal1", "Metal3", tee, BASE_RUN_Y, columns=STEM_COLUMNS, rows=STEM_ROWS)
    sheet.rect("Metal5", FEED_STRAP[0], FEED_STRAP[1], -5.4, FEED_STRAP[3])
    pad = (cin_x - 5.6, base_y - 4.2, cin_x - 1.7, base_y + 4.2)  # clear of the top plate by a TopMetal1 space
    sheet.strap("TopMetal1", "TopMetal2", *pad)
    sheet.label("TopMetal2", "in", round((pad[0] + pad[2]) / 2, 2), base_y)

    # BASE FEED
    draw_base_feed(sheet, rb_width, rb_length)

    # DRAWN PATHS
    arm = tee - STEM_HALF - 8.375  # from the stem's edge to each strip's inner end
    half = abs(right / 2 - 8.325 / 2)  # tee at the centre of the strap to each device's centre
    ROUTES["base"] = (Route()
                      .cuts(plate_cuts("TopMetal1", "TopMetal2", *pad))
                      .cuts(plate_cuts("Metal3", "Metal5", *FEED_STRAP))
                      .wire("Metal3+Metal4", tee - FEED_STRAP[0], BASE_RUN[1] - BASE_RUN[0])
                      .stack("Metal1", "Metal3", STEM_COLUMNS * STEM_ROWS)
                      .wire("Metal1", -1.14 - BASE_RUN_Y, 2 * STEM_HALF)
                      .wire("Metal1", arm, 0.24, 0.5).wire("Metal1", arm, 0.24, 0.5))
    ROUTES["emit"] = (Route()
                      .wire("Metal2", half, 1.55, 0.5).wire("Metal2", half, 1.55, 0.5)
                      .wire("Metal2", 3.6, right + 0.925)
                      .cuts(plate_cuts("Metal2", "TopMetal2", -0.925, EMITTER_STRAP[0], right, EMITTER_STRAP[1])))
    ROUTES["collector"] = (Route()
                           .wire("Metal1", half, 3.53, 0.5).wire("Metal1", half, 3.53, 0.5)
                           .wire("Metal1", 2.9 - 1.24, right + 0.925)
                           .cuts(plate_cuts("Metal1", "TopMetal2", -0.925, rise + COLLECTOR_STRAP[0], right, rise + COLLECTOR_STRAP[1])))
    # The return leaves the pair capacitor's top plate on TopMetal2 for both drops, which share
    # it in inverse ratio to their inductance.
    width = GROUND_Y[1] - GROUND_Y[0]
    west = (Route().wire("TopMetal2", tee - (WEST_DROP[0] + WEST_DROP[2]) / 2, width)
            .cuts(plate_cuts("Metal1", "TopMetal2", *WEST_DROP)))
    east = Route().wire("TopMetal2", (band[0] + band[1]) / 2 - tee, width)
    bypass = (Route()
              .wire("Metal1", arm, 0.24, 0.5).wire("Metal1", arm, 0.24, 0.5)
              .wire("Metal1", -1.14 - BASE_RUN_Y, 2 * STEM_HALF)
              .stack("Metal1", "Metal3", STEM_COLUMNS * STEM_ROWS)
              .cuts(plate_cuts("Metal3", "Metal5", *q3_plate))
              .cuts({"TopVia1": len(pair.shapes("Vmim"))})
              .cuts(plate_cuts("TopMetal1", "TopMetal2", *pair_top))
              .then(west, east.ph / (west.ph + east.ph))
              .then(east, west.ph / (west.ph + east.ph)))
    ROUTES["bypass"] = bypass

    # DC PATHS
    LEDGER.dc_path("stage two collector", STAGE_TWO_MA,
                   wires=[("Metal1", 1.6, right + 0.925), ("TopMetal2", half, 2.2)],
                   cuts=list(plate_cuts("Metal1", "TopMetal2", -0.925, rise + COLLECTOR_STRAP[0], right, rise + COLLECTOR_STRAP[1]).items()))
    LEDGER.dc_path("stage two cascode node", STAGE_TWO_MA,
                   wires=[("Metal2", rise, right + 0.925)],
                   cuts=[("Via1", 156)])
    LEDGER.dc_path("stage two emitter", STAGE_TWO_MA,
                   wires=[("Metal2", 3.6, right + 0.925), ("TopMetal2", half, 2.2)],
                   cuts=list(plate_cuts("Metal2", "TopMetal2", -0.925, EMITTER_STRAP[0], right, EMITTER_STRAP[1]).items()))
    LEDGER.dc_path("Q3 base feed", STAGE_TWO_MA / 50, wires=[("Metal1", rd_y - rise, rd_width - 0.04),
                                                           ("Metal3", FEED_X[1] - tee, q3_plate[3] - q3_plate[1])],
                   cuts=[("Via1", STEM_COLUMNS * STEM_ROWS), ("Via2", STEM_COLUMNS * STEM_ROWS)]
                   + list(plate_cuts("Metal1", "Metal3", FEED_X[0], q3_plate[1], FEED_X[1], q3_plate[3]).items()))
    return sheet.cell
