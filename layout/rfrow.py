from types import SimpleNamespace

from floorplan import TRUNK


def draw_rf_row(sheet, leaves):
    # SWITCH
    # The shunt groups are mirror images about x = 0, with the junction above them.
    switch = sheet.place(leaves["spdt"], 0, 0)

    # ANTENNA JUNCTION
    _, ant, junction = sheet.rfcmim(20, -10, 55.6, 3)
    sheet.pin("TopMetal1", "ant", ant.x, ant.y)
    sheet.pin("Metal5", "j", junction.x, junction.y)
    sheet.device("rppd", 20, 28, w="0.5u", l="20u")
    sheet.rect("Metal5", 10.0, 47.8, 20.8, 48.8)
    sheet.stack("Metal1", "Metal5", 20.25, 48.28, 1)
    sheet.rect("Metal1", 20.02, 25.6, 20.48, 27.9)
    sheet.rect("Metal1", -3.0, 25.5, 3.0, 30.4)

    # TX DC BLOCK
    _, txn, tx = sheet.rfcmim(20, -23.6, 33.6, 1)
    sheet.pin("Metal5", "tx", tx.x, tx.y)
    sheet.rect("TopMetal1", txn.x - 1.0, 20.4, txn.x + 1.0, txn.y + 1.0)
    sheet.rect("TopMetal1", txn.x - 1.0, 20.4, -8.87, 22.42)
    sheet.pin("TopMetal1", "txn", -20.0, 21.41)
    sheet.rect("Metal1", -30.0, 25.9, -26.0, 28.3)
    arm = switch.pin("rxn")
    sheet.pin("TopMetal1", "rxn", arm[1], 20.0)
    for core_name, leaf_name in (("qtc", "tc"), ("qrc", "rc")):
        layer, x, y = switch.pin(leaf_name)
        sheet.pin(layer, core_name, x, y)

    # SWITCH GROUND
    sheet.strap("Metal2", "TopMetal2", -3.5, -4.3, 3.5, -1.9)
    sheet.rect("TopMetal2", -3.5, TRUNK[1] - 0.1, 3.5, -1.9)

    # STAGE ONE
    stage1 = sheet.place(leaves["lna1"], 76.1, 12)
    for core_name, leaf_name in (("lna_in", "in"), ("q1e", "emit"), ("q1c", "out")):
        layer, x, y = stage1.pin(leaf_name)
        sheet.pin(layer, core_name, x, y)
    sheet.strap("Metal1", "TopMetal2", 46.0, -1.9, 60.0, 1.8)
    sheet.rect("TopMetal2", 46.0, TRUNK[0], 60.0, 1.8)

    # STAGE TWO
    # The interstage run from q1c to isin lies outside the core, and so does the Q2 emitter's
    # return from q2e. The taps' ground band drops to the trunk beside the emitter plate.
    gap = stage1.bbox().right + 1.25
    stage2 = sheet.place(leaves["lna2"], gap + 1.25 - leaves["lna2"].dbbox().left, 16.84)
    for core_name, leaf_name in (("isin", "in"), ("q2e", "emit"), ("q3c", "out")):
        layer, x, y = stage2.pin(leaf_name)
        sheet.pin(layer, core_name, x, y)
    _, emit_x, emit_y = stage2.pin("emit")
    band = (emit_x + 13.2, emit_y + 0.2, emit_x + 16.0, emit_y + 1.95)
    sheet.strap("Metal1", "TopMetal2", *band)
    sheet.rect("TopMetal2", band[0], TRUNK[0], band[2], band[3])
    _, mid_x, _ = stage2.pin("out")
    sheet.pin("Metal2", "xstage2_mid", mid_x + 6.0, 21.0)

    # OUTPUT DC BLOCK
    # Its input plate (ocin) is reached from q3c outside the core.
    _, out_x, out_y = stage2.pin("out")
    _, ocin, rfcore = sheet.rfcmim(21, out_x + 10.5, 58.0, 1)
    sheet.pin("TopMetal1", "ocin", ocin.x, ocin.y)
    sheet.pin("Metal5", "rfout", rfcore.x, rfcore.y)
    sheet.strap("Metal1", "TopMetal2", ocin.x + 6.3, 52.6, ocin.x + 14.3, 56.5)
    sheet.rect("TopMetal2", ocin.x + 6.3, 52.6, 230.0, 56.5)
    sheet.rect("TopMetal2", 226.0, TRUNK[0], 230.0, 56.5)
    return SimpleNamespace(switch=switch, stage1=stage1, stage2=stage2, gap=gap, ocin=ocin, rfcore=rfcore)
