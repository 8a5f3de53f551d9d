from ledger import LEDGER, STAGE_ONE_MA, Route, plate_cuts
from sheet import Sheet

BASE_RUN = (-6.0, -1.05)  # y span of the Metal2 base run
STEM = (-5.8, -1.02)  # y span of the Metal1 stem between the devices, through the gap in the tap
STEM_HALF = 2.1  # reaches both strips' inner ends
STEM_COLUMNS, STEM_ROWS = 9, 11
TAP_GAP = 0.3  # from the stem to each tap
FEED_STRAP = (-9.0, -8.5, -5.6, 5.5)  # Metal2 to Metal5 over the bottom-plate feed of the DC block
COLLECTOR_STRAP = (2.6, 8.6)  # y span of the collector stack to TopMetal2
EMITTER_STRAP = (-8.3, -1.6)  # y span of the emitter stack to TopMetal2
ROUTES = {}  # drawn RF paths inside the cell, from its pins to the devices


def draw_base_feed(sheet, width, length):
    """The base resistor beside the input block, with the vb pin on its far head."""
    x, y = -5.2, -0.75
    sheet.device("rppd", x, y, w=f"{width}u", l=f"{length}u")
    vb_y = y + length + 0.13
    sheet.rect("Metal1", x + 0.02, vb_y, x + width - 0.02, vb_y + 0.6)
    sheet.label("Metal1", "vb", x + width / 2, vb_y + 0.3)


def draw_lna1(layout):
    sheet = Sheet(layout, "lna1")
    q1_fingers = 5  # each of Q1a and Q1b
    cin_side = 14.8  # 0.33 pF
    rb_width, rb_length = 1.0, 7.5  # 2 kohm

    # Q1
    # The two devices share their substrate rings. The collector leaves north, the emitter
    # south and the base west, each from its own strip of the PCell.
    pitch = 13.7
    for x in (0.0, pitch):
        sheet.device("npn13G2", x, 0.0, Nx=q1_fingers)
    right = pitch + 8.325
    sheet.rect("Metal1", 8.3, -1.26, pitch - 0.9, -1.02)
    sheet.rect("Metal2", 8.3, -0.785, pitch - 0.9, 0.77)

    # COLLECTOR STRAP
    sheet.rect("Metal1", -0.925, 1.02, right, COLLECTOR_STRAP[1])
    sheet.strap("Metal1", "TopMetal2", -0.925, COLLECTOR_STRAP[0], right, COLLECTOR_STRAP[1])
    sheet.label("TopMetal2", "out", round(right / 2, 2), 3.7)

    # EMITTER STRAP
    sheet.rect("Metal3", -0.925, EMITTER_STRAP[0], right, 0.77)
    sheet.via("Metal2", "Metal3", round((right - 0.925) / 2, 2), -0.01, columns=52, rows=3)
    sheet.strap("Metal3", "TopMetal2", -0.925, EMITTER_STRAP[0], right, EMITTER_STRAP[1])
    sheet.label("TopMetal2", "emit", round(right / 2, 2), -2.7)

    # SUBSTRATE TIES
    # One tap a device on the south side of the rings, under the emitter strap. The gap
    # between them lets the base stem reach down to the whole width of the base run.
    tee = (8.375 + pitch - 0.975) / 2
    tap_width = round(tee - STEM_HALF - TAP_GAP + 3.15, 3)
    east_tap = round(tee + STEM_HALF + TAP_GAP, 3)
    sheet.device("ptap1", -3.15, -3.13, w=f"{tap_width}u", l="0.5u")
    sheet.device("ptap1", east_tap, -3.13, w=f"{tap_width}u", l="0.5u")
    cin_right = -8.0
    sheet.rect("Metal1", cin_right - 1.0, -4.5, -3.15 + tap_width - 0.19, -2.75)
    sheet.rect("Metal1", east_tap + 0.19, -4.5, east_tap + tap_width - 0.21, -2.75)
    sheet.label("Metal1", "gnd", round(right, 2), -3.6)

    # BASE ROUTE
    # A Metal2 run under both devices ends in a stem between them, so each half takes its base
    # from its inner end through an equal arm, never through its partner's strip.
    sheet.rect("Metal1", -7.4, -2.35, -3.6, -0.95)
    sheet.strap("Metal1", "Metal2", -7.4, -1.9, -5.4, -0.4)
    sheet.rect("Metal2", -7.4, BASE_RUN[0], tee + STEM_HALF, BASE_RUN[1])
    sheet.rect("Metal1", tee - STEM_HALF, STEM[0], tee + STEM_HALF, STEM[1])
    sheet.via("Metal1", "Metal2", tee, round(sum(STEM) / 2, 2), columns=STEM_COLUMNS, rows=STEM_ROWS)

    # INPUT DC BLOCK
    # Anchored at its bottom-plate feed, so a larger capacitor grows away from Q1. Every
    # rfcmim is drawn with the 2 um feed that the kit model assumes, not the PCell's 3 um.
    base_y = -1.14
    cin_x = cin_right - cin_side - 5.6
    cin_y = base_y - cin_side / 2
    sheet.device("rfcmim", cin_x, cin_y, w=f"{cin_side}u", l=f"{cin_side}u", wfeed="2u")
    sheet.rect("Metal5", FEED_STRAP[0], FEED_STRAP[1], -5.4, FEED_STRAP[3])
    sheet.strap("Metal2", "Metal5", *FEED_STRAP)
    sheet.label("TopMetal1", "in", cin_x - 4.6, base_y)

    # BASE FEED
    draw_base_feed(sheet, rb_width, rb_length)

    # DRAWN PATHS
    arm = tee - STEM_HALF - 8.375  # from the stem's edge to each strip's inner end
    half = abs(right / 2 - 8.325 / 2)  # tee at the centre of the strap to each device's centre
    ROUTES["base"] = (Route()
                      .cuts(plate_cuts("Metal2", "Metal5", *FEED_STRAP))
                      .wire("Metal2", tee - FEED_STRAP[0], BASE_RUN[1] - BASE_RUN[0])
                      .cuts({"Via1": STEM_COLUMNS * STEM_ROWS})
                      .wire("Metal1+Metal2", -1.14 - sum(STEM) / 2, 2 * STEM_HALF)
                      .wire("Metal1", arm, 0.24, 0.5).wire("Metal1", arm, 0.24, 0.5))
    ROUTES["emit"] = (Route()
                      .wire("Metal3", half, 1.55, 0.5).wire("Metal3", half, 1.55, 0.5)
                      .cuts({"Via2": 156})
                      .wire("Metal3", 2.7, right + 0.925)
                      .cuts(plate_cuts("Metal3", "TopMetal2", -0.925, EMITTER_STRAP[0], right, EMITTER_STRAP[1])))
    ROUTES["collector"] = (Route()
                           .wire("Metal1", half, 3.78, 0.5).wire("Metal1", half, 3.78, 0.5)
                           .wire("Metal1", 3.7 - 1.24, right + 0.925)
                           .cuts(plate_cuts("Metal1", "TopMetal2", -0.925, COLLECTOR_STRAP[0], right, COLLECTOR_STRAP[1])))

    # DC PATHS
    # Each half carries half the stage current along TopMetal2 to the tee; the cuts are whole arrays.
    LEDGER.dc_path("stage one collector", STAGE_ONE_MA,
                   wires=[("Metal1", 1.6, right + 0.925), ("TopMetal2", half, 2.2)],
                   cuts=list(plate_cuts("Metal1", "TopMetal2", -0.925, COLLECTOR_STRAP[0], right, COLLECTOR_STRAP[1]).items()))
    LEDGER.dc_path("stage one emitter", STAGE_ONE_MA,
                   wires=[("Metal3", 2.7, right + 0.925), ("TopMetal2", half, 2.2)],
                   cuts=[("Via2", 156)]
                   + list(plate_cuts("Metal3", "TopMetal2", -0.925, EMITTER_STRAP[0], right, EMITTER_STRAP[1]).items()))
    return sheet.cell
