import os
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
STRAPS = ROOT / "cells" / "straps.spice"


def kit_klayout():
    """KLAYOUT_PATH as the Makefile sets it; a missing kit or KLayout fails the test, never skips it."""
    pdk_root = os.environ.get("PDK_ROOT")
    assert pdk_root, "PDK_ROOT is not set, so the kit's KLayout technology cannot be found"
    path = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "klayout"
    assert path.is_dir(), f"{path} is missing"
    klayout = shutil.which(os.environ.get("KLAYOUT", "klayout"))
    assert klayout, "klayout is not on PATH"
    return klayout, path


def test_generated_straps_match_the_drawing(tmp_path):
    klayout, kit = kit_klayout()
    out = tmp_path / "straps.spice"
    run = subprocess.run(
        [klayout, "-zz", "-r", "layout/core.py", "-rd", f"out={tmp_path}", "-rd", f"straps={out}"],
        cwd=ROOT, env=dict(os.environ, KLAYOUT_PATH=str(kit)), capture_output=True, text=True, timeout=600,
    )
    assert out.is_file(), f"layout/core.py wrote no strap file:\n{run.stdout}\n{run.stderr}"
    assert out.read_text() == STRAPS.read_text(), "cells/straps.spice differs from the drawing; run make gds"


def test_straps_have_values_and_distinct_nodes():
    lines = [line for line in STRAPS.read_text().splitlines() if line and not line.startswith("*")]
    assert lines
    for line in lines:
        name, node_a, node_b, model, inductance, resistance = line.split(" $ ")[0].split()
        assert name.startswith("XS") and model == "coil" and node_a != node_b
        assert float(inductance[2:-1]) > 0 and float(resistance[4:]) >= 0
