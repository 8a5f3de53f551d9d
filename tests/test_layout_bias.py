import os
import re
import subprocess

import klayout.db as db
import pytest

from conftest import ROOT

DROP_MV = 5.0

# Stretches of one DC path that the ledger records one current at a time, in order along the path.
CHAINS = {
    "leg supply": ["bias vcc feed to leg track", "bias vcc track, feed to leg", "bias leg source stub"],
    "master supply": ["bias vcc feed on the trunk", "bias vcc trunk to master track", "bias master source stub"],
    "vb1 reference ground": ["bias vb1 reference emitter to plate", "bias ground plate, vb1 row",
                             "bias ground strip to the trunk"],
    "vb2 reference ground": ["bias vb2 reference emitter to plate", "bias ground plate, vb2 row",
                             "bias ground strip to the trunk"],
    "master ground": ["bias master emitter stub", "bias master row to plate", "bias ground plate, vb1 row",
                      "bias ground strip to the trunk"],
    "master collectors": ["bias po drain plate", "bias po track to its trunk", "bias po trunk to the master row",
                          "bias po master track", "bias po master collector stub"],
}
for leg in ("d1a", "d1b", "d2a", "d2b"):
    CHAINS[f"{leg} leg to switch"] = [f"bias {leg} leg drain stubs", f"bias {leg} track, leg to switch",
                                      f"bias {leg} switch source drops"]
for reference in ("vb1", "vb2"):
    CHAINS[f"{reference} switches to reference"] = [f"bias {reference} switch drain plate",
                                                    f"bias {reference} track to its column",
                                                    f"bias {reference} column to the collector",
                                                    f"bias {reference} collector stack"]

PROBES = ["vb1", "vb2", "pd", "txen", "mode", "vcc", "gnd", "nb", "pg", "po", "emitb", "sense", "kick"]

# Metal5 up to TopMetal2, without the MIM and its vias, so a capacitor's two plates stay apart.
STACK = [((67, 0), None), ((125, 0), None), ((126, 0), None), ((133, 0), None), ((134, 0), None)]


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    out = tmp_path_factory.mktemp("gds")
    env = dict(os.environ, KLAYOUT_PATH=f"{os.environ['PDK_ROOT']}/ihp-sg13g2/libs.tech/klayout")
    run = subprocess.run(["klayout", "-zz", "-r", "layout/core.py", "-rd", f"out={out}", "-rd", f"straps={out}/straps.spice"],
                         cwd=ROOT, env=env, capture_output=True, text=True, timeout=600)
    return run, out


def drops(text):
    rows = {}
    for line in text.splitlines():
        match = re.match(r"(.+?)\s+(\d+\.\d+)\s+(\S+)\s+(\d+\.\d+)(\s|$)", line)
        if match:
            rows[match.group(1).strip()] = float(match.group(4))
    return rows


def test_layout_builds_without_fault(drawn):
    run, _ = drawn
    assert run.returncode == 0, run.stdout + run.stderr
    assert "layout fault" not in run.stdout


def test_each_chain_stays_under_the_drop_bound(drawn):
    rows = drops(drawn[0].stdout)
    for chain, stretches in CHAINS.items():
        missing = [name for name in stretches if name not in rows]
        assert not missing, f"{chain}: no ledger row for {missing}"
        total = sum(rows[name] for name in stretches)
        assert total <= DROP_MV, f"{chain} drops {total:.2f} mV"


def labels(layout, cell):
    found = set()
    for index in layout.layer_indexes():
        for shape in cell.shapes(index).each():
            if shape.is_text():
                found.add(shape.text.string)
    return found


def test_probe_labels_stay(drawn):
    _, out = drawn
    bias = db.Layout()
    bias.read(str(out / "bias.gds"))
    assert set(PROBES) <= labels(bias, bias.top_cell())
    core = db.Layout()
    core.read(str(out / "hiltor_core.gds"))
    names = labels(core, core.top_cell())
    assert {"pd", "txen", "mode", "vb1", "vb2"} <= names
    assert {f"xbias_{name}" for name in ("nb", "pg", "po", "emitb", "sense", "kick")} <= names


def test_vb2_capacitor_reaches_ground_on_metal(drawn):
    _, out = drawn
    layout = db.Layout()
    layout.read(str(out / "hiltor_core.gds"))
    top = layout.top_cell()
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    regions = {}
    for (number, datatype), _ in STACK:
        regions[number] = extractor.make_layer(layout.layer(number, datatype), str(number))
        extractor.connect(regions[number])
    for lower, cut, upper in ((67, 125, 126), (126, 133, 134)):
        extractor.connect(regions[lower], regions[cut])
        extractor.connect(regions[cut], regions[upper])
    extractor.extract_netlist()

    # The MIM is drawn only where the capacitor is; probe its bottom plate there and the
    # ground trunk at its label.
    mim = db.Region(top.begin_shapes_rec(layout.layer(36, 0)))
    plates = [polygon for polygon in mim.each() if abs(polygon.bbox().width() * layout.dbu - 36.0) < 0.01]
    assert plates, "no 36 um MIM in the core"
    centre = plates[0].bbox().center()
    plate_net = extractor.probe_net(regions[67], db.DPoint(centre.x * layout.dbu, centre.y * layout.dbu))
    ground = next(shape.text for shape in top.shapes(layout.layer(134, 25)).each()
                  if shape.is_text() and shape.text.string == "gnd")
    ground_net = extractor.probe_net(regions[134], db.DPoint(ground.x * layout.dbu, ground.y * layout.dbu))
    assert plate_net is not None and ground_net is not None
    assert plate_net.circuit().name == ground_net.circuit().name == top.name
    assert plate_net.cluster_id == ground_net.cluster_id
