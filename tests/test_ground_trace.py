import os
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FAULT = ROOT / "tests" / "faults" / "vf_drop_removed.patch"
ISLAND = "rfcmim at (91.6, 31.6)"  # the vf capacitor whose drop the patch removes


def kit_klayout():
    klayout = shutil.which(os.environ.get("KLAYOUT", "klayout"))
    assert klayout, "klayout is not on the path"
    kit = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "klayout"
    assert kit.is_dir(), f"the kit's KLayout technology is missing at {kit}"
    return klayout, kit


def draw_and_trace(folder):
    klayout, kit = kit_klayout()
    environment = dict(os.environ, KLAYOUT_PATH=str(kit))
    gds = folder / "gds"
    drawn = subprocess.run([klayout, "-zz", "-r", "layout/core.py", "-rd", f"out={gds}", "-rd", "cells=hiltor_core",
                            "-rd", f"straps={folder / 'straps.spice'}"],
                           cwd=folder, env=environment, capture_output=True, text=True)
    assert drawn.returncode == 0, drawn.stdout + drawn.stderr
    return subprocess.run([klayout, "-zz", "-r", "layout/trace.py", "-rd", f"gds={gds / 'hiltor_core.gds'}"],
                          cwd=folder, env=environment, capture_output=True, text=True)


def copy_layout(tmp_path):
    shutil.copytree(ROOT / "layout", tmp_path / "layout", ignore=shutil.ignore_patterns("__pycache__"))
    (tmp_path / "signoff").mkdir()
    shutil.copy(ROOT / "signoff" / "pending", tmp_path / "signoff" / "pending")
    return tmp_path


def test_drawn_core_has_no_ground_island(tmp_path):
    traced = draw_and_trace(copy_layout(tmp_path))
    assert traced.returncode == 0, traced.stdout + traced.stderr
    assert "no island" in traced.stdout


def test_removed_drop_is_named_as_an_island(tmp_path):
    folder = copy_layout(tmp_path)
    patched = subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=folder, capture_output=True, text=True)
    assert patched.returncode == 0, patched.stdout + patched.stderr
    traced = draw_and_trace(folder)
    assert traced.returncode != 0
    islands = [line for line in traced.stdout.splitlines() if line.startswith("ground island:")]
    assert len(islands) == 1, traced.stdout
    assert ISLAND in islands[0]
