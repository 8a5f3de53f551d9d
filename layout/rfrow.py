from types import SimpleNamespace

import lna1
import lna2
import spdt
from floorplan import TRUNK
from ledger import LEDGER, Route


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

    # STRAP ESTIMATES
    def pin(placed, name):
        return placed.pin(name)[1:]

    def run(a, b):
        return abs(a[0] - b[0]) + abs(a[1] - b[1])

    pad = Route().wire("TopMetal1", 1.0, 1.0)
    LEDGER.strap_route("ant", "ant", "ant_pad", pad, "ANT pin pad, the arm lines leave from j")
    tx_run = abs(txn.y - 21.41) + abs(txn.x + 20.0)
    LEDGER.strap_route("tx", "tx", "tx_pad", Route().wire("TopMetal1", tx_run, 2.0),
                       "TX DC block to the txn pin on TopMetal1")
    LEDGER.strap_route("txn", "txn", "txn_pad",
                       Route().wire("TopMetal1", abs(-20.0 - switch.pin("txn")[1]), 2.02).then(spdt.arm_route(21.41)),
                       "txn pin along the TX arm to the QT emitters")
    LEDGER.strap_route("rxn", "rxn", "rxn_pad", spdt.arm_route(20.0), "rxn pin along the RX arm to the QR emitters")
    for name in ("qtc", "qrc"):
        LEDGER.strap_route(name, name, "gnd", spdt.collector_route(), "shunt group's collectors to the plane")
    LEDGER.strap_route("lna_in", "lna_in", "lna_pad", lna1.ROUTES["base"], "input DC block to the Q1 bases by the tee")
    LEDGER.strap_route("q1e", "q1e", "q1e_pad", lna1.ROUTES["emit"], "Q1 emitters by the tee to the q1e pin")
    LEDGER.strap_route("q1c", "q1c", "q1c_pad", lna1.ROUTES["collector"], "Q1 collectors by the tee to the q1c pin")
    interstage = Route().wire("TopMetal2", run(pin(stage1, "out"), pin(stage2, "in")), 2.0)
    interstage.cuts({"TopVia2": 2}).then(lna2.ROUTES["base"])
    LEDGER.strap_route("isin", "q1c_pad", "isin", interstage,
                       "interstage run from q1c on TopMetal2, then the DC block to the Q2 bases by the tee")
    LEDGER.strap_route("q2e", "q2e", "gnd", lna2.ROUTES["emit"], "Q2 emitters by the tee into the plane")
    LEDGER.strap_route("q3c", "q3c", "q3c_pad", lna2.ROUTES["collector"], "Q3 collectors by the tee to the q3c pin")
    output = Route().wire("TopMetal2", run(pin(stage2, "out"), (ocin.x, ocin.y)), 6.0).cuts({"TopVia2": 1})
    LEDGER.strap_route("ocin", "q3c_pad", "ocin", output, "output run from q3c to the DC block on TopMetal2")
    LEDGER.strap_route("rfout", "rfout", "rfout_pad", Route().wire("Metal5", 1.0, 1.0), "RFOUT pin pad")
    LEDGER.return_route("Q3 base bypass", lna2.ROUTES["bypass"])

    return SimpleNamespace(switch=switch, stage1=stage1, stage2=stage2, gap=gap, ocin=ocin, rfcore=rfcore)
