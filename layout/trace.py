import sys

import pya

# LAYERS
# Metal and vias only, and the contacts down to the tap diffusion. Poly, the MIM and the
# substrate are left out, so a cluster joins gnd only where metal joins it.
CONDUCTORS = [(8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0), (66, 0), (67, 0),
              (125, 0), (126, 0), (133, 0), (134, 0)]
METAL_NAMES = {(8, 0): "Metal1", (10, 0): "Metal2", (30, 0): "Metal3", (50, 0): "Metal4",
               (67, 0): "Metal5", (126, 0): "TopMetal1", (134, 0): "TopMetal2"}
ACTIV, PSD, NWELL, CONT = (1, 0), (14, 0), (31, 0), (6, 0)
TEXT_DATATYPE = 25
GROUND = "gnd"
OWN_RETURNS = ("q1e", "q2e", "qtc", "qrc")  # own pins of the row's returns, kept off gnd


def trace(layout, top):
    l2n = pya.LayoutToNetlist(pya.RecursiveShapeIterator(layout, top, []))
    l2n.threads = 1

    def layer(spec, name):
        return l2n.make_layer(layout.layer(*spec), name)

    # A tap is p+ diffusion outside any well; device rings without contacts reach no metal.
    conductors = {spec: layer(spec, f"l{spec[0]}") for spec in CONDUCTORS}
    tap = (layer(ACTIV, "activ") & layer(PSD, "psd")) - layer(NWELL, "nwell")
    l2n.register(tap, "tap")
    contact = layer(CONT, "cont")
    for region in conductors.values():
        l2n.connect(region)
    l2n.connect(tap)
    l2n.connect(contact)
    l2n.connect(contact, tap)
    l2n.connect(contact, conductors[(8, 0)])
    chain = CONDUCTORS
    for lower, upper in zip(chain, chain[1:]):
        l2n.connect(conductors[lower], conductors[upper])
    l2n.extract_netlist()
    return l2n, conductors, tap


def top_labels(layout, top):
    """The top cell's port labels: name, metal spec and point."""
    found = []
    for spec in METAL_NAMES:
        index = layout.find_layer(spec[0], TEXT_DATATYPE)
        if index is None:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text():
                found.append((shape.text.string, spec, pya.DPoint(shape.dtext.x, shape.dtext.y)))
    return found


def describe(layout, top, l2n, conductors, net, labels_on):
    dbu = layout.dbu
    metals = []
    shapes = pya.Region()
    for spec, region in conductors.items():
        on_net = l2n.shapes_of_net(net, region, True)
        if not on_net.is_empty():
            shapes += on_net
            if spec in METAL_NAMES:
                metals.append(METAL_NAMES[spec])
    box = shapes.bbox()
    touched = []
    for instance in top.each_inst():
        if shapes.interacting(pya.Region(instance.bbox())).is_empty():
            continue
        name = instance.cell.name.split("$")[0]
        if name == "via_stack":
            continue
        origin = instance.dcplx_trans.disp
        touched.append(f"{name} at ({origin.x:.1f}, {origin.y:.1f})")
    where = f"({box.left * dbu:.1f}, {box.bottom * dbu:.1f}) to ({box.right * dbu:.1f}, {box.top * dbu:.1f}) um"
    text = f"{where} on {', '.join(metals) or 'no metal'}"
    if labels_on:
        text += f", labels {', '.join(sorted(labels_on))}"
    if touched:
        text += f", touches {'; '.join(sorted(set(touched)))}"
    return text


def islands(layout, top):
    l2n, conductors, tap = trace(layout, top)
    circuit = l2n.netlist().circuit_by_name(top.name)
    labels = {}
    for name, spec, point in top_labels(layout, top):
        net = l2n.probe_net(conductors[spec], point)
        if net is not None:
            labels.setdefault(net.cluster_id, set()).add(name)
    ground = [cluster for cluster, names in labels.items() if GROUND in names]
    if not ground:
        raise SystemExit(f"ground trace: no metal under the {GROUND} label of {top.name}")

    found = []
    for net in circuit.each_net():
        if net.cluster_id == ground[0] or l2n.shapes_of_net(net, tap, True).is_empty():
            continue
        names = labels.get(net.cluster_id, set())
        found.append(describe(layout, top, l2n, conductors, net, names))
    returns = [name for cluster, names in labels.items() if cluster == ground[0]
               for name in names if name in OWN_RETURNS]
    return found, returns


def main(gds, cell_name):
    layout = pya.Layout()
    layout.read(gds)
    top = layout.cell(cell_name)
    if top is None:
        raise SystemExit(f"ground trace: {gds} has no cell {cell_name}")
    found, returns = islands(layout, top)
    for text in found:
        print(f"ground island: {text}")
    for name in returns:
        print(f"ground trace: own return {name} is joined to {GROUND}")
    if found or returns:
        sys.exit(1)
    print(f"ground trace: {cell_name} has one ground on metal, no island")


# klayout -zz -r layout/trace.py -rd gds=build/gds/hiltor_core.gds [-rd cell=hiltor_core]
if __name__ == "__main__":
    main(globals().get("gds", "build/gds/hiltor_core.gds"), globals().get("cell", "hiltor_core"))
