import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from hiltor import model, model_bench
from hiltor.model_bench import BenchError

CASES = Path(__file__).resolve().parent / "cases" / "model"
Y0 = 1 / 50


def matched(gain, factor=1.0, ip1db_w=math.inf, name="stage"):
    """A unilateral block with 50 ohm ports and this available gain from 50 ohm."""
    transfer = 2 * math.sqrt(gain) * Y0
    return model.Block(name, [[Y0, 0], [transfer, Y0]], factor, ip1db_w)


# TEXTBOOK CASCADE
# 10 dB with F = 2 ahead of 20 dB with F = 10, each compressing at 1 mW
LOW_GAIN = matched(10, factor=2, ip1db_w=1e-3)
HIGH_GAIN = matched(100, factor=10, ip1db_w=1e-3)


def test_friis_two_stages():
    result = model.cascade([LOW_GAIN, HIGH_GAIN])
    assert result.gain_db == pytest.approx(30.0, abs=1e-9)
    assert result.noise_factor == pytest.approx(2 + 9 / 10, rel=1e-12)
    assert result.nf_db == pytest.approx(4.6240, abs=1e-4)
    assert result.ip1db_w == pytest.approx(1 / (1 / 1e-3 + 10 / 1e-3), rel=1e-12)


def test_friis_stage_order_matters():
    swapped = model.cascade([HIGH_GAIN, LOW_GAIN])
    assert swapped.gain_db == pytest.approx(30.0, abs=1e-9)
    assert swapped.noise_factor == pytest.approx(10 + 1 / 100, rel=1e-12)
    assert swapped.ip1db_dbm == pytest.approx(10 * math.log10(1 / (1 / 1e-3 + 100 / 1e-3) * 1e3), abs=1e-9)


def test_attenuator_ahead_of_an_amplifier():
    pad = matched(0.5, factor=model.passive_noise_factor(0.5, model.T0), name="pad")
    amplifier = matched(100, factor=3)
    assert model.cascade([pad, amplifier]).noise_factor == pytest.approx(2 * 3, rel=1e-12)


def test_series_resistor_available_gain_and_output():
    conductance = 1 / 50
    series = np.array([[conductance, -conductance], [-conductance, conductance]], dtype=complex)
    assert model.available_gain(series, Y0) == pytest.approx(0.5, rel=1e-12)
    assert model.output_admittance(series, Y0) == pytest.approx(1 / 100, rel=1e-12)
    # into 50 ohm: 100 ohm source into 50 ohm, 8/9 of the available power
    assert model.transducer_gain(series, Y0, Y0) == pytest.approx(0.5 * 8 / 9, rel=1e-12)


def test_cascade_of_mismatched_blocks_is_the_transducer_gain():
    rng = np.random.default_rng(7)
    blocks = []
    for index in range(3):
        y = (rng.uniform(0.005, 0.03, (2, 2)) + 1j * rng.uniform(-0.02, 0.02, (2, 2)))
        y[0, 1] *= 0.05
        y[1, 0] = 0.2 * (1 + 1j)
        blocks.append(model.Block(f"block{index}", y))
    # the same chain solved as one network: node voltages with a unit Norton source
    size = len(blocks) + 1
    nodal = np.zeros((size, size), dtype=complex)
    nodal[0, 0] += Y0
    nodal[-1, -1] += Y0
    for index, block in enumerate(blocks):
        nodal[index:index + 2, index:index + 2] += block.y
    current = np.zeros(size, dtype=complex)
    current[0] = 1.0
    voltage = np.linalg.solve(nodal, current)
    delivered = abs(voltage[-1]) ** 2 * Y0 / 2
    available = 1 / (8 * Y0)
    assert model.cascade(blocks).gain == pytest.approx(delivered / available, rel=1e-9)


def test_passive_noise_factor_follows_temperature():
    assert model.passive_noise_factor(0.5, model.T0) == pytest.approx(2.0)
    assert model.passive_noise_factor(0.5, 2 * model.T0) == pytest.approx(3.0)
    with pytest.raises(ValueError):
        model.passive_noise_factor(2.0, model.T0)


# COMPRESSION
def test_rapp_compression_is_one_db_at_its_point():
    assert 10 * math.log10(model.rapp_compression(2e-3, 2e-3)) == pytest.approx(-1.0, abs=1e-12)


def test_own_compression_point_interpolates_and_extrapolates():
    powers = [1e-6, 2e-6, 4e-6]
    assert model.own_ip1db_w(powers, [0.2, 0.6, 1.4]) == pytest.approx(2e-6 + 0.4 / 0.8 * 2e-6)
    assert model.own_ip1db_w(powers, [0.1, 0.2, 0.4]) == pytest.approx(1e-5)
    with pytest.raises(ValueError):
        model.own_ip1db_w(powers, [0.1, float("nan"), 0.4])


def test_compression_curve_meets_the_stage_alone():
    stage = matched(100, ip1db_w=1e-4)
    curve = model.compression_curve([stage], [0.0, 1e-4])
    assert curve[0] - curve[1] == pytest.approx(1.0, abs=1e-6)


def test_the_later_stage_compresses_the_cascade_first():
    early = matched(100, ip1db_w=1e-4)
    late = matched(10, ip1db_w=1e-4)
    powers = np.logspace(-8, -4, 5)
    forward = model.compression_curve([early, late], powers)
    reverse = model.compression_curve([late, early], powers)
    assert np.all(forward <= reverse + 1e-12)
    assert forward[-1] < reverse[-1] - 1


# SETTLING
def test_single_pole_time_constant():
    resistance, tau = 2500.0, 5e-9
    high = 3e7
    impedance = resistance / (1 + 2j * math.pi * high * tau)
    assert model.single_pole(complex(resistance), impedance, high) == pytest.approx((resistance, tau))


def test_settle_time_of_an_exponential():
    assert model.settle_time(5e-9, 0.1) == pytest.approx(5e-9 * math.log(2))
    assert model.settle_time(5e-9, 0.01) == 0.0


def record(thermal_one, thermal_two):
    figures = {
        "gain_db": 23.0, "path_gain_db": 22.5, "nf_db": 5.4, "path_nf_db": 5.4, "ip1db_dbm": -24.0,
        "thermal_tau1_ns": thermal_one, "thermal_tau2_ns": thermal_two,
        "bias_tau1_ns": 0.1, "bias_tau2_ns": 0.4,
        "thermal_settle1_ns": thermal_one, "thermal_settle2_ns": thermal_two,
        "bias_settle1_ns": 0.2, "bias_settle2_ns": 1.1,
    }
    return {"figures": figures}


@pytest.mark.parametrize("order", [(3.0, 6.0), (6.0, 3.0)])
def test_worst_stage_is_picked_in_either_order(order):
    values = model_bench.figures_of({"full": record(*order), "low": record(1.0, 2.0)})
    assert values["thermal_tau_ns"] == 6.0
    assert values["current_settle_ns"] == 6.0
    assert values["gain_err_full_db"] == pytest.approx(0.5)


def test_a_nan_figure_fails():
    with pytest.raises(BenchError):
        model_bench.figures_of({"full": record(float("nan"), 1.0), "low": record(1.0, 2.0)})


# BLOCK FILES
def write_complex(path, columns):
    row = []
    for value in columns:
        row += [model_bench.F0, value.real, value.imag]
    path.write_text(" ".join(f"{number:.12e}" for number in row) + "\n")


SWITCH = np.array([[0.03 - 0.01j, -0.015 + 0.002j], [-0.015 + 0.002j, 0.025 + 0.02j]])
MATCH = np.array([[0.01 - 0.05j, 0.005 + 0.03j], [0.005 + 0.03j, 0.004 - 0.01j]])
STAGES = np.array([
    [0.02 + 0.01j, -0.001j, 0],
    [0.15 - 0.05j, 0.03 + 0.02j, -0.002 + 0.001j],
    [0, 0.4 + 0.1j, 0.01 - 0.005j],
])


def write_blocks(folder):
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    index = {node: position for position, node in enumerate(model_bench.NODES)}
    groups = [
        (SWITCH + np.diag([Y0, 0]), ["iant", "irxn"], ["ant", "rxn"]),
        (MATCH, ["imatch", "ilna"], ["rxn_match", "lna_in"]),
        (STAGES + np.diag([1 / model_bench.HOLD_R, 0, Y0]), ["icore", "iq1c", "iout"], ["lna_core", "q1c", "rfout"]),
    ]
    for admittance, sources, nodes in groups:
        impedance = np.linalg.inv(admittance)
        for column, source in enumerate(sources):
            values = np.zeros(len(model_bench.NODES), dtype=complex)
            for row, node in enumerate(nodes):
                values[index[node]] = impedance[row, column]
            write_complex(folder / f"ac_{source}.txt", values)
    (folder / "noise_switch.txt").write_text(f"{model_bench.F0:.6e} 6.2e-10\n")
    (folder / "op.txt").write_text("iq1 = 5.4e-03\niq3 = 9.4e-03\nrise1 = 8.5\nrise2 = 8.1\n")


def test_block_files_give_back_their_admittances():
    folder = CASES / "blocks"
    write_blocks(folder)
    blocks = model_bench.block_parameters(folder)
    assert np.allclose(blocks["switch"], SWITCH, rtol=1e-9, atol=1e-12)
    assert np.allclose(blocks["match"], MATCH, rtol=1e-9, atol=1e-12)
    assert np.allclose(blocks["stage_one"], STAGES[:2, :2], rtol=1e-9, atol=1e-12)
    assert blocks["stage_two"][0, 0] == 0
    assert blocks["stage_two"][1, 0] == pytest.approx(STAGES[2, 1])


def test_missing_block_file_fails():
    folder = CASES / "missing"
    write_blocks(folder)
    (folder / "ac_iq1c.txt").unlink()
    with pytest.raises(OSError):
        model_bench.block_parameters(folder)


@pytest.mark.parametrize("text", ["7.35e10 garbled\n", "", "7.35e10 nan nan\n"])
def test_garbled_block_file_fails(text):
    folder = CASES / "garbled"
    write_blocks(folder)
    (folder / "ac_iout.txt").write_text(text)
    with pytest.raises((ValueError, BenchError)):
        model_bench.block_parameters(folder)


def test_garbled_operating_point_fails():
    folder = CASES / "operating"
    write_blocks(folder)
    (folder / "op.txt").write_text("iq1 = 5.4e-03\nrise1 = 8.5\n")
    with pytest.raises(ValueError):
        model_bench.block_parameters(folder)


def test_noise_that_does_not_add_up_fails():
    values = {"onoise_spectrum": 2.0, "onoise_q.a": 1.0, "onoise_q.a_rb": 0.5, "onoise_r.b": 1.0}
    with pytest.raises(BenchError):
        model_bench.device_noise(values)
    values["onoise_r.b"] = math.sqrt(3.0)
    totals, total = model_bench.device_noise(values)
    assert set(totals) == {"q.a", "r.b"}
    assert total == pytest.approx(4.0)


# FRONT END CUTS
def test_front_end_drops_the_core_and_cuts_the_match():
    text = (model_bench.CELLS / "hiltor_fe.spice").read_text()
    cut = model_bench.front_end(text, model_bench.CUTS)
    assert "hiltor_core.spice" not in cut
    assert any(line.split()[:2] == ["XLg", "rxn_match"] for line in cut.splitlines())
    assert " lna_core " in next(line for line in cut.splitlines() if line.startswith("Xcore"))


def test_front_end_without_the_cut_instance_fails():
    text = (model_bench.CELLS / "hiltor_fe.spice").read_text().replace("XLg ", "XLgate ")
    with pytest.raises(BenchError):
        model_bench.front_end(text, model_bench.CUTS)
