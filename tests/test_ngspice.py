import pytest

from hiltor import ngspice


def test_a_clean_deck_runs(tmp_path):
    (tmp_path / "run.sp").write_text("divider\nV1 a 0 dc 1\nR1 a b 1k\nR2 b 0 1k\n.op\n.end\n")
    assert ngspice.run(tmp_path) == tmp_path
    assert (tmp_path / "run.log").is_file()


def test_an_unknown_model_fails(tmp_path):
    (tmp_path / "run.sp").write_text("broken\nV1 a 0 dc 1\nXQ1 a a 0 0 nokit_npn\n.op\n.end\n")
    with pytest.raises(ngspice.SimulationError):
        ngspice.run(tmp_path)


def test_a_missing_deck_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        ngspice.run(tmp_path, "absent.sp")
