from ledger import LEDGER, STAGE_TWO_MA, Route, plate_cuts
from lna1 import draw_base_feed
from sheet import Sheet

BASE_RUN_Y = -2.225  # centre of the Q2 base stack
STEM = (-3.6, -1.02)  # y span of the Metal1 stem between the devices, through the gap in the tap
BASE_RUN = (-3.35, 0.4)  # y span of the Metal3 base run
STEM_HALF = 2.1  # reaches both strips' inner ends
STEM_COLUMNS, STEM_ROWS = 9, 5
TAP_GAP = 0.3  # from the stem to each tap
DROP_HALF = 4.0  # half width of each bypass capacitor's drop to its ring
FEED_STRAP = (-9.0, -8.5, -5.6, 5.5)  # Metal3 to Metal5 over the bottom-plate feed of the DC block
COLLECTOR_STRAP = (1.8, 8.0)  # y span of the Q3 collector stack to TopMetal2, above Q3
EMITTER_STRAP = (-11.8, -3.6)  # y span of the Q2 emitter stack to TopMetal2
HOLE = (1.8, 0.9)  # half sides of the hole in a Metal2 plate around a via stack
Q3_PLATE = (2.0, 0.1)  # Q3 base plates from Metal3 up: bottom in the cell, top above Q3 (clear of its collector strap)
STEM_HOLE = (2.5, 1.375)  # from the emitter strap up to the emitter bridge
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
    bypass_side = 14.0  # 0.29 pF each, four in parallel
    rb_width, rb_length = 1.0, 3.62  # 1 kohm
    rd_width, rd_length = 1.0, 2.0  # 580 ohm
    ro_width, ro_length = 1.0, 1.4  # 450 ohm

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
    sheet.label("TopMetal2", "emit", round(right / 2, 2), -4.7)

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
    # A stem between the two devices rises through the cascode plate to plates on Metal3 up to
    # TopMetal1 over Q3b, so each half takes its base from its inner end; the TopMetal1 spine
    # runs on to the feed resistor and the bypass.
    spine_y = rise - 1.14
    q3_plate = (tee - STEM_HALF, Q3_PLATE[0], right, rise + Q3_PLATE[1])
    sheet.rect("Metal1", tee - STEM_HALF, rise + STEM[0], tee + STEM_HALF, rise + STEM[1])
    sheet.via("Metal1", "Metal3", tee, rise + BASE_RUN_Y, columns=STEM_COLUMNS, rows=STEM_ROWS)
    sheet.strap("Metal3", "TopMetal1", *q3_plate)
    sheet.rect("TopMetal1", tee - STEM_HALF, q3_plate[1], 25.3, q3_plate[3])
    sheet.rect("Metal1", 23.0, rise - 1.75, rd_x + rd_width, rise - 0.95)
    sheet.rect("Metal1", rd_x + 0.02, rise - 1.0, rd_x + rd_width - 0.02, rd_y - 0.13)
    sheet.strap("Metal1", "TopMetal1", 23.0, spine_y - 1.5, 25.3, spine_y + 1.5)

    # Q3 BASE BYPASS
    # Two capacitors above and two below a TopMetal1 spine, each placed by its top-plate
    # feed, so a capacitor of up to 1.5 times the area still fits its slot. The bottom-plate
    # feeds are tied to the rings, which are ground.
    side = bypass_side
    slot = round(1.23 * side + 12.2, 1)
    first = rd_x + rd_width + 0.6
    for k in range(2):
        feed_x = first + 5.6 + side / 2 + k * slot
        size = {"w": f"{side}u", "l": f"{side}u", "wfeed": "2u"}
        sheet.device("rfcmim", feed_x + side / 2, spine_y + 6.1, rotation=1, **size)
        sheet.device("rfcmim", feed_x - side / 2, spine_y - 6.1, rotation=3, **size)
        top, bottom = spine_y + 6.1 + side, spine_y - 6.1 - side
        sheet.strap("Metal1", "Metal5", feed_x - DROP_HALF, top + 3.6, feed_x + DROP_HALF, top + 5.6)
        sheet.strap("Metal1", "Metal5", feed_x - DROP_HALF, bottom - 5.6, feed_x + DROP_HALF, bottom - 3.6)
    sheet.rect("TopMetal1", 23.0, spine_y - 3.0, feed_x + 1.5, spine_y + 1.5)
    sheet.rect("TopMetal1", first, spine_y - 3.0, feed_x + 1.5, spine_y + 3.0)
    sheet.rect("Metal1", first, spine_y - 2.5, feed_x + side / 2 + 5.6, spine_y + 2.5)

    # BYPASS GROUND
    sheet.rect("Metal1", east_tap + 0.19, -4.5, first + 2.0, -2.75)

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
    bypass = (Route()
              .wire("Metal1", arm, 0.24, 0.5).wire("Metal1", arm, 0.24, 0.5)
              .wire("Metal1", -1.14 - BASE_RUN_Y, 2 * STEM_HALF)
              .stack("Metal1", "Metal3", STEM_COLUMNS * STEM_ROWS)
              .cuts(plate_cuts("Metal3", "TopMetal1", *q3_plate))
              .wire("TopMetal1", right - tee, q3_plate[3] - q3_plate[1])
              .wire("TopMetal1", first - right, 4.5)
              .wire("TopMetal1", 5.6 + side / 2, 6.0)
              .wire("TopMetal1", slot, 6.0, 0.5))
    for share in (0.25,) * 4:
        bypass.wire("TopMetal1", 1.5, 2.0, share)
        bypass.cuts(plate_cuts("Metal1", "Metal5", 0, 0, 2 * DROP_HALF, 2.0), share)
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
                                                           ("TopMetal1", 25.3 - tee, 2.0)],
                   cuts=[("Via1", STEM_COLUMNS * STEM_ROWS), ("Via2", STEM_COLUMNS * STEM_ROWS)]
                   + list(plate_cuts("Metal3", "TopMetal1", *q3_plate).items()))
    return sheet.cell
