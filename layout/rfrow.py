from types import SimpleNamespace

import pya

import lna1
import lna2
import spdt
from floorplan import TRUNK
from ledger import LEDGER, VIAS, Route, plate_cuts
from sheet import LAYER, METALS, TEXT_DATATYPE


TX_BLOCK = (-22.3, 33.6)  # TX DC block origin, its ring 1 um clear of the ANT capacitor's
LANDING_HEIGHT = 6.8  # TopMetal1 pad of the TX arm line over the top of the TX spine
LANDING_REACH = 3.0  # of the pad beyond the DC block feed, away from the spine


def spdt_half_spine():
    return (spdt.SPINE[1] - spdt.SPINE[0]) / 2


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
    # Beside the ANT capacitor, over the QT group. Its txn feed drops onto a TopMetal1 pad at the top
    # of the TX spine, where the TX arm line lands, and the pad steps down to the spine's Metal4.
    _, txn, tx = sheet.rfcmim(20, TX_BLOCK[0], TX_BLOCK[1], 1)
    sheet.pin("Metal5", "tx", tx.x, tx.y)
    _, spine_x, landing_y = switch.pin("txn")
    landing = (txn.x - LANDING_REACH, landing_y - 0.5, spine_x + spdt_half_spine(), landing_y + LANDING_HEIGHT - 0.5)
    sheet.strap("Metal4", "TopMetal1", *landing)
    sheet.rect("TopMetal1", txn.x - 1.0, landing[3] - 1.0, txn.x + 1.0, txn.y + 1.0)
    sheet.pin("TopMetal1", "txn", txn.x, landing_y + 1.0)
    sheet.rect("Metal1", -30.0, 25.9, -26.0, 28.3)
    _, spine_x, landing_y = switch.pin("rxn")
    sheet.pin("Metal4", "rxn", spine_x, landing_y)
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
    band = (emit_x + lna2.BAND[0], emit_y + 0.2, emit_x + lna2.BAND[1], emit_y + 1.95)
    sheet.strap("Metal1", "TopMetal2", *band)
    sheet.rect("TopMetal2", band[0], TRUNK[0], band[2], band[3])
    _, mid_x, _ = stage2.pin("out")
    sheet.pin("Metal2", "xstage2_mid", mid_x + 6.0, 21.0)

    # OUTPUT DC BLOCK
    # Its input plate (ocin) is reached from q3c outside the core. The block sits above the
    # stage-two supply strap and just west of the bypass rings, and its ring drops to the ground
    # line along its top side. Keep its ring 4.5 um off the supply strap: at 1 um the slow_hot
    # operating point no longer converged, with the same DC netlist.
    _, out_x, out_y = stage2.pin("out")
    block, ocin, rfcore = sheet.rfcmim(21, out_x + OUT_BLOCK[0], OUT_BLOCK[1], 1)
    out_landing = (ocin.x - 3.0, ocin.y - 3.0, ocin.x + 3.0, ocin.y + 3.0)
    sheet.strap("TopMetal1", "TopMetal2", *out_landing)
    sheet.pin("TopMetal2", "ocin", ocin.x, ocin.y)
    sheet.pin("Metal5", "rfout", rfcore.x, rfcore.y)
    ring_top = block.bbox().top
    sheet.strap("Metal1", "TopMetal2", ocin.x + 6.3, ring_top - 4.1, ocin.x + 14.3, ring_top - 0.2)
    # The line overhangs the ring so that it stays 5 um from the plane's TopMetal2 along its whole run.
    sheet.rect("TopMetal2", ocin.x + 6.3, ring_top - 2.1, 230.0, ring_top + 1.8)
    sheet.rect("TopMetal2", 226.0, TRUNK[0], 230.0, ring_top + 1.8)

    # STRAP ESTIMATES
    def pin(placed, name):
        return placed.pin(name)[1:]

    def run(a, b):
        return abs(a[0] - b[0]) + abs(a[1] - b[1])

    pad = Route().wire("TopMetal1", 1.0, 1.0)
    LEDGER.strap_route("ant", "ant", "ant_pad", pad, "ANT pin pad, the arm lines leave from j")
    tx_run = abs(txn.y - landing[3])
    LEDGER.strap_route("tx", "tx", "tx_pad", Route().wire("TopMetal1", tx_run, 2.0),
                       "TX DC block down to the txn pad at the top of the TX spine on TopMetal1")
    landing_cuts = plate_cuts("Metal4", "TopMetal1", *landing)
    LEDGER.strap_route("txn", "txn", "txn_pad", Route().cuts(landing_cuts).then(spdt.arm_route(spdt.arm_landing())),
                       "txn pad down to the TX spine and along it to the QT fingers")
    LEDGER.strap_route("rxn", "rxn", "rxn_pad", spdt.arm_route(spdt.arm_landing()), "rxn pin along the RX spine to the QR fingers")
    for name in ("qtc", "qrc"):
        LEDGER.strap_route(name, name, "gnd", spdt.collector_route(),
                           "shunt group's fingers, emitter stacks and collectors to its pin")
    LEDGER.strap_route("lna_in", "lna_in", "lna_pad", lna1.ROUTES["base"], "input DC block to the Q1 bases by the tee")
    LEDGER.strap_route("q1e", "q1e", "q1e_pad", lna1.ROUTES["emit"], "Q1 emitters by the tee to the q1e pin")
    LEDGER.strap_route("q1c", "q1c", "q1c_pad", lna1.ROUTES["collector"], "Q1 collectors by the tee to the q1c pin")
    interstage = Route().wire("TopMetal2", run(pin(stage1, "out"), pin(stage2, "in")), 2.0)
    interstage.then(lna2.ROUTES["base"])
    LEDGER.strap_route("isin", "q1c_pad", "isin", interstage,
                       "interstage run from q1c on TopMetal2, then the DC block to the Q2 bases by the tee")
    LEDGER.strap_route("q2e", "q2e", "gnd", lna2.ROUTES["emit"], "Q2 emitters by the tee into the plane")
    LEDGER.strap_route("q3c", "q3c", "q3c_pad", lna2.ROUTES["collector"], "Q3 collectors by the tee to the q3c pin")
    output = (Route().wire("TopMetal2", run(pin(stage2, "out"), (ocin.x, ocin.y)), 6.0)
              .cuts(plate_cuts("TopMetal1", "TopMetal2", *out_landing)))
    LEDGER.strap_route("ocin", "q3c_pad", "ocin", output, "output run from q3c to the DC block on TopMetal2")
    LEDGER.strap_route("rfout", "rfout", "rfout_pad", Route().wire("Metal5", 1.0, 1.0), "RFOUT pin pad")
    LEDGER.return_route("Q3 base bypass", lna2.ROUTES["bypass"])

    return SimpleNamespace(switch=switch, stage1=stage1, stage2=stage2, gap=gap, ocin=ocin, rfcore=rfcore)


OUT_BLOCK = (9.5, 48.0)  # output DC block from the q3c pin in x, and its height in the core

# GROUND PLANE
PLANE = (-52.0, TRUNK[1], 232.0, 64.0)  # under the whole RF row, from the trunk to the top of the row
CLEAR = 1.0  # from any other net's metal on the plane's layers
KEEP_OUT = 1.0  # around the HBTs and resistors
ARM_CLEAR = 3.0  # plane from the switch arms on Metal3 and Metal4
TX_TOP_CLEAR = 10.0  # TopMetal2 ground from the txn net's TopMetal1 (TX DC block and landing pad)
STITCH = 2.6  # side of a stitch stack from the plane to the TopMetal2 ground
STITCH_PITCH = 8.0
SHEET_CLEAR = 2.5  # TopMetal2 ground from other TopMetal2 nets
LINE_CLEAR = 3.0  # TopMetal2 ground kept off the TopMetal1 RF lines
SLIT = 3.0
SLIT_PITCH = 24.0


def net_shapes(sheet, name):
    """Every shape of one labelled net of the cell, layer by layer, on metal alone (no substrate)."""
    layout, cell = sheet.layout, sheet.cell
    l2n = pya.LayoutToNetlist(pya.RecursiveShapeIterator(layout, cell, []))
    metals = {}
    previous = None
    for metal, via in zip(METALS, VIAS + [None]):
        metals[metal] = l2n.make_layer(sheet.layer(metal), metal)
        text = l2n.make_text_layer(layout.layer(LAYER[metal][0], TEXT_DATATYPE), metal + "_text")
        l2n.connect(metals[metal])
        l2n.connect(metals[metal], text)
        if previous is not None:
            l2n.connect(previous, metals[metal])
        if via is not None:
            previous = l2n.make_layer(sheet.layer(via), via)
            l2n.connect(previous)
            l2n.connect(metals[metal], previous)
    l2n.extract_netlist()
    net = l2n.netlist().circuit_by_name(cell.name).net_by_name(name)
    return {metal: l2n.shapes_of_net(net, region, True) for metal, region in metals.items()}


def kit_shapes(sheet, layer, pcells):
    """Shapes of one layer inside every instance of the named kit cells."""
    region = pya.Region()
    iterator = sheet.cell.begin_shapes_rec(sheet.layer(layer))
    while not iterator.at_end():
        if iterator.cell().name.split("$")[0] in pcells:
            region.insert(iterator.shape().polygon.transformed(iterator.trans()))
        iterator.next()
    return region.merged()


def device_boxes(sheet, pcells, grow):
    region = pya.Region()
    iterator = sheet.cell.begin_shapes_rec(sheet.layer("Activ"))
    for inst in sheet.cell.each_inst():
        if inst.cell.name.split("$")[0] in pcells:
            region.insert(inst.bbox())
    return region.sized(int(grow * 1000)).merged()


def draw_plane(sheet):
    """A Metal1 and Metal2 ground plane under the RF row, stitched to the TopMetal2 ground.

    The plane joins every ground shape it meets (substrate taps, capacitor shields, ground
    straps) and clears every other net. The own-pin returns (q1e, q2e, qtc, qrc) are other nets,
    so they never touch it.
    """
    dbu = sheet.layout.dbu

    def um(value):
        return int(round(value / dbu))

    def shapes(layer):
        return pya.Region(sheet.cell.begin_shapes_rec(sheet.layer(layer))).merged()

    area = pya.Region(pya.Box(*[um(value) for value in PLANE]))
    ground = net_shapes(sheet, "gnd")
    for layer in ("Metal1", "Metal2"):
        ground[layer] += kit_shapes(sheet, layer, ("ptap1",))
    shields = kit_shapes(sheet, "Metal1", ("rfcmim",))
    every = {layer: shapes(layer) for layer in METALS}
    other = {layer: every[layer] - ground[layer] for layer in METALS}
    other["Metal1"] -= shields
    devices = device_boxes(sheet, ("npn13G2", "rppd", "cmim"), KEEP_OUT)

    # SWITCH ARMS
    # The arms run on Metal3 and Metal4 over the shunt groups. Neither the plane nor the TopMetal2
    # ground may lie near them, and the TopMetal2 ground keeps further off the TX DC block's top
    # plate, because each fF at txn costs about 0.03 dB of transmit loss.
    arms = pya.Region()
    for name in ("txn", "rxn"):
        arm = net_shapes(sheet, name)
        arms += arm["Metal3"] + arm["Metal4"]
        if name == "txn":
            txn_top = arm["TopMetal1"]
    devices += arms.sized(um(ARM_CLEAR))
    capacitors = device_boxes(sheet, ("rfcmim",), 0.5)

    # SLITS
    # Square holes on a grid keep every piece of plane under the kit's 30 um width without a slit.
    # They sit midway between stitches.
    slits = pya.Region()
    x = PLANE[0] + STITCH_PITCH
    while x < PLANE[2]:
        y = PLANE[1] + STITCH_PITCH
        while y < PLANE[3]:
            slits.insert(pya.Box(um(x - SLIT / 2), um(y - SLIT / 2), um(x + SLIT / 2), um(y + SLIT / 2)))
            y += SLIT_PITCH
        x += SLIT_PITCH

    # PLANE ON METAL1 AND METAL2
    # The plane meets each capacitor shield through a bridge in the middle of each side, across a
    # moat, so that no merged piece is wider than the slit rule allows.
    moats = shields.sized(um(CLEAR)) - shields
    bridges = pya.Region()
    for polygon in shields.each():
        box = polygon.bbox()
        middle = box.center()
        bridges.insert(pya.Box(box.left - um(2 * CLEAR), middle.y - um(1.0), box.right + um(2 * CLEAR), middle.y + um(1.0)))
        bridges.insert(pya.Box(middle.x - um(1.0), box.bottom - um(2 * CLEAR), middle.x + um(1.0), box.top + um(2 * CLEAR)))
    plane = {}
    for layer in ("Metal1", "Metal2"):
        region = area - other[layer].sized(um(CLEAR)) - devices - slits
        if layer == "Metal2":
            region -= capacitors
        else:
            region -= moats - bridges
        region = region.sized(-um(1.0)).sized(um(1.0))
        closed = (region + ground[layer]).sized(um(0.4)).sized(-um(0.4))
        region = (closed - other[layer].sized(um(CLEAR)) - devices - slits) & area
        if layer == "Metal1":
            region -= moats - bridges
        plane[layer] = region.sized(-um(0.5)).sized(um(0.5)).merged()

    # TOPMETAL2 GROUND, CLEAR OF THE RF LINES
    # TopMetal1 that the TopMetal2 ground already covers (the supply trunk) is no RF line.
    lines = other["TopMetal1"] - ground["TopMetal2"] + arms
    keep = other["TopMetal2"].sized(um(SHEET_CLEAR)) + lines.sized(um(LINE_CLEAR)) + txn_top.sized(um(TX_TOP_CLEAR))
    top = (area - keep - slits).sized(-um(1.5)).sized(um(1.5))
    top = ((top + ground["TopMetal2"]).sized(um(1.1)).sized(-um(1.1)) - keep - slits) & area
    top = top.sized(-um(1.0)).sized(um(1.0)).merged().interacting(ground["TopMetal2"])

    # STITCHES
    # A stack from Metal1 to TopMetal2 wherever the plane lies under the TopMetal2 ground and the
    # metals between are empty.
    half = um(STITCH / 2)
    blocked = pya.Region()
    for layer in ("Metal3", "Metal4", "Metal5", "TopMetal1"):
        blocked += every[layer].sized(um(2.0))
    for via in VIAS:
        blocked += shapes(via).sized(um(1.0))
    both = plane["Metal1"] & plane["Metal2"] & top
    stitches = pya.Region()
    x = PLANE[0] + STITCH_PITCH / 2
    while x < PLANE[2]:
        y = PLANE[1] + STITCH_PITCH / 2
        while y < PLANE[3]:
            box = pya.Region(pya.Box(um(x) - half, um(y) - half, um(x) + half, um(y) + half))
            if (box - both.sized(-um(0.5))).is_empty() and (box & blocked).is_empty():
                stitches += box
            y += STITCH_PITCH
        x += STITCH_PITCH

    # Only plane pieces that a stitch or a ground shape reaches are kept, so none floats. Where a new
    # piece would leave a gap or notch under the kit's spacing against a drawn shape, it is cut back.
    plane["TopMetal2"] = top
    for layer, space, width in (("Metal1", 0.6, 0.5), ("Metal2", 0.6, 0.5), ("TopMetal2", 2.0, 1.05)):
        region = plane[layer]
        if layer != "TopMetal2":
            region = region.interacting(stitches + ground[layer] + shields)
        for _ in range(3):
            near = pya.Region()
            for polygon in (region + every[layer]).merged().space_check(um(space)).polygons().each():
                near.insert(polygon.bbox())
            if near.is_empty():
                break
            region = (region - near.sized(um(space)).snapped(5, 5)).sized(-um(width)).sized(um(width))
        region = region.sized(-um(width)).sized(um(width))
        for polygon in (region - every[layer]).each():
            sheet.cell.shapes(sheet.layer(layer)).insert(polygon)
    for box in stitches.each():
        b = box.bbox().to_dtype(dbu)
        sheet.strap("Metal1", "TopMetal2", round(b.left, 2), round(b.bottom, 2), round(b.right, 2), round(b.top, 2))
    print(f"GROUND PLANE\n{stitches.count()} stitches to the TopMetal2 ground at {STITCH_PITCH:g} um pitch\n")
    return stitches.count()
