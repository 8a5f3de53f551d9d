import cmath
import math
import sys
from pathlib import Path

import numpy as np
import pytest
import skrf

from hiltor import source_match as sm

CASES = Path(__file__).resolve().parent / "cases" / "source_match"
sys.path.insert(0, str(CASES))
import generate  # noqa: E402

NOISE = sm.NoiseParameters(fmin_db=2.5, rn=20.0, gamma_opt=cmath.rect(0.54, math.radians(110.0)))
SOURCES = [cmath.rect(0.3, math.radians(50.0)), cmath.rect(0.5, math.radians(-120.0)),
           cmath.rect(0.7, math.radians(150.0)), cmath.rect(0.2, math.radians(-20.0))]


def case(name):
    path = CASES / name
    assert path.is_file(), f"{path} is missing, run tests/cases/source_match/generate.py"
    return path


# INDEPENDENT REFERENCES

def thevenin_available_gain_db(s, gamma_s, z0=50.0):
    """Available gain from Z-parameters and the Thevenin equivalent at the output."""
    z = skrf.network.s2z(s[np.newaxis], z0)[0]
    z_source = z0 * (1 + gamma_s) / (1 - gamma_s)
    open_voltage = z[1, 0] / (z[0, 0] + z_source)
    z_out = z[1, 1] - z[0, 1] * z[1, 0] / (z[0, 0] + z_source)
    available_out = abs(open_voltage) ** 2 / (8 * z_out.real)
    available_source = 1 / (8 * z_source.real)
    return 10 * math.log10(available_out / available_source)


def admittance_noise_figure_db(noise, gamma_s, rn_scale=1.0, conjugate=False):
    """F = Fmin + Rn / Gs |Ys - Yopt|^2 in admittances."""
    y0 = 1 / noise.z0
    gamma_opt = noise.gamma_opt.conjugate() if conjugate else noise.gamma_opt
    y_opt = y0 * (1 - gamma_opt) / (1 + gamma_opt)
    y_source = y0 * (1 - gamma_s) / (1 + gamma_s)
    factor = noise.fmin + rn_scale * noise.rn / y_source.real * abs(y_source - y_opt) ** 2
    return 10 * math.log10(factor)


# MAXIMUM SOURCE GAIN

def test_paper_device_source_gain():
    # "Computation of Constant Gain and NF Circles for 60 GHz Ultra-low noise Amplifiers", section 4
    s, z0 = sm.two_port_at(case("device.s2p"))
    assert z0 == 50.0
    assert s[0, 0] == pytest.approx(cmath.rect(0.9, math.radians(30.0)), abs=1e-12)
    assert sm.max_source_gain_db(s[0, 0]) == pytest.approx(7.212, abs=1e-3)
    assert sm.source_gain_db(s[0, 0], s[0, 0].conjugate()) == pytest.approx(7.212, abs=1e-3)


def test_source_gain_peaks_at_the_conjugate():
    s11 = cmath.rect(0.9, math.radians(30.0))
    peak = sm.source_gain_db(s11, s11.conjugate())
    assert sm.source_gain_db(s11, s11) < peak - 3.0
    assert sm.source_gain_db(s11, 0) == pytest.approx(0.0, abs=1e-12)


# CIRCLES

@pytest.mark.parametrize("gain_db", [7.2, 6.0, 4.0, 1.0, 0.0, -3.0])
def test_source_gain_circle_points(gain_db):
    s11 = cmath.rect(0.9, math.radians(30.0))
    center, radius = sm.source_gain_circle(s11, gain_db)
    for point in sm.circle_points(center, radius, 36):
        if abs(point) < 1:
            assert sm.source_gain_db(s11, point) == pytest.approx(gain_db, abs=1e-9)


@pytest.mark.parametrize("below_mag_db", [0.1, 0.5, 1.0, 3.0, 6.0])
def test_available_gain_circle_points(below_mag_db):
    s, _ = sm.two_port_at(case("bilateral.s2p"))
    mag_db, _ = sm.max_available_gain(s)
    gain_db = mag_db - below_mag_db
    center, radius = sm.available_gain_circle(s, gain_db)
    checked = 0
    for point in sm.circle_points(center, radius, 36):
        if abs(point) < 1:
            assert sm.available_gain_db(s, point) == pytest.approx(gain_db, abs=1e-9)
            checked += 1
    assert checked >= 18


@pytest.mark.parametrize("above_fmin_db", [0.1, 0.5, 1.0, 3.0])
def test_noise_circle_points(above_fmin_db):
    nf_db = NOISE.fmin_db + above_fmin_db
    center, radius = sm.noise_circle(NOISE, nf_db)
    for point in sm.circle_points(center, radius, 36):
        assert abs(point) < 1
        assert sm.noise_figure_db(NOISE, point) == pytest.approx(nf_db, abs=1e-9)


def test_unilateral_available_gain_circle_is_a_source_gain_circle():
    s, _ = sm.two_port_at(case("device.s2p"))
    fixed_db = 20 * math.log10(abs(s[1, 0])) - 10 * math.log10(1 - abs(s[1, 1]) ** 2)
    for gain_db in (6.0, 3.0, 0.0):
        available = sm.available_gain_circle(s, gain_db + fixed_db)
        source = sm.source_gain_circle(s[0, 0], gain_db)
        assert available[0] == pytest.approx(source[0], abs=1e-12)
        assert available[1] == pytest.approx(source[1], abs=1e-12)


def test_source_stability_circle_points():
    s, _ = sm.two_port_at(case("bilateral.s2p"))
    center, radius = sm.source_stability_circle(s)
    for point in sm.circle_points(center, radius, 36):
        assert abs(sm.output_reflection(s, point)) == pytest.approx(1.0, abs=1e-9)


# EVALUATION AGAINST INDEPENDENT FORMS

@pytest.mark.parametrize("gamma_s", SOURCES)
def test_available_gain_against_thevenin(gamma_s):
    s, _ = sm.two_port_at(case("bilateral.s2p"))
    assert sm.available_gain_db(s, gamma_s) == pytest.approx(thevenin_available_gain_db(s, gamma_s), abs=1e-9)


@pytest.mark.parametrize("gamma_s", SOURCES)
def test_noise_figure_against_admittance_form(gamma_s):
    assert sm.noise_figure_db(NOISE, gamma_s) == pytest.approx(admittance_noise_figure_db(NOISE, gamma_s), abs=1e-9)


def test_inputs_see_a_factor_of_two_and_a_conjugate():
    s, _ = sm.two_port_at(case("bilateral.s2p"))
    for gamma_s in SOURCES:
        right = admittance_noise_figure_db(NOISE, gamma_s)
        assert abs(admittance_noise_figure_db(NOISE, gamma_s, rn_scale=2.0) - right) > 0.05
        assert abs(admittance_noise_figure_db(NOISE, gamma_s, conjugate=True) - right) > 0.05
        right = thevenin_available_gain_db(s, gamma_s)
        assert abs(thevenin_available_gain_db(s, gamma_s.conjugate()) - right) > 0.05
        assert abs(thevenin_available_gain_db(s[::-1, ::-1], gamma_s) - right) > 0.05


def test_maximum_available_gain_at_its_source():
    s, _ = sm.two_port_at(case("bilateral.s2p"))
    mag_db, gamma_ms = sm.max_available_gain(s)
    assert sm.available_gain_db(s, gamma_ms) == pytest.approx(mag_db, abs=1e-9)
    radius, angle = np.meshgrid(np.linspace(0, 0.95, 96), np.linspace(0, 2 * np.pi, 181))
    grid = (radius * np.exp(1j * angle)).ravel()
    best = max(sm.available_gain_db(s, point) for point in grid)
    assert best <= mag_db + 1e-9
    assert best == pytest.approx(mag_db, abs=0.02)
    assert abs(sm.available_gain_db(s, gamma_ms.conjugate()) - mag_db) > 0.5


def test_fmin_at_gamma_opt_and_center_on_its_ray():
    assert sm.noise_figure_db(NOISE, NOISE.gamma_opt) == pytest.approx(NOISE.fmin_db, abs=1e-12)
    center, _ = sm.noise_circle(NOISE, NOISE.fmin_db + 1.0)
    assert cmath.phase(center) == pytest.approx(cmath.phase(NOISE.gamma_opt), abs=1e-12)


# NOISE FIT

def test_fit_recovers_known_parameters():
    impedances = np.array([50, 25, 100, 50 + 50j, 50 - 50j, 25 + 25j, 25 - 25j, 100 - 50j])
    factors = [10 ** (sm.noise_figure_db(NOISE, sm.to_reflection(z)) / 10) for z in impedances]
    fitted, residual = sm.fit_noise_parameters(impedances, factors)
    assert fitted.fmin_db == pytest.approx(NOISE.fmin_db, abs=1e-9)
    assert fitted.rn == pytest.approx(NOISE.rn, rel=1e-9)
    assert fitted.gamma_opt == pytest.approx(NOISE.gamma_opt, abs=1e-9)
    assert residual < 1e-9


def test_fit_needs_four_sources():
    impedances = [50, 25, 100]
    factors = [10 ** (sm.noise_figure_db(NOISE, sm.to_reflection(z)) / 10) for z in impedances]
    with pytest.raises(ValueError):
        sm.fit_noise_parameters(impedances, factors)


def test_fit_refuses_a_factor_below_one():
    with pytest.raises(ValueError):
        sm.fit_noise_parameters([50, 25, 100, 50 + 50j], [2.0, 0.9, 2.5, 3.0])


def test_printed_sources_are_read():
    impedance, factor = sm.read_sources(case("noise_good.txt"))
    assert impedance == pytest.approx([50, 25 + 25j], abs=1e-3)
    assert factor == pytest.approx([2.0, 9.0], rel=1e-5)


@pytest.mark.parametrize("name", ["noise_garbled.txt", "noise_short.txt"])
def test_bad_print_fails(name):
    with pytest.raises(ValueError):
        sm.read_sources(case(name))


# MISSING AND NON-PASSIVE SETS

def test_missing_file_fails():
    with pytest.raises(FileNotFoundError):
        sm.two_port_at(CASES / "absent.s2p")


def test_empty_file_fails():
    with pytest.raises(ValueError):
        sm.two_port_at(case("empty.s2p"))


def test_empty_network_fails():
    with pytest.raises(ValueError):
        sm.two_port_at(skrf.Network())


def test_missing_frequency_fails():
    with pytest.raises(ValueError, match="73.5 GHz"):
        sm.two_port_at(case("no_73p5.s2p"))


@pytest.mark.parametrize("name", ["s11_unity.s2p", "s22_above_one.s2p"])
def test_non_passive_set_fails(name):
    with pytest.raises(ValueError, match="passive"):
        sm.two_port_at(case(name))


def test_non_passive_at_another_frequency_still_fails():
    network = skrf.Network(str(case("s22_above_one.s2p")))
    assert abs(network.s[1, 1, 1]) < 1
    with pytest.raises(ValueError, match="passive"):
        sm.two_port_at(network, 73.5e9)


# LIMITS OF THE CIRCLES

def test_levels_out_of_reach_fail():
    s, _ = sm.two_port_at(case("bilateral.s2p"))
    mag_db, _ = sm.max_available_gain(s)
    with pytest.raises(ValueError):
        sm.available_gain_circle(s, mag_db + 0.5)
    with pytest.raises(ValueError):
        sm.source_gain_circle(s[0, 0], sm.max_source_gain_db(s[0, 0]) + 0.1)
    with pytest.raises(ValueError):
        sm.noise_circle(NOISE, NOISE.fmin_db - 0.1)


@pytest.mark.parametrize("fields", [(2.5, 20.0, 1.0 + 0j), (2.5, 0.0, 0.5j), (-0.1, 20.0, 0.5j),
                                    (float("nan"), 20.0, 0.5j)])
def test_bad_noise_parameters_fail(fields):
    with pytest.raises(ValueError):
        sm.NoiseParameters(*fields)


def test_case_files_match_their_generator():
    for name, text in generate.cases().items():
        assert case(name).read_text() == text, f"{name} differs from generate.py"
