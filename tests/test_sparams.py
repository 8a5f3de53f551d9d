from pathlib import Path

import numpy as np
import pytest
import skrf

from hiltor import sparams

CASES = Path(__file__).parent / "cases"


def write_wrdata(path, frequency, s):
    nports = s.shape[1]
    columns = []
    for row in range(nports):
        for col in range(nports):
            columns += [frequency, s[:, row, col].real, s[:, row, col].imag]
    np.savetxt(path, np.stack(columns, axis=1))


def network(frequency, s11=0.0, s12=0.0, s21=0.0, s22=0.0):
    s = np.zeros((len(frequency), 2, 2), dtype=complex)
    for (row, col), value in {(0, 0): s11, (0, 1): s12, (1, 0): s21, (1, 1): s22}.items():
        s[:, row, col] = value
    return s


GRID = np.linspace(1e9, 150e9, 299)


def test_reads_rows_in_order(tmp_path):
    s = network(GRID, s12=0.1, s21=0.5)
    write_wrdata(tmp_path / "sp.txt", GRID, s)
    net = sparams.read_wrdata(tmp_path / "sp.txt", 2)
    assert sparams.transfer_db(net, 2, 1) == pytest.approx(-6.0206, abs=1e-3)
    assert sparams.transfer_db(net, 1, 2) == pytest.approx(-20.0, abs=1e-3)


def test_worst_return_loss_either_order():
    for values in ([0.1, 0.3, 0.2], [0.2, 0.3, 0.1], [0.3, 0.1, 0.2]):
        frequency = np.array([70e9, 71e9, 73.5e9, 76e9, 77e9])
        s11 = np.array([0.9, values[0], values[1], values[2], 0.9])
        net = skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"),
                           s=network(frequency, s11=s11, s21=1.0), z0=50)
        assert sparams.worst_return_loss_db(net) == pytest.approx(-20 * np.log10(0.3), abs=1e-6)


def test_lowest_gain_either_order():
    for values in ([10.0, 5.0, 8.0], [8.0, 10.0, 5.0], [5.0, 8.0, 10.0]):
        frequency = np.array([70e9, 71e9, 73.5e9, 76e9, 77e9])
        s21 = np.array([1.0, *values, 1.0])
        net = skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"),
                           s=network(frequency, s21=s21), z0=50)
        assert sparams.lowest_transfer_db(net, 2, 1) == pytest.approx(20 * np.log10(5.0), abs=1e-6)


def test_band_not_covered_fails():
    frequency = np.array([72e9, 73.5e9, 76e9])
    net = skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"),
                       s=network(frequency, s11=0.1), z0=50)
    with pytest.raises(ValueError):
        sparams.worst_return_loss_db(net)
    with pytest.raises(ValueError):
        sparams.lowest_transfer_db(net, 2, 1)


def test_k_minimum_either_order():
    for s12 in ([0.1, 0.4], [0.4, 0.1]):
        frequency = np.array([1e9, 150e9])
        net = skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"),
                           s=network(frequency, s12=np.array(s12), s21=2.0), z0=50)
        # K = (1 + |S12 S21|^2) / (2 |S12 S21|) with S11 = S22 = 0
        assert sparams.k_min(net) == pytest.approx(1.64 / 1.6, rel=1e-9)


def test_b_factor_sign_and_port_order():
    frequency = np.array([1e9, 150e9])
    net = skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"),
                       s=network(frequency, s11=0.5, s12=0.1, s21=2.0, s22=0.9), z0=50)
    # det S = 0.45 - 0.2 = 0.25, so B = 1 + 0.25 - 0.81 - 0.0625
    assert sparams.b_min(net) == pytest.approx(0.3775, abs=1e-9)
    flipped = skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"),
                           s=network(frequency, s11=0.9, s12=0.1, s21=2.0, s22=0.5), z0=50)
    assert sparams.b_min(flipped) == pytest.approx(1.4975, abs=1e-9)


def test_three_port_sub_network_keeps_ports():
    s = np.zeros((len(GRID), 3, 3), dtype=complex)
    s[:, 1, 0] = 0.5
    s[:, 2, 0] = 0.01
    net = skrf.Network(frequency=skrf.Frequency.from_f(GRID, unit="hz"), s=s, z0=50)
    two = sparams.two_port(net, (1, 2))
    assert two.nports == 2
    assert abs(two.s[0, 1, 0]) == pytest.approx(0.5)
    assert sparams.transfer_db(net, 3, 1) == pytest.approx(-40.0, abs=1e-6)


def test_off_grid_frequency_fails():
    frequency = np.array([70e9, 73e9, 74e9])
    net = skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"),
                       s=network(frequency, s21=1.0), z0=50)
    with pytest.raises(ValueError):
        sparams.transfer_db(net, 2, 1)


@pytest.mark.parametrize("name", ["sp_short_row.txt", "sp_nan.txt", "sp_two_port_as_three.txt"])
def test_garbled_tables_fail(name):
    nports = 3 if "three" in name else 2
    with pytest.raises(ValueError):
        sparams.read_wrdata(CASES / name, nports)


def test_missing_table_fails(tmp_path):
    with pytest.raises(OSError):
        sparams.read_wrdata(tmp_path / "absent.txt", 2)
