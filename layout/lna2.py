from sheet import Sheet


def draw_lna2(layout):
    sheet = Sheet(layout, "lna2")
    q2_fingers = q3_fingers = 5  # each of the four devices
    cin_side = 10.0  # 0.15 pF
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
    sheet.strap("Metal1", "Metal2", -0.925, 1.02, right, 1.46)
    sheet.rect("Metal2", -0.925, 1.02, right, rise + 0.77)

    # GROUND
    # Q2's emitters, the tap on the south side of the rings and the ground plate are one net.
    tap_width = pitch + 13.7
    sheet.device("ptap1", -3.15, -3.13, w=f"{tap_width}u", l="0.5u")
    sheet.rect("Metal2", -0.925, -5.8, right, 0.77)
    sheet.strap("Metal1", "Metal2", -0.925, -4.5, right, -2.75)
    sheet.strap("Metal2", "TopMetal2", -0.925, -5.8, right, -3.6)
    sheet.label("TopMetal2", "gnd", round(right / 2, 2), -4.7)

    # Q3 tap, tied to Q2a's emitter strip on Metal2
    sheet.device("ptap1", -3.15, rise - 2.63, w="0.5u", l="5.71u")
    sheet.rect("Metal1", -3.2, rise - 2.5, -2.6, rise + 2.95)
    sheet.strap("Metal1", "Metal2", -3.2, rise - 2.0, -2.6, rise + 2.45)
    sheet.rect("Metal2", -3.2, -0.785, -2.6, rise + 2.45)
    sheet.rect("Metal2", -3.2, -0.785, -0.925, 0.77)

    # OUTPUT
    sheet.rect("Metal1", -0.925, rise + 1.02, right, rise + 4.55)
    sheet.strap("Metal1", "TopMetal2", -0.925, rise + 1.8, right, rise + 4.0)
    sheet.label("TopMetal2", "out", round(right / 2, 2), rise + 2.9)

    # OUTPUT DAMPING AND SUPPLY
    ro_x, ro_y = round(right / 2 - ro_width / 2, 2), rise + 4.75
    sheet.device("rppd", ro_x, ro_y, w=f"{ro_width}u", l=f"{ro_length}u")
    vcc_y = ro_y + ro_length + 0.13
    rd_x = 25.6
    rd_y = vcc_y - rd_length - 0.13
    sheet.device("rppd", rd_x, rd_y, w=f"{rd_width}u", l=f"{rd_length}u")
    sheet.rect("Metal1", ro_x + 0.02, vcc_y, rd_x + rd_width - 0.02, vcc_y + 1.0)
    sheet.label("Metal1", "vcc", round(right / 2, 2), vcc_y + 0.5)

    # Q3 BASE
    spine_y = rise - 1.14
    sheet.rect("Metal1", 22.0, rise - 1.26, rd_x, rise - 1.02)
    sheet.rect("Metal1", 22.2, rise - 1.75, rd_x + rd_width, rise - 0.95)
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
        sheet.strap("Metal1", "Metal5", feed_x - 1.5, top + 3.6, feed_x + 1.5, top + 5.6)
        sheet.strap("Metal1", "Metal5", feed_x - 1.5, bottom - 5.6, feed_x + 1.5, bottom - 3.6)
    sheet.rect("TopMetal1", 23.0, spine_y - 1.5, feed_x + 1.5, spine_y + 1.5)
    sheet.rect("TopMetal1", first, spine_y - 3.0, feed_x + 1.5, spine_y + 3.0)
    sheet.rect("Metal1", first, spine_y - 2.5, feed_x + side / 2 + 5.6, spine_y + 2.5)

    # BYPASS GROUND
    sheet.rect("Metal1", -0.925, -4.5, first + 2.0, -2.75)

    # INPUT DC BLOCK
    # Anchored at its bottom-plate feed, so a larger capacitor grows away from Q2.
    base_y = -1.14
    cin_right = -8.0
    cin_x = cin_right - cin_side - 5.6
    cin_y = base_y - cin_side / 2
    sheet.device("rfcmim", cin_x, cin_y, w=f"{cin_side}u", l=f"{cin_side}u", wfeed="2u")
    sheet.rect("Metal1", cin_right - 1.0, -4.5, -0.925, -2.75)
    sheet.rect("Metal1", -7.4, -2.35, -0.9, -0.95)
    sheet.strap("Metal1", "Metal5", -7.4, -1.9, -5.4, -0.4)
    sheet.rect("Metal5", cin_right - 1.0, base_y - 1.5, -5.4, base_y + 1.5)
    sheet.label("TopMetal1", "in", cin_x - 4.6, base_y)

    # BASE FEED
    rb_x, rb_y = -5.2, -0.75
    sheet.device("rppd", rb_x, rb_y, w=f"{rb_width}u", l=f"{rb_length}u")
    vb_y = rb_y + rb_length + 0.13
    sheet.rect("Metal1", rb_x + 0.02, vb_y, rb_x + rb_width - 0.02, vb_y + 0.6)
    sheet.label("Metal1", "vb", rb_x + rb_width / 2, vb_y + 0.3)
    return sheet.cell
