import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from hiltor import post
from synthetic import EDGE, recovery, tone, uneven_time

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
REFERENCE = 20.0


def write_record(folder, taus, supply_before=(1e-6, 1e-6), reference=REFERENCE):
    """A settle record with both modes: full gain released at 5 ns, low power at 80 ns."""
    time = uneven_time(135e-9)
    gain = np.full_like(time, reference - 40.0)
    supply = np.full_like(time, -20e-3)
    current = np.full_like(time, 5e-3)
    for mode, tau, before in zip(("full", "low"), taus, supply_before):
        start, edge, end = post.WINDOWS[mode]
        window = (time >= start) & (time <= end)
        gain[window] = recovery(time[window], reference, 6.0, tau, off_db=40.0, edge=edge)
        held = window & (time < edge)
        supply[held] = -before
        current[held] = 0.0
    emf, output = tone(time, gain)
    columns = {name: np.full_like(time, 0.5) for name in post.TRAN_NAMES}
    columns.update({
        "esrc": emf, "rfout": output, "isupply": supply, "iq1": current, "iq3": 2 * current,
        "q1c": np.full_like(time, 1.2), "q1e": np.zeros_like(time), "q2c": np.full_like(time, 0.6),
        "q3c": np.full_like(time, 1.45), "txn": np.zeros_like(time), "rxn": np.zeros_like(time),
    })
    table = np.stack(sum(([time, columns[name]] for name in post.TRAN_NAMES), []), axis=1)
    np.savetxt(folder / "tran.txt", table)
    for mode in ("full", "low"):
        np.savetxt(folder / f"ac_{mode}.txt", [[73.5e9, 10 ** (reference / 20) / 2, 0.0]])
        (folder / f"op_{mode}.txt").write_text("isupply = -2.0e-02\niq1 = 5.0e-03\niq3 = 1.0e-02\n")


@pytest.mark.parametrize("taus", [(30e-9, 10e-9), (10e-9, 30e-9)])
def test_settle_pd_reports_the_worse_mode(tmp_path, taus):
    write_record(tmp_path, taus)
    figures = post.figures_settle_pd(tmp_path, 1.5)
    assert figures["settle_ns"] == 60.0
    assert figures["power_mw"] == pytest.approx(30.0, rel=1e-6)
    assert figures["vce_peak_v"] == pytest.approx(1.2)


def test_settle_pd_both_fast(tmp_path):
    write_record(tmp_path, (10e-9, 5e-9))
    figures = post.figures_settle_pd(tmp_path, 1.5)
    assert figures["settle_ns"] == pytest.approx(17.92, abs=0.05)
    assert figures["bias_ns"] == pytest.approx(0.0, abs=0.05)


@pytest.mark.parametrize("before", [(5e-3, 1e-6), (1e-6, 5e-3)])
def test_power_down_that_draws_current_reads_sixty(tmp_path, before):
    write_record(tmp_path, (10e-9, 10e-9), supply_before=before)
    assert post.figures_settle_pd(tmp_path, 1.5)["settle_ns"] == 60.0


def test_short_record_fails(tmp_path):
    write_record(tmp_path, (10e-9, 10e-9))
    table = np.loadtxt(tmp_path / "tran.txt")
    np.savetxt(tmp_path / "tran.txt", table[table[:, 0] < 100e-9])
    with pytest.raises(ValueError):
        post.figures_settle_trx(tmp_path, 1.5)


def test_scalars_must_all_parse():
    with pytest.raises(ValueError):
        post.read_scalars(CASES / "op_garbled.txt", post.OP_NAMES)
    with pytest.raises(ValueError):
        post.read_scalars(CASES / "op_missing.txt", post.OP_NAMES)


def test_no_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit):
        post.main(["noise"])


def test_missing_run_file_fails(tmp_path):
    with pytest.raises(OSError):
        post.figures_noise(tmp_path)


def test_check_deck_end_to_end(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    subprocess.run(["ngspice", "-b", str(ROOT / "benches" / "check.sp")], cwd=tmp_path,
                   check=True, capture_output=True)
    figures = post.figures_check(tmp_path)
    assert figures["s21_db"] == pytest.approx(-0.56, abs=0.01)
    assert figures["s11_db"] == pytest.approx(-24.0, abs=0.5)
    assert figures["tran_gain_db"] == pytest.approx(-0.56, abs=0.02)
