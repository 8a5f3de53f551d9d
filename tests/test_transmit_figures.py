import numpy as np
import pytest

from hiltor import post


# CROSSING LEVEL
def test_crossing_interpolates_in_decibels():
    # 0.1 uA at 10 dBm and 10 uA at 20 dBm: 1 uA lies halfway in dB
    assert post.crossing_dbm([0, 10, 20], [0.01, 0.1, 10.0], 1.0) == pytest.approx(15.0)


def test_crossing_takes_the_first_rise():
    levels = [0, 5, 10, 15]
    assert post.crossing_dbm(levels, [1.0, 2.0, 0.5, 2.0], 1.5) == pytest.approx(5 * np.log10(1.5) / np.log10(2.0))
    assert post.crossing_dbm(levels, [0.5, 2.0, 1.0, 2.0], 1.5) == pytest.approx(5 * np.log10(3.0) / np.log10(4.0))


def test_crossing_never_reached_or_at_the_start():
    assert post.crossing_dbm([0, 10], [0.1, 0.2], 1.0) is None
    assert post.crossing_dbm([0, 10], [1.2, 2.0], 1.0) == 0.0


@pytest.mark.parametrize("levels, values", [([0, 10], [1.0]), ([10, 0], [0.1, 2.0]), ([0, 10], [0.1, np.nan])])
def test_crossing_rejects_bad_input(levels, values):
    with pytest.raises(ValueError):
        post.crossing_dbm(levels, values, 1.0)


# SUPPLY CURRENT
def test_supply_figures_scale_each_state(tmp_path):
    (tmp_path / "op.txt").write_text(
        "isupply_full = 1.819e-02\nisupply_low = 1.240e-02\nisupply_tx = 1.28e-03\nisupply_pd = 1.3e-10\n")
    figures = post.figures_supply(tmp_path)
    assert figures["full_ma"] == pytest.approx(18.19)
    assert figures["low_ma"] == pytest.approx(12.40)
    assert figures["tx_ma"] == pytest.approx(1.28)
    assert figures["pd_ua"] == pytest.approx(1.3e-4)


def test_supply_fails_on_a_missing_state(tmp_path):
    (tmp_path / "op.txt").write_text("isupply_full = 1.819e-02\nisupply_low = 1.240e-02\nisupply_tx = 1.28e-03\n")
    with pytest.raises(ValueError):
        post.figures_supply(tmp_path)


def test_transmit_power_fails_without_a_record(tmp_path):
    with pytest.raises(OSError):
        post.figures_tx_power(tmp_path)
