import argparse
import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import skrf

from hiltor import ngspice, sparams
from hiltor.noise import noise_factor

Z0 = 50.0
F0 = 73.5e9
ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "benches" / "circles"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


# S-PARAMETER SETS

def two_port_at(data, frequency=F0):
    """The 2 x 2 S-matrix of a two-port at one frequency, and its reference impedance.

    data is a Touchstone path or an skrf.Network. Every frequency of the set must be passive
    at its ports (|S11| and |S22| below 1), because the circles assume a source that can
    match the port.
    """
    if isinstance(data, skrf.Network):
        network, name = data, data.name or "network"
    else:
        path = Path(data)
        if not path.is_file():
            raise FileNotFoundError(f"{path}: no S-parameter file")
        try:
            network = skrf.Network(str(path))
        except Exception as error:
            raise ValueError(f"{path}: unreadable Touchstone file ({error})") from error
        name = str(path)

    s = getattr(network, "s", None)
    if s is None or np.size(s) == 0 or len(network.frequency.f) == 0:
        raise ValueError(f"{name}: no S-parameters")
    s = np.asarray(s)
    if network.nports != 2:
        raise ValueError(f"{name}: {network.nports} ports, expected 2")
    if not np.all(np.isfinite(s)):
        raise ValueError(f"{name}: non-finite S-parameters")

    z0 = np.asarray(network.z0)
    if not np.allclose(z0, z0.flat[0]) or abs(np.imag(z0.flat[0])) > 0 or np.real(z0.flat[0]) <= 0:
        raise ValueError(f"{name}: both ports need one real reference impedance")

    # A magnitude written as exactly 1 can come back a rounding step below it, so the bound has
    # a margin of 1e-9.
    for port in (0, 1):
        worst = float(np.max(np.abs(s[:, port, port])))
        if worst >= 1.0 - 1e-9:
            raise ValueError(f"{name}: |S{port + 1}{port + 1}| reaches {worst:.4g}, not a passive port")

    f = network.frequency.f
    index = int(np.argmin(np.abs(f - frequency)))
    if abs(f[index] - frequency) > 1e-6 * frequency:
        raise ValueError(f"{name}: no point at {frequency / 1e9:g} GHz")
    return s[index].copy(), float(np.real(z0.flat[0]))


def _reflection(value):
    gamma = complex(value)
    if not abs(gamma) < 1.0:
        raise ValueError(f"reflection coefficient {gamma:.4g} is not inside the unit circle")
    return gamma


def to_reflection(impedance, z0=Z0):
    return (impedance - z0) / (impedance + z0)


def to_impedance(gamma, z0=Z0):
    return z0 * (1 + gamma) / (1 - gamma)


def db(ratio):
    return 10 * math.log10(ratio)


def circle_points(center, radius, count=72):
    angle = np.linspace(0.0, 2 * np.pi, count, endpoint=False)
    return center + radius * np.exp(1j * angle)


# UNILATERAL SOURCE GAIN

def max_source_gain_db(s11):
    """G_S,max = 1 / (1 - |S11|^2), with the source at S11*."""
    s11 = _reflection(s11)
    return db(1 / (1 - abs(s11) ** 2))


def source_gain_db(s11, gamma_s):
    """G_S = (1 - |Gs|^2) / |1 - S11 Gs|^2 of a unilateral two-port (S12 = 0)."""
    s11, gamma_s = _reflection(s11), _reflection(gamma_s)
    return db((1 - abs(gamma_s) ** 2) / abs(1 - s11 * gamma_s) ** 2)


def source_gain_circle(s11, gain_db):
    """Circle of constant G_S on the source plane, unilateral.

    With g = G_S / G_S,max: C = g S11* / (1 - |S11|^2 (1 - g)),
    R = sqrt(1 - g) (1 - |S11|^2) / (1 - |S11|^2 (1 - g)).
    """
    s11 = _reflection(s11)
    g = 10 ** (gain_db / 10) * (1 - abs(s11) ** 2)
    if not 0 < g <= 1 + 1e-12:
        raise ValueError(f"{gain_db:g} dB is above G_S,max of {max_source_gain_db(s11):.3f} dB")
    g = min(g, 1.0)
    denominator = 1 - abs(s11) ** 2 * (1 - g)
    return g * s11.conjugate() / denominator, math.sqrt(1 - g) * (1 - abs(s11) ** 2) / denominator


# AVAILABLE GAIN OF A BILATERAL TWO-PORT

def stability(s):
    """Rollett K and the determinant of S."""
    delta = s[0, 0] * s[1, 1] - s[0, 1] * s[1, 0]
    loop = abs(s[0, 1] * s[1, 0])
    if loop == 0:
        return math.inf, complex(delta)
    return float(_k_loop(s, delta) / loop), complex(delta)


def _k_loop(s, delta):
    """K |S12 S21|, finite for a unilateral two-port too."""
    return (1 - abs(s[0, 0]) ** 2 - abs(s[1, 1]) ** 2 + abs(delta) ** 2) / 2


def output_reflection(s, gamma_s):
    """Gout = S22 + S12 S21 Gs / (1 - S11 Gs)."""
    return s[1, 1] + s[0, 1] * s[1, 0] * gamma_s / (1 - s[0, 0] * gamma_s)


def available_gain_db(s, gamma_s):
    """G_A = |S21|^2 (1 - |Gs|^2) / (|1 - S11 Gs|^2 (1 - |Gout|^2))."""
    gamma_s = _reflection(gamma_s)
    gamma_out = output_reflection(s, gamma_s)
    if abs(gamma_out) >= 1:
        raise ValueError(f"source {gamma_s:.4g} makes the output active (|Gout| = {abs(gamma_out):.4g})")
    gain = abs(s[1, 0]) ** 2 * (1 - abs(gamma_s) ** 2) / (abs(1 - s[0, 0] * gamma_s) ** 2 * (1 - abs(gamma_out) ** 2))
    return db(gain)


def max_available_gain(s):
    """MAG = |S21 / S12| (K - sqrt(K^2 - 1)) and its source Gms, for K > 1 and |det S| < 1.

    Gms = (B1 - sqrt(B1^2 - 4 |C1|^2)) / (2 C1), B1 = 1 + |S11|^2 - |S22|^2 - |det S|^2,
    C1 = S11 - det S S22*. Below K = 1 the maximum stable gain |S21 / S12| is returned with
    no source.
    """
    k, delta = stability(s)
    if s[0, 1] == 0:
        unilateral = abs(s[1, 0]) ** 2 / ((1 - abs(s[0, 0]) ** 2) * (1 - abs(s[1, 1]) ** 2))
        return db(unilateral), complex(s[0, 0]).conjugate()
    if k <= 1 or abs(delta) >= 1:
        return db(abs(s[1, 0] / s[0, 1])), None
    b1 = 1 + abs(s[0, 0]) ** 2 - abs(s[1, 1]) ** 2 - abs(delta) ** 2
    c1 = s[0, 0] - delta * s[1, 1].conjugate()
    gamma_ms = (b1 - math.sqrt(b1 ** 2 - 4 * abs(c1) ** 2)) / (2 * c1)
    return db(abs(s[1, 0] / s[0, 1]) * (k - math.sqrt(k * k - 1))), complex(gamma_ms)


def available_gain_circle(s, gain_db):
    """Circle of constant G_A on the source plane.

    With g = G_A / |S21|^2 and C1 = S11 - det S S22*:
    C = g C1* / (1 + g (|S11|^2 - |det S|^2)),
    R = sqrt(1 - 2 K |S12 S21| g + |S12 S21|^2 g^2) / |1 + g (|S11|^2 - |det S|^2)|.
    """
    _, delta = stability(s)
    g = 10 ** (gain_db / 10) / abs(s[1, 0]) ** 2
    loop = abs(s[0, 1] * s[1, 0])
    root = 1 - 2 * _k_loop(s, delta) * g + loop ** 2 * g ** 2
    if root < 0:
        raise ValueError(f"no source gives an available gain of {gain_db:g} dB")
    c1 = s[0, 0] - delta * s[1, 1].conjugate()
    denominator = 1 + g * (abs(s[0, 0]) ** 2 - abs(delta) ** 2)
    return complex(g * c1.conjugate() / denominator), math.sqrt(root) / abs(denominator)


def source_stability_circle(s):
    """Sources that make |Gout| = 1: C = C1* / (|S11|^2 - |det S|^2), R = |S12 S21| / ||S11|^2 - |det S|^2|."""
    _, delta = stability(s)
    c1 = s[0, 0] - delta * s[1, 1].conjugate()
    denominator = abs(s[0, 0]) ** 2 - abs(delta) ** 2
    return complex(c1.conjugate() / denominator), abs(s[0, 1] * s[1, 0]) / abs(denominator)


# NOISE

@dataclass(frozen=True)
class NoiseParameters:
    fmin_db: float
    rn: float  # ohm
    gamma_opt: complex
    z0: float = Z0

    def __post_init__(self):
        values = (self.fmin_db, self.rn, self.gamma_opt.real, self.gamma_opt.imag, self.z0)
        if not all(math.isfinite(value) for value in values):
            raise ValueError(f"non-finite noise parameters {self}")
        if self.fmin_db < 0 or self.rn <= 0 or self.z0 <= 0:
            raise ValueError(f"unphysical noise parameters {self}")
        _reflection(self.gamma_opt)

    @property
    def fmin(self):
        return 10 ** (self.fmin_db / 10)

    @property
    def z_opt(self):
        return to_impedance(self.gamma_opt, self.z0)


def noise_figure_db(noise, gamma_s):
    """F = Fmin + 4 (Rn / Z0) |Gs - Gopt|^2 / ((1 - |Gs|^2) |1 + Gopt|^2)."""
    gamma_s = _reflection(gamma_s)
    excess = 4 * noise.rn / noise.z0 * abs(gamma_s - noise.gamma_opt) ** 2
    return db(noise.fmin + excess / ((1 - abs(gamma_s) ** 2) * abs(1 + noise.gamma_opt) ** 2))


def noise_circle(noise, nf_db):
    """Circle of constant F with N = (F - Fmin) / (4 Rn / Z0) |1 + Gopt|^2:
    C = Gopt / (N + 1), R = sqrt(N (N + 1 - |Gopt|^2)) / (N + 1).
    """
    f = 10 ** (nf_db / 10)
    if f < noise.fmin:
        raise ValueError(f"{nf_db:g} dB is below Fmin of {noise.fmin_db:.3f} dB")
    n = (f - noise.fmin) / (4 * noise.rn / noise.z0) * abs(1 + noise.gamma_opt) ** 2
    return noise.gamma_opt / (n + 1), math.sqrt(n * (n + 1 - abs(noise.gamma_opt) ** 2)) / (n + 1)


def fit_noise_parameters(impedances, factors, z0=Z0):
    """Least-squares fit of F = Fmin + Rn / Gs |Ys - Yopt|^2 to noise factors at known sources.

    The form is linear in A = Fmin - 2 Rn Gopt, Rn, C = Rn |Yopt|^2 and D = -2 Rn Bopt once it
    is written as F = A + Rn (Gs + Bs^2 / Gs) + C / Gs + D Bs / Gs. Returns the parameters and
    the rms residual in F.
    """
    z = np.asarray(impedances, dtype=complex)
    f = np.asarray(factors, dtype=float)
    if z.shape != f.shape or z.size < 4:
        raise ValueError(f"{z.size} sources for {f.size} noise factors, at least 4 of each needed")
    if not (np.all(np.isfinite(z)) and np.all(np.isfinite(f))):
        raise ValueError("non-finite source impedance or noise factor")
    if np.any(z.real <= 0) or np.any(f < 1):
        raise ValueError("every source needs a positive resistance and every noise factor is at least 1")

    y = 1 / z
    g, b = y.real, y.imag
    matrix = np.column_stack([np.ones_like(g), g + b ** 2 / g, 1 / g, b / g])
    if np.linalg.matrix_rank(matrix) < 4:
        raise ValueError("the sources do not fix four noise parameters")
    (a, rn, c, d), *_ = np.linalg.lstsq(matrix, f, rcond=None)
    if rn <= 0:
        raise ValueError(f"fitted Rn of {rn:.4g} ohm is not positive")
    b_opt = -d / (2 * rn)
    g_opt_squared = c / rn - b_opt ** 2
    if g_opt_squared <= 0:
        raise ValueError("fitted optimum source has no positive conductance")
    y_opt = complex(math.sqrt(g_opt_squared), b_opt)
    fmin = a + 2 * rn * y_opt.real
    if fmin < 1:
        raise ValueError(f"fitted Fmin of {fmin:.4g} is below 1")

    residual = f - (fmin + rn / g * np.abs(y - y_opt) ** 2)
    noise = NoiseParameters(db(fmin), float(rn), complex((1 / z0 - y_opt) / (1 / z0 + y_opt)), z0)
    return noise, float(np.sqrt(np.mean(residual ** 2)))


# DECKS

def corner_header(run):
    """The corner lines of a signoff run.sp, up to its include of cells.spice."""
    header = []
    for line in (run / "run.sp").read_text().splitlines():
        if re.fullmatch(r"\.include\s+cells\.spice\s*", line, re.IGNORECASE):
            return header
        header.append(line)
    raise ValueError(f"{run / 'run.sp'}: no '.include cells.spice' line")


def run_label(run):
    """Corner and netlist mark ("extracted" or "schematic") of a signoff run folder."""
    match = re.match(r"\*\s*run at\s+([A-Za-z0-9_]+),", (run / "run.sp").read_text())
    if not match:
        raise ValueError(f"{run / 'run.sp'}: no corner on its first line")
    cells = (run / "cells.spice").read_text().splitlines()[:3]
    mark = "extracted" if any("hiltor_core, extracted" in line for line in cells) else "schematic"
    return match.group(1), mark


def compose_deck(deck, run, work):
    """A bench of benches/circles on the netlist and corner of a signoff run."""
    lines = deck.read_text().splitlines()
    body = ["* " + lines[0]]
    for line in lines[1:]:
        match = re.fullmatch(r"\.include\s+(\S+)\s*", line, re.IGNORECASE)
        if match and not Path(match.group(1)).is_absolute():
            line = f".include {(deck.parent / match.group(1)).resolve()}"
        body.append(line)
    text = corner_header(run) + [f".include {(run / 'cells.spice').resolve()}"] + body
    path = work / deck.name
    path.write_text("\n".join(text) + "\n")
    return path


def read_sources(path, omega=2 * np.pi * F0):
    """Source impedances and noise factors from `print @rsrc[resistance] ... inoise_spectrum > FILE`."""
    names = ["@rsrc[resistance]", "@lsrc[inductance]", "@csrc[capacitance]", "inoise_spectrum"]
    values = []
    for line in Path(path).read_text().splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(rf"\s*(\S+)\s*=\s*({NUMBER})\s*", line)
        if not match or match.group(1).lower() != names[len(values) % 4]:
            raise ValueError(f"{path}: unexpected line {line!r}")
        values.append(float(match.group(2)))
    if not values or len(values) % 4:
        raise ValueError(f"{path}: {len(values)} values, not whole sources")
    r, l, c, density = np.array(values).reshape(-1, 4).T
    if not np.all(np.isfinite(values)) or np.any(r <= 0) or np.any(c <= 0):
        raise ValueError(f"{path}: unusable source or noise value")
    impedance = r + 1j * omega * l + 1 / (1j * omega * c)
    return impedance, np.array([noise_factor(value, resistance) for value, resistance in zip(density, r)])


def measure(run, work):
    """Stage one's S-parameters, noise parameters and front-end source from a signoff run folder."""
    work.mkdir(parents=True, exist_ok=True)
    for name in ("stage1_sp.sp", "stage1_noise.sp"):
        deck = compose_deck(DECKS / name, run, work)
        ngspice.run(work, deck.name, deck.stem + ".log")

    three_port = sparams.read_wrdata(work / "sp.txt", 3)
    stage = sparams.two_port(three_port, (1, 2))
    stage.name = "stage1"
    stage.write_touchstone(str(work / "stage1"))
    s, z0 = two_port_at(work / "stage1.s2p")
    index = int(np.argmin(np.abs(three_port.frequency.f - F0)))
    if abs(three_port.frequency.f[index] - F0) > 1e-6 * F0:
        raise ValueError(f"{work / 'sp.txt'}: no point at {F0 / 1e9:g} GHz")
    gamma_source = complex(three_port.s[index, 2, 2])

    impedance, factor = read_sources(work / "noise.txt")
    if len(set(np.round(impedance, 6))) != len(impedance):
        raise ValueError(f"{work / 'noise.txt'}: repeated sources, an alter failed")
    noise, residual = fit_noise_parameters(impedance, factor, z0)
    chosen_impedance, chosen_factor = read_sources(work / "chosen.txt")
    return {
        "s": s, "z0": z0, "noise": noise, "residual": residual, "sources": impedance,
        "gamma_source": gamma_source, "gamma_checked": to_reflection(chosen_impedance[0], z0),
        "nf_checked_db": db(chosen_factor[0]),
    }


# FIGURE

def levels(top, steps):
    return [top - step for step in steps]


def draw(result, title, out):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    s, noise, gamma_source = result["s"], result["noise"], result["gamma_source"]
    mag_db, gamma_ms = max_available_gain(s)
    gain_levels = levels(math.floor(mag_db * 2) / 2, (0.0, 1.0, 2.0, 4.0))
    nf_levels = levels(math.ceil(noise.fmin_db * 4) / 4, (0.0, -0.5, -1.0, -2.0))

    figure, axis = plt.subplots(figsize=(6, 4), dpi=100)
    skrf.plotting.smith(ax=axis, draw_labels=False, chart_type="z")
    for artist in axis.lines + axis.patches:
        artist.set_alpha(0.25)

    # Gain labels sit at the top of their circles and noise labels at the right, to keep apart.
    for lines, color, values, circle, unit, direction in (
        ("-", "tab:blue", gain_levels, lambda level: available_gain_circle(s, level), "G_A", 1j),
        ("--", "tab:red", nf_levels, lambda level: noise_circle(noise, level), "NF", 1),
    ):
        for level in values:
            center, radius = circle(level)
            points = circle_points(center, radius, 360)
            points = np.append(points, points[0])
            inside = np.abs(points) <= 1.0
            axis.plot(np.where(inside, points.real, np.nan), np.where(inside, points.imag, np.nan),
                      lines, color=color, lw=1.0)
            reach = np.where(inside, (points * direction.conjugate()).real, -np.inf)
            label = points[np.argmax(reach)]
            axis.annotate(f"{level:g}", (label.real, label.imag), color=color, fontsize=6,
                          xytext=(1, 1), textcoords="offset points")
        axis.plot([], [], lines, color=color, label=f"{unit} circles (dB)")

    axis.plot(noise.gamma_opt.real, noise.gamma_opt.imag, "x", color="tab:red", label="Gamma_opt")
    if gamma_ms is not None:
        axis.plot(gamma_ms.real, gamma_ms.imag, "+", color="tab:blue", ms=9, label="Gamma_MS")
    axis.plot(gamma_source.real, gamma_source.imag, "o", color="black", ms=5,
              label="front-end source")
    axis.legend(loc="upper left", bbox_to_anchor=(1.02, 1.0), fontsize=7, frameon=False)

    z_source = to_impedance(gamma_source, result["z0"])
    text = (f"73.5 GHz, Z0 = {result['z0']:g} ohm\n"
            f"Fmin {noise.fmin_db:.2f} dB, Rn {noise.rn:.1f} ohm\n"
            f"Gamma_opt {abs(noise.gamma_opt):.3f} at {math.degrees(np.angle(noise.gamma_opt)):.1f} deg\n"
            f"MAG {mag_db:.2f} dB\n"
            f"source {z_source.real:.1f} {'+' if z_source.imag >= 0 else '-'} j{abs(z_source.imag):.1f} ohm\n"
            f"  G_A {available_gain_db(s, gamma_source):.2f} dB\n"
            f"  NF {noise_figure_db(noise, gamma_source):.2f} dB")
    axis.text(1.08, 0.02, text, transform=axis.transAxes, fontsize=7, va="bottom")
    axis.set_title(title, fontsize=8)
    figure.subplots_adjust(left=0.02, right=0.68, top=0.88, bottom=0.04)
    figure.savefig(out)
    plt.close(figure)


def summary(result, corner, mark):
    s, noise, gamma_source = result["s"], result["noise"], result["gamma_source"]
    k, delta = stability(s)
    mag_db, gamma_ms = max_available_gain(s)
    rows = [f"stage one at {F0 / 1e9:g} GHz, {mark}, {corner}, z0 = {result['z0']:g} ohm"]
    for name, value in (("S11", s[0, 0]), ("S21", s[1, 0]), ("S12", s[0, 1]), ("S22", s[1, 1])):
        rows.append(f"{name} = {abs(value):.4f} at {math.degrees(np.angle(value)):.1f} deg ({20 * math.log10(abs(value)):.2f} dB)")
    rows.append(f"K = {k:.3f}, |det S| = {abs(delta):.4f}")
    rows.append(f"G_S,max (unilateral, from S11) = {max_source_gain_db(s[0, 0]):.3f} dB")
    rows.append(f"MAG = {mag_db:.3f} dB" + (f" at Gamma_MS = {abs(gamma_ms):.4f} at {math.degrees(np.angle(gamma_ms)):.1f} deg"
                                             if gamma_ms is not None else " (MSG, K below 1)"))
    rows.append(f"Fmin = {noise.fmin_db:.3f} dB, Rn = {noise.rn:.2f} ohm, Gamma_opt = {abs(noise.gamma_opt):.4f} "
                f"at {math.degrees(np.angle(noise.gamma_opt)):.1f} deg, Z_opt = {noise.z_opt.real:.2f} "
                f"{'+' if noise.z_opt.imag >= 0 else '-'} j{abs(noise.z_opt.imag):.2f} ohm")
    rows.append(f"fit of {len(result['sources'])} sources, rms residual in F {result['residual']:.2e}")
    z_source = to_impedance(gamma_source, result["z0"])
    rows.append(f"front-end source = {abs(gamma_source):.4f} at {math.degrees(np.angle(gamma_source)):.1f} deg "
                f"({z_source.real:.2f} {'+' if z_source.imag >= 0 else '-'} j{abs(z_source.imag):.2f} ohm)")
    rows.append(f"  G_A = {available_gain_db(s, gamma_source):.3f} dB, NF = {noise_figure_db(noise, gamma_source):.3f} dB (fit), "
                f"{result['nf_checked_db']:.3f} dB (.noise at the same source)")
    return "\n".join(rows)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Constant-gain and noise circles of stage one from a signoff run")
    parser.add_argument("--run", required=True, type=Path, help="signoff corner folder with run.sp and cells.spice")
    parser.add_argument("--out", required=True, type=Path, help="PNG to draw")
    parser.add_argument("--work", type=Path, help="folder for the decks and their results (RUN/source_match)")
    args = parser.parse_args(argv)

    run = args.run
    for name in ("run.sp", "cells.spice"):
        if not (run / name).is_file():
            raise FileNotFoundError(f"{run / name}: missing")
    corner, mark = run_label(run)
    result = measure(run, args.work or run / "source_match")

    # The source seen by stage one is read twice, as S_3_3 and by a test current, and the
    # held-out .noise run at that source checks the fit.
    if abs(result["gamma_checked"] - result["gamma_source"]) > 5e-3:
        raise ValueError(f"source reflection {result['gamma_source']:.4f} by sp, {result['gamma_checked']:.4f} by ac")
    nf_fit = noise_figure_db(result["noise"], result["gamma_source"])
    if abs(nf_fit - result["nf_checked_db"]) > 0.05:
        raise ValueError(f"fitted NF {nf_fit:.3f} dB, simulated {result['nf_checked_db']:.3f} dB at the same source")

    text = summary(result, corner, mark)
    (args.work or run / "source_match").joinpath("summary.txt").write_text(text + "\n")
    print(text)
    title = f"Stage one source plane, {mark}, {corner}\nrun {run}"
    args.out.parent.mkdir(parents=True, exist_ok=True)
    draw(result, title, args.out)


if __name__ == "__main__":
    main()
