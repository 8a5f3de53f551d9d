from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CORE = ROOT / "cells" / "hiltor_core.spice"
STRAPS = ROOT / "cells" / "straps.spice"
BENCHES = ROOT / "benches"
KIT_PASSIVES = {"rppd", "cap_rfcmim", "cap_cmim"}

# Core passives that the block benches copy, and where
COPIES = {
    "neighbours.inc": {"XCant", "XRj", "XCtx", "XRfeed", "XCfeed1", "XCfeed2", "XRfeedo", "XCfeedo1", "XCfeedo2", "XCout"},
    "blk_bias.sp": {"XCvb2"},
}


def passives(path):
    """Kit passives by instance name: the model and its sizes."""
    found = {}
    for line in path.read_text().splitlines():
        words = line.split("$")[0].split(";")[0].split()
        models = [word for word in words if word in KIT_PASSIVES]
        if words and words[0].startswith("X") and models:
            index = words.index(models[0])
            found[words[0]] = tuple(words[index:])
    return found


def test_bench_copies_match_the_core():
    core = passives(CORE)
    for name, instances in COPIES.items():
        bench = passives(BENCHES / name)
        for instance in instances:
            assert bench.get(instance) == core[instance], f"{name}: {instance} differs from cells/hiltor_core.spice"


def test_bench_wrapper_has_every_strap_node():
    strap_nodes = set()
    for line in STRAPS.read_text().splitlines():
        if line and not line.startswith("*"):
            strap_nodes.update(line.split()[1:3])
    wrapper = (BENCHES / "straps.inc").read_text().replace("\n+", " ")
    header = next(line for line in wrapper.splitlines() if line.startswith(".subckt"))
    assert set(header.split()[2:]) == strap_nodes
