from floorplan import TRUNK


def draw_feeds(sheet, row):
    stage2, gap = row.stage2, row.gap

    # Q1 FEED
    # The two decoupling caps hang from a TopMetal1 bar (vf) above stage one, fed through the
    # 56 ohm resistor from VCC.
    for x in (64.6, 91.6):
        _, feed, ground = sheet.rfcmim(14, x, 31.6, 1)
        sheet.rect("TopMetal1", feed.x - 1.0, 24.0, feed.x + 1.0, feed.y + 1.0)
        sheet.tie_down(ground)
    sheet.rect("TopMetal1", 31.2, 24.0, 92.6, 26.5)
    sheet.pin("TopMetal1", "vf", 71.1, 25.25)
    sheet.rect("Metal1", 46.0, 21.8, 50.0, 26.4)
    sheet.device("rppd", 30, 40, w="4u", l="0.6u")
    sheet.rect("TopMetal1", 31.1, 24.0, 32.9, 41.6)
    sheet.stack("Metal1", "TopMetal1", 32.0, 40.88, 1)
    sheet.stack("Metal1", "Metal5", 32.0, 39.72, 1)

    # Q3 FEED
    # Right of stage two, over the trunks: the resistor rises from the VCC trunk to a TopMetal1
    # bar (vfo) that the two decoupling caps hang from; each ring's right side drops to the
    # ground trunk on TopMetal2.
    sheet.device("rppd", 236.0, -4.0, w="10u", l="0.6u")
    for x in (239.0, 241.0, 243.0):
        sheet.stack("Metal1", "Metal5", x, -4.28, 1)
        sheet.rect("Metal5", x - 0.5, TRUNK[1] - 0.1, x + 0.5, -4.28)
        sheet.stack("Metal1", "TopMetal1", x, -3.12, 1)
    sheet.rect("TopMetal1", 237.5, -4.0, 244.5, 8.0)
    for x in (262.0, 290.0):
        _, feed, ground = sheet.rfcmim(14, x, 10.6, 1)
        sheet.rect("TopMetal1", feed.x - 1.0, 5.0, feed.x + 1.0, feed.y + 1.0)
        sheet.tie_down(ground)
        sheet.strap("Metal1", "TopMetal2", x + 3.6, 12.0, x + 6.0, 20.0)
        sheet.rect("TopMetal2", x + 3.6, TRUNK[1], x + 6.0, 20.0)
    sheet.rect("TopMetal1", 237.5, 5.0, 284.0, 8.0)
    sheet.pin("TopMetal1", "vfo", 270.0, 6.5)

    # SUPPLY TO STAGE TWO AND THE Q1 FEED
    _, vcc2_x, vcc2_y = stage2.pin("vcc")
    sheet.path("Metal5", [(gap, TRUNK[1]), (gap, vcc2_y), (vcc2_x - 0.2, vcc2_y)], 1.0)
    sheet.stack("Metal1", "Metal5", vcc2_x - 0.2, vcc2_y, 1)
    sheet.path("Metal5", [(gap, 29.8), (32.0, 29.8), (32.0, 39.72)], 1.0)

    # TRUNKS
    sheet.rect("TopMetal2", -52.1, TRUNK[0], 326.0, TRUNK[1])
    sheet.rect("Metal5", -45.0, TRUNK[0], 326.0, TRUNK[1])
    sheet.pin("TopMetal2", "gnd", 100.0, -12.0)
    sheet.pin("Metal5", "vcc", 100.0, -12.0)

    # DAMPED DECOUPLING
    # The 40 um cmim sits on VCC, and the 60 um one behind the 32 ohm damping resistor.
    sheet.cmim(40, 212.0, -100.0)
    sheet.rect("TopMetal1", 237.8, -60.5, 239.44, -11.0)
    sheet.stack("Metal5", "TopMetal1", 238.62, -12.0, 1)
    sheet.rect("Metal5", 205.0, -90.0, 212.0, -70.0)
    sheet.strap("Metal5", "TopMetal2", 206.0, -89.5, 210.5, -70.5)
    sheet.rect("TopMetal2", 206.0, -89.5, 210.5, TRUNK[1])
    sheet.device("rppd", 262.0, -95.0, w="8u", l="1u")
    sheet.stack("Metal1", "TopMetal1", 263.5, -93.72, 1)
    sheet.rect("TopMetal1", 251.0, -94.6, 264.4, -92.8)
    sheet.stack("Metal1", "TopMetal1", 268.5, -95.28, 1)
    sheet.rect("TopMetal1", 267.6, -100.5, 269.4, -95.0)
    sheet.cmim(60, 258.0, -160.0)
    sheet.rect("Metal5", 318.0, -140.0, 326.0, -120.0)
    sheet.strap("Metal5", "TopMetal2", 320.0, -139.5, 324.5, -120.5)
    sheet.rect("TopMetal2", 320.0, -139.5, 324.5, TRUNK[1])

    # RF DECOUPLING
    for index in range(4):
        x = 217.6 + 28.0 * index
        _, feed, ground = sheet.rfcmim(14, x, -28.6, 3)
        sheet.rect("TopMetal1", feed.x - 0.9, feed.y, feed.x + 0.9, -11.0)
        sheet.stack("Metal5", "TopMetal1", feed.x, -12.0, 1)
        sheet.tie_down(ground)
        sheet.strap("Metal1", "TopMetal2", x - 4.0, -27.0, x + 1.0, -23.4)
        sheet.rect("TopMetal2", x - 4.0, -27.0, x + 1.0, TRUNK[1])
