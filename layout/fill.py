import sys
from pathlib import Path

import pya

sys.path.insert(0, str(Path(__file__).resolve().parent))

from trace import CONDUCTORS, TEXT_DATATYPE, top_labels, trace  # noqa: E402

# RF KEEP-OUT
# No fill on any layer comes within RF_CLEARANCE of an RF net's metal on any layer, or of the
# leaves that hold the RF devices and their inner nodes.
RF_CLEARANCE = 5.0
RF_PINS = ("ant", "tx", "j", "txn", "rxn", "qtc", "qrc", "lna_in", "q1e", "q1c", "isin", "vf", "q2e", "q3c", "ocin", "vfo",
           "rfout")
RF_CELLS = ("spdt", "lna1", "lna2", "rfcmim", "cmim")  # the capacitors' own substrate and plates stay bare
FILL_BORDER = 25.0  # fill ring around the core, inside the wrapper's boundary
FILLER = 22  # the kit's filler datatype
BOUNDARY = (189, 0)  # prBoundary, which the density deck takes as the chip area

# FILL PATTERNS
# Square tiles on a fixed pitch in um, each kept clear of its own layer's drawn shapes. Every
# Activ tile carries a GatPoly strip that reaches 0.2 um past its ends (GFil.j asks 0.18), so one
# grid meets both the Activ and the GatPoly density.
ACTIV, GATPOLY, CONT, NWELL, TRANS, PSD, PWELL_BLOCK = (1, 0), (5, 0), (6, 0), (31, 0), (26, 0), (14, 0), (46, 21)
FEOL_TILE, FEOL_PITCH, POLY_STRIP = 4.7, 6.0, 2.4
METAL_TILE, METAL_PITCH = 4.0, 5.0
TOP_TILE, TOP_PITCH = 8.0, 11.0
METALS = {(8, 0): 1.0, (10, 0): 1.0, (30, 0): 1.0, (50, 0): 1.0, (67, 0): 1.0}  # clearance to own drawn metal
TOP_METALS = {(126, 0): 3.0, (134, 0): 3.0}
FEOL_CLEARANCE = [(ACTIV, 1.1), (GATPOLY, 1.2), (CONT, 1.2), (NWELL, 1.2), (TRANS, 1.2), (PSD, 1.2),
                  (PWELL_BLOCK, 1.6)]


def drawn(layout, cell, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return pya.Region()
    return pya.Region(cell.begin_shapes_rec(index)).merged()


def rf_keepout(layout, core):
    l2n, conductors, _ = trace(layout, core)
    nets = set()
    for name, spec, point in top_labels(layout, core):
        if name in RF_PINS:
            net = l2n.probe_net(conductors[spec], point)
            if net is not None:
                nets.add(net.cluster_id)
    region = pya.Region()
    circuit = l2n.netlist().circuit_by_name(core.name)
    for net in circuit.each_net():
        if net.cluster_id in nets:
            for spec in CONDUCTORS:
                region += l2n.shapes_of_net(net, conductors[spec], True)
    for instance in core.each_inst():
        if instance.cell.name.split("$")[0] in RF_CELLS:
            region.insert(instance.bbox())
    return region.merged().sized(int(RF_CLEARANCE / layout.dbu))


def tile_cell(layout, name, shapes):
    cell = layout.create_cell(name)
    for spec, box in shapes:
        cell.shapes(layout.layer(spec[0], FILLER)).insert(box)
    return cell


def fill(layout, wrapper, region, cell, tile_box):
    if not region.is_empty():
        wrapper.fill_region(region, cell.cell_index(), tile_box, pya.Point(0, 0))


def main(core_gds, out_gds):
    layout = pya.Layout()
    layout.read(core_gds)
    core = layout.cell("hiltor_core")
    dbu = layout.dbu
    wrapper = layout.create_cell("hiltor_core_filled")
    wrapper.insert(pya.CellInstArray(core.cell_index(), pya.Trans()))

    # PINS
    # The core's port labels are repeated in the wrapper, so its ports sit in the top cell.
    for spec in CONDUCTORS:
        index = layout.find_layer(spec[0], TEXT_DATATYPE)
        if index is not None:
            wrapper.shapes(index).insert(core.shapes(index))

    # BOUNDARY
    border = int(FILL_BORDER / dbu)
    outline = core.bbox().enlarged(border, border)
    wrapper.shapes(layout.layer(*BOUNDARY)).insert(outline)
    area = pya.Region(outline)
    keepout = rf_keepout(layout, core)

    def um(value):
        return int(round(value / dbu))

    def square(side, pitch):
        margin = (pitch - side) / 2
        return pya.Box(um(margin), um(margin), um(margin + side), um(margin + side)), pya.Box(0, 0, um(pitch), um(pitch))

    # ACTIV AND GATPOLY
    tile, footprint = square(FEOL_TILE, FEOL_PITCH)
    centre = FEOL_PITCH / 2
    strip = pya.Box(um(centre - POLY_STRIP / 2), um(centre - FEOL_TILE / 2 - 0.2),
                    um(centre + POLY_STRIP / 2), um(centre + FEOL_TILE / 2 + 0.2))
    feol = tile_cell(layout, "fill_feol", [(ACTIV, tile), (GATPOLY, strip)])
    blocked = keepout.dup()
    for spec, clearance in FEOL_CLEARANCE:
        blocked += drawn(layout, core, spec).sized(um(clearance))
    fill(layout, wrapper, area - blocked, feol, footprint)

    # METAL1 TO METAL5, THEN TOPMETAL1 AND TOPMETAL2
    for side, pitch, trans_clearance, layers, prefix in ((METAL_TILE, METAL_PITCH, 1.0, METALS, "fill_metal"),
                                                         (TOP_TILE, TOP_PITCH, 4.9, TOP_METALS, "fill_topmetal")):
        tile, footprint = square(side, pitch)
        trans = drawn(layout, core, TRANS).sized(um(trans_clearance))
        for spec, clearance in layers.items():
            cell = tile_cell(layout, f"{prefix}{spec[0]}", [(spec, tile)])
            blocked = keepout + trans + drawn(layout, core, spec).sized(um(clearance))
            fill(layout, wrapper, area - blocked, cell, footprint)

    # DENSITY
    # Drawn and filler shapes over the boundary, as the kit's density deck counts them.
    for name, number in (("Activ", 1), ("GatPoly", 5), ("Metal1", 8), ("Metal2", 10), ("Metal3", 30),
                         ("Metal4", 50), ("Metal5", 67), ("TopMetal1", 126), ("TopMetal2", 134)):
        shapes = drawn(layout, wrapper, (number, 0)) + drawn(layout, wrapper, (number, FILLER))
        print(f"density {name:10} {100.0 * shapes.merged().area() / area.area():5.1f} %")

    options = pya.SaveLayoutOptions()
    options.select_cell(wrapper.cell_index())
    options.write_context_info = False
    layout.write(out_gds, options)
    print(f"wrote {out_gds}")


def expose(filled_gds, out_gds):
    """A copy with the metal fill on the drawing layers, so that Magic extracts each tile as a net.
    Activ and GatPoly fill stay on the filler layers, because together they would read as devices."""
    layout = pya.Layout()
    layout.read(filled_gds)
    for spec in list(METALS) + list(TOP_METALS):
        source = layout.find_layer(spec[0], FILLER)
        if source is not None:
            layout.move_layer(source, layout.layer(*spec))
    layout.write(out_gds)
    print(f"wrote {out_gds}")


def wiring(path):
    """Total extracted capacitance on each net of a flat netlist, in fF."""
    totals = {}
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) >= 4 and words[0].upper().startswith("C"):
            value = float(words[3].lower().replace("f", "e-15") if words[3][-1].isalpha() else words[3]) * 1e15
            for net in words[1:3]:
                totals[net] = totals.get(net, 0.0) + value
    return totals


def record(bare, filled, out):
    """The capacitance that the fill adds to each RF pin, every tile taken as grounded."""
    before, after = wiring(bare), wiring(filled)
    lines = ["# Generated by layout/fill.py (make fill-capacitance) from Magic's extraction of the core with",
             "# and without its metal fill, each tile taken as grounded; regenerate, never edit.",
             "# pin added_fF"]
    for pin in RF_PINS:
        lines.append(f"{pin} {after.get(pin, 0.0) - before.get(pin, 0.0):.2f}")
    Path(out).write_text("\n".join(lines) + "\n")
    print("\n".join(lines[2:]))
    print(f"wrote {out}")


# klayout -zz -r layout/fill.py -rd core=build/gds/hiltor_core.gds -rd out=build/gds/hiltor_core_filled.gds
# klayout -zz -r layout/fill.py -rd tiles=build/gds/hiltor_core_filled.gds -rd out=build/fill/hiltor_core_filled.gds
# klayout -zz -r layout/fill.py -rd bare=UNFILLED.spice -rd filled=FILLED.spice -rd out=layout/fill_capacitance.txt
if __name__ == "__main__":
    if "tiles" in globals():
        expose(globals()["tiles"], globals()["out"])
    elif "filled" in globals():
        record(globals()["bare"], globals()["filled"], globals()["out"])
    else:
        main(globals().get("core", "build/gds/hiltor_core.gds"), globals().get("out", "build/gds/hiltor_core_filled.gds"))
