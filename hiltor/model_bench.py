import json
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from hiltor import envelope, model, ngspice, noise
from hiltor.post import read_columns, read_columns_complex, read_scalars

ROOT = Path(__file__).resolve().parents[1]
CELLS = ROOT / "cells"
DECKS = ROOT / "benches" / "model"
HARNESS = ROOT / "benches" / "harness.inc"
F0 = 73.5e9
MODES = {"full": 1, "low": 0}
NGSPICE_RUNS = 2

# Cuts of the front end for the block decks: instance, its node, the node it gets instead
CUTS = (("XLg", "rxn_pad", "rxn_match"), ("Xcore", "lna_in", "lna_core"))

NODES = ["ant", "rxn", "rxn_match", "lna_in", "lna_core", "q1c", "rfout"]
SOURCE_R = 50.0
HOLD_R = 1e9

# Devices whose noise counts to stage two: the cascode and its output network
STAGE_TWO = re.compile(
    r"xcore\.xstage2_|xcore\.xcout|xcore\.xrfeedo|xcore\.xcfeedo|xfe\.xlout\.|xfe\.xsisin\.|xfe\.xsq2e\.|xfe\.xsq3c\."
    r"|xfe\.xsocin\.|xfe\.xsrfout\.|xfe\.xlso\."
)

# Tone levels at the stage input, dBm; the first is the small-signal reference
TONE_LEVELS_DBM = (-45.0, -33.0, -29.0, -25.0, -21.0, -17.0)
TONE_FIRST_CYCLES = 136
TONE_STEP_CYCLES = 68


class BenchError(RuntimeError):
    pass


# DECKS
def front_end(text, cuts=()):
    """cells/hiltor_fe.spice for the extracted core: no core include, cells by absolute path.

    Each cut gives one node of one instance a name of its own, so the two sides are reached apart.
    """
    lines = []
    done = set()
    for line in text.splitlines():
        words = line.split()
        if words[:1] == [".include"]:
            name = words[1].strip("'\"")
            if name == "hiltor_core.spice":
                continue
            path = CELLS / name
            if not path.is_file():
                raise BenchError(f"cells/hiltor_fe.spice includes {name}, which is not in cells/")
            line = f".include {path}"
        for instance, node, new in cuts:
            if words and words[0].lower() == instance.lower():
                if words.count(node) != 1:
                    raise BenchError(f"{instance} does not hold node {node} exactly once")
                words[words.index(node)] = new
                line = " ".join(words)
                done.add(instance)
        lines.append(line)
    missing = [instance for instance, _, _ in cuts if instance not in done]
    if missing:
        raise BenchError(f"cells/hiltor_fe.spice has no instance {', '.join(missing)}")
    return "\n".join(lines) + "\n"


def fill(template, values):
    text = (DECKS / template).read_text()
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    left = re.findall(r"@[A-Z_]+@", text)
    if left:
        raise BenchError(f"{template}: {', '.join(sorted(set(left)))} not filled")
    return text


def source_elements(impedance):
    """A resistor in series with a coil or a capacitor that has this impedance at 73.5 GHz."""
    omega = 2 * math.pi * F0
    if impedance.real <= 0:
        raise BenchError(f"source impedance {impedance:.4g} ohm has no resistance")
    if impedance.imag >= 0:
        return {"SOURCE_R": impedance.real, "SOURCE_L": max(impedance.imag / omega, 1e-16), "SOURCE_C": 1}
    return {"SOURCE_R": impedance.real, "SOURCE_L": 1e-16, "SOURCE_C": -1 / (omega * impedance.imag)}


def tone_levels(resistance, levels_dbm=TONE_LEVELS_DBM):
    """Delayed sines whose sum steps through the levels of available power from the source."""
    period = 1 / F0
    lines = []
    previous = 0.0
    start = 0.0
    node = "esrc"
    for index, level in enumerate(levels_dbm):
        amplitude = math.sqrt(8 * resistance * 1e-3 * 10 ** (level / 10))
        step = amplitude - previous
        following = "0" if index == len(levels_dbm) - 1 else f"tone{index + 1}"
        lines.append(f"Vlevel{index + 1} {node} {following} dc 0 sin(0 {step:.6e} {F0:.6e} {start:.6e})")
        previous = amplitude
        node = following
        start += (TONE_FIRST_CYCLES if index == 0 else TONE_STEP_CYCLES) * period
    return "\n".join(lines), start


def tone_windows(count):
    """Start and end of the last half of each level, in seconds."""
    period = 1 / F0
    windows = []
    start = 0.0
    for index in range(count):
        cycles = TONE_FIRST_CYCLES if index == 0 else TONE_STEP_CYCLES
        end = start + cycles * period
        windows.append((end - cycles / 2 * period, end))
        start = end
    return windows


# RUNS
class Run:
    def __init__(self, folder, header, netlist):
        self.folder = Path(folder).resolve()
        self.header = Path(header).resolve()
        self.netlist = Path(netlist).resolve()
        text = (CELLS / "hiltor_fe.spice").read_text()
        (self.folder / "fe.spice").write_text(front_end(text))
        (self.folder / "fe_cut.spice").write_text(front_end(text, CUTS))

    def deck(self, template, name, cut, mode, **values):
        values.update(
            HEADER=self.header,
            NETLIST=self.netlist,
            FRONT_END=self.folder / ("fe_cut.spice" if cut else "fe.spice"),
            HARNESS=HARNESS,
            MODE=MODES[mode],
        )
        folder = self.folder / name
        folder.mkdir(exist_ok=True)
        (folder / "run.sp").write_text(fill(template, values))
        return folder

    def simulate(self, folder):
        try:
            return ngspice.run(folder)
        except ngspice.SimulationError as error:
            raise BenchError(str(error)) from error


# BLOCK PARAMETERS
def z_matrix(folder, sources, nodes):
    z = np.empty((len(nodes), len(sources)), dtype=complex)
    for column, source in enumerate(sources):
        _, values = read_columns_complex(folder / f"ac_{source}.txt", NODES)
        for row, node in enumerate(nodes):
            z[row, column] = values[node][0]
    if not np.all(np.isfinite(z)):
        raise BenchError(f"{folder}: non-finite test voltages")
    return z


def low_frequency(path, names):
    table = np.loadtxt(path, ndmin=2)
    if table.shape != (3, 3 * len(names)) or not np.all(np.isfinite(table)):
        raise BenchError(f"{path}: expected three finite rows of {len(names)} complex vectors")
    rows = [0, -1]
    frequency = table[rows, 0]
    return frequency, {name: table[rows, 3 * k + 1] + 1j * table[rows, 3 * k + 2] for k, name in enumerate(names)}


def read_raw(path):
    """Names and first values of an ASCII rawfile of real vectors."""
    lines = Path(path).read_text().splitlines()
    count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
    start = lines.index("Variables:") + 1
    names = [lines[start + k].split()[1] for k in range(count)]
    words = " ".join(lines[lines.index("Values:") + 1:]).split()
    values = [float(word) for word in words[1:1 + count]]
    if len(values) != count:
        raise BenchError(f"{path}: {len(values)} values for {count} names")
    return dict(zip(names, values))


def device_noise(values):
    """Output noise power of each device, leaving out its components (their names extend its own)."""
    contributions = {name[len("onoise_"):]: value for name, value in values.items()
                     if name.startswith("onoise_") and name != "onoise_spectrum"}
    names = sorted(contributions)
    totals = {}
    for index, name in enumerate(names):
        parent = next((other for other in reversed(names[:index]) if name.startswith(other + "_")), None)
        if parent is None:
            totals[name] = contributions[name] ** 2
    total = values["onoise_spectrum"] ** 2
    if not math.isclose(sum(totals.values()), total, rel_tol=1e-6):
        raise BenchError("the devices' noise does not add up to the output noise")
    return totals, total


def block_parameters(folder):
    switch = np.linalg.inv(z_matrix(folder, ["iant", "irxn"], ["ant", "rxn"]))
    switch[0, 0] -= 1 / SOURCE_R
    match = np.linalg.inv(z_matrix(folder, ["imatch", "ilna"], ["rxn_match", "lna_in"]))
    stages = np.linalg.inv(z_matrix(folder, ["icore", "iq1c", "iout"], ["lna_core", "q1c", "rfout"]))
    stages -= np.diag([1 / HOLD_R, 0, 1 / SOURCE_R])
    # The shunt admittance at q1c (feed coil, stage two's input) is all given to stage one.
    stage_one = stages[:2, :2]
    stage_two = np.array([[0, stages[1, 2]], [stages[2, 1], stages[2, 2]]])
    _, switch_noise = read_columns(folder / "noise_switch.txt", ["inoise"], rows=1)
    operating = read_scalars(folder / "op.txt", ["iq1", "iq3", "rise1", "rise2"])
    return {
        "switch": switch,
        "match": match,
        "stage_one": stage_one,
        "stage_two": stage_two,
        "bypass": max(abs(stages[0, 2]), abs(stages[2, 0])) / abs(stages[2, 1]),
        "switch_factor": noise.noise_factor(switch_noise["inoise"][0], SOURCE_R),
        "operating": operating,
    }


def time_constants(folder, operating):
    names = ["t1", "t2", "iq1", "iq3"]
    frequency, heat1 = low_frequency(folder / "lf_heat1.txt", names)
    _, heat2 = low_frequency(folder / "lf_heat2.txt", names)
    _, bias1 = low_frequency(folder / "lf_ivb1.txt", ["vb1", "vb2"])
    _, bias2 = low_frequency(folder / "lf_ivb2.txt", ["vb1", "vb2"])
    figures = {}
    for stage, data, rise, current, node in (
        ("1", heat1, operating["rise1"], operating["iq1"], "t1"),
        ("2", heat2, operating["rise2"], operating["iq3"], "t2"),
    ):
        _, tau = model.single_pole(data[node][0], data[node][1], frequency[1])
        per_kelvin = (data[f"iq{1 if stage == '1' else 3}"][0] / data[node][0]).real
        error = model.thermal_error(rise, per_kelvin, current)
        figures[f"thermal_tau{stage}_ns"] = tau * 1e9
        figures[f"thermal_error{stage}"] = error
        figures[f"thermal_settle{stage}_ns"] = model.settle_time(tau, error) * 1e9
    for stage, data, node in (("1", bias1, "vb1"), ("2", bias2, "vb2")):
        _, tau = model.single_pole(data[node][0], data[node][1], frequency[1])
        figures[f"bias_tau{stage}_ns"] = tau * 1e9
        figures[f"bias_settle{stage}_ns"] = model.settle_time(tau, 1.0) * 1e9
    return figures


def stage_noise(folder, source_resistance):
    values = read_raw(folder / "noise.raw")
    totals, total = device_noise(values)
    second = sum(power for name, power in totals.items() if STAGE_TWO.search(name))
    factor = noise.noise_factor(values["inoise_spectrum"], source_resistance)
    return factor, second / total


def stage_compression(folder, resistance, levels_dbm=TONE_LEVELS_DBM):
    time, columns = read_columns(folder / "tone.txt", ["esrc", "input", "q1c", "rfout"])
    amplitudes = {name: [] for name in columns}
    for start, end in tone_windows(len(levels_dbm)):
        keep = (time >= start - 2 / F0) & (time <= end + 2 / F0)
        for name, values in columns.items():
            centres, amplitude = envelope.tone_cycles(time[keep], values[keep], F0, start=start)
            amplitudes[name].append(float(np.mean(amplitude[centres < end])))
    source = np.array(amplitudes["esrc"])
    first = np.array(amplitudes["q1c"]) / np.array(amplitudes["input"])
    second = np.array(amplitudes["rfout"]) / np.array(amplitudes["q1c"])
    return {
        "power_w": source ** 2 / (8 * resistance),
        "stage_one_db": 20 * np.log10(first[0] / first),
        "stage_two_db": 20 * np.log10(second[0] / second),
        "stages_gain_db": envelope.transducer_gain_db(np.array(amplitudes["rfout"]), source),
    }


# ONE MODE
def run_mode(run, mode, compression):
    folder = run.simulate(run.deck("blocks.sp", f"blocks_{mode}", True, mode))
    blocks = block_parameters(folder)
    figures = time_constants(folder, blocks["operating"])
    kelvin = float(os.environ.get("SIGNOFF_TEMP", "27")) + model.KELVIN

    front = model.cascade([model.Block("switch", blocks["switch"]), model.Block("match", blocks["match"])])
    source = front.source_admittances[-1]
    match_factor = model.passive_noise_factor(model.available_gain(blocks["match"], source), kelvin)
    stage_source = model.output_admittance(blocks["match"], source)
    impedance = 1 / stage_source
    elements = source_elements(impedance)

    folder = run.simulate(run.deck("stages.sp", f"stages_{mode}", True, mode, **elements))
    stages_factor, second_share = stage_noise(folder, impedance.real)
    gain_one = model.available_gain(blocks["stage_one"], stage_source)
    one_factor = 1 + (stages_factor - 1) * (1 - second_share)
    two_factor = 1 + (stages_factor - 1) * second_share * gain_one

    ip1 = {"stage_one": math.inf, "stage_two": math.inf}
    tone = None
    if compression:
        lines, stop = tone_levels(impedance.real)
        folder = run.simulate(run.deck(
            "compress.sp", f"compress_{mode}", True, mode, LEVELS=lines, STOP=f"{stop:.6e}", **elements
        ))
        tone = stage_compression(folder, impedance.real)
        ip1["stage_one"] = model.own_ip1db_w(tone["power_w"][1:], tone["stage_one_db"][1:])
        gains = tone["power_w"][1:] * gain_one * 10 ** (-tone["stage_one_db"][1:] / 10)
        ip1["stage_two"] = model.own_ip1db_w(gains, tone["stage_two_db"][1:])

    path = [
        model.Block("switch", blocks["switch"], blocks["switch_factor"]),
        model.Block("match", blocks["match"], match_factor),
        model.Block("stage_one", blocks["stage_one"], one_factor, ip1["stage_one"]),
        model.Block("stage_two", blocks["stage_two"], two_factor, ip1["stage_two"]),
    ]
    result = model.cascade(path)

    folder = run.simulate(run.deck("path.sp", f"path_{mode}", False, mode))
    _, ac = read_columns_complex(folder / "path_ac.txt", ["rfout"])
    _, path_noise = read_columns(folder / "path_noise.txt", ["inoise"], rows=1)
    figures.update(
        gain_db=result.gain_db,
        nf_db=result.nf_db,
        ip1db_dbm=result.ip1db_dbm,
        path_gain_db=float(envelope.transducer_gain_db(abs(ac["rfout"][0]), 1.0)),
        path_nf_db=noise.noise_figure_db(path_noise["inoise"][0]),
        bypass=blocks["bypass"],
    )
    record = {
        "figures": figures,
        "blocks": [
            {"name": block.name, "y": [[[value.real, value.imag] for value in row] for row in block.y],
             "noise_factor": block.noise_factor, "ip1db_w": block.ip1db_w, "gain_db": 10 * math.log10(gain)}
            for block, gain in zip(path, result.gains)
        ],
    }
    if tone is not None:
        record["tone"] = {name: [float(value) for value in values] for name, values in tone.items()}
    return record


def blocks_from_record(record):
    return [
        model.Block(
            entry["name"],
            np.array([[complex(*value) for value in row] for row in entry["y"]]),
            entry["noise_factor"],
            entry["ip1db_w"],
        )
        for entry in record["blocks"]
    ]


def measure(folder, header, netlist, compression_modes=("full",)):
    run = Run(folder, header, netlist)
    with ThreadPoolExecutor(NGSPICE_RUNS) as pool:
        jobs = {mode: pool.submit(run_mode, run, mode, mode in compression_modes) for mode in MODES}
        records = {mode: job.result() for mode, job in jobs.items()}
    for record in records.values():
        record["corner"] = os.environ.get("SIGNOFF_CORNER", "")
        record["temp"] = float(os.environ.get("SIGNOFF_TEMP", "nan"))
    (Path(folder) / "model.json").write_text(json.dumps(records, indent=1, default=float))
    return records


def figures_of(records, compression=True):
    full = records["full"]["figures"]
    low = records["low"]["figures"]
    values = {
        "gain_err_full_db": abs(full["gain_db"] - full["path_gain_db"]),
        "gain_err_low_db": abs(low["gain_db"] - low["path_gain_db"]),
        "gain_full_db": full["gain_db"],
        "gain_low_db": low["gain_db"],
        "nf_full_db": full["nf_db"],
        "nf_low_db": low["nf_db"],
        "path_gain_full_db": full["path_gain_db"],
        "path_gain_low_db": low["path_gain_db"],
        "path_nf_full_db": full["path_nf_db"],
        "path_nf_low_db": low["path_nf_db"],
        "thermal_tau_ns": max(full["thermal_tau1_ns"], full["thermal_tau2_ns"]),
        "bias_tau_ns": max(full["bias_tau1_ns"], full["bias_tau2_ns"]),
        "current_settle_ns": max(
            mode[key] for mode in (full, low)
            for key in ("thermal_settle1_ns", "thermal_settle2_ns", "bias_settle1_ns", "bias_settle2_ns")
        ),
    }
    if compression:
        values["ip1db_dbm"] = full["ip1db_dbm"]
    for name, value in values.items():
        if not math.isfinite(value):
            raise BenchError(f"{name} is not finite")
    return values


# COMPRESSION CURVE AND TEMPERATURE SWEEP
PATH_LEVELS_DBM = (-45.0, -27.0, -24.0, -21.0)
CURVE_DBM = np.arange(-45.0, -9.5, 0.5)


def path_tone(run_folder, mode):
    """Transistor gain of the whole path at PATH_LEVELS_DBM, from the configured netlists of a run."""
    run = Run(run_folder, run_folder / "header.spice", run_folder / "cells.spice")
    lines, stop = tone_levels(SOURCE_R, PATH_LEVELS_DBM)
    folder = run.simulate(run.deck("path_tone.sp", f"path_tone_{mode}", False, mode, LEVELS=lines, STOP=f"{stop:.6e}"))
    time, columns = read_columns(folder / "tone.txt", ["esrc", "rfout"])
    gains = []
    for start, end in tone_windows(len(PATH_LEVELS_DBM)):
        keep = (time >= start - 2 / F0) & (time <= end + 2 / F0)
        centres, gain = envelope.cycle_gain_db(time[keep], columns["esrc"][keep], columns["rfout"][keep])
        gains.append(float(np.mean(gain[(centres > start) & (centres < end)])))
    return gains


def report_compression(out):
    out = Path(out)
    records = json.loads(next(out.glob("run/spec/model/*/model.json")).read_text())
    run_folder = next(out.glob("run/spec/model/*/model.json")).parent
    with ThreadPoolExecutor(NGSPICE_RUNS) as pool:
        points = dict(zip(MODES, pool.map(lambda mode: path_tone(run_folder, mode), MODES)))
    rows = ["input_dbm," + ",".join(f"model_{mode}_db" for mode in MODES)]
    curves = {}
    for mode in MODES:
        curves[mode] = model.compression_curve(blocks_from_record(records[mode]), 1e-3 * 10 ** (CURVE_DBM / 10))
    for index, level in enumerate(CURVE_DBM):
        rows.append(f"{level:.1f}," + ",".join(f"{curves[mode][index]:.3f}" for mode in MODES))
    (out / "curve.csv").write_text("\n".join(rows) + "\n")
    corner = records["full"]["corner"]
    lines = [
        f"Model compression at {corner}, {records['full']['temp']:g} C, against whole-path tone gain.",
        "",
        "| Mode | Input | Model gain | Transistor gain | Model compression | Transistor compression |",
        "|---|---|---|---|---|---|",
    ]
    for mode in MODES:
        small = curves[mode][0]
        for level, gain in zip(PATH_LEVELS_DBM, points[mode]):
            modelled = float(np.interp(level, CURVE_DBM, curves[mode]))
            lines.append(f"| {mode} | {level:.0f} dBm | {modelled:.2f} dB | {gain:.2f} dB | "
                         f"{small - modelled:.2f} dB | {points[mode][0] - gain:.2f} dB |")
    lines += ["", "| Mode | Model input P1dB (cascade of the stages' own) |", "|---|---|"]
    for mode in MODES:
        lines.append(f"| {mode} | {records[mode]['figures']['ip1db_dbm']:.2f} dBm |")
    (out / "summary.md").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


def report_temperature(out):
    out = Path(out)
    entries = []
    for path in sorted(out.glob("*/spec/model/*/model.json")):
        records = json.loads(path.read_text())
        for mode in MODES:
            figures = records[mode]["figures"]
            entries.append((records[mode]["corner"], records[mode]["temp"], mode, figures))
    if not entries:
        raise BenchError(f"no model runs under {out}")
    entries.sort(key=lambda entry: (entry[0], entry[2], entry[1]))
    rows = ["corner,temp_c,mode,model_gain_db,transistor_gain_db,model_nf_db,transistor_nf_db"]
    lines = [
        "| Corner | Mode | Temperature | Model gain | Transistor gain | Model NF | Transistor NF |",
        "|---|---|---|---|---|---|---|",
    ]
    for corner, temp, mode, figures in entries:
        values = [figures[name] for name in ("gain_db", "path_gain_db", "nf_db", "path_nf_db")]
        rows.append(f"{corner},{temp:g},{mode}," + ",".join(f"{value:.3f}" for value in values))
        lines.append(f"| {corner} | {mode} | {temp:g} C | {values[0]:.2f} dB | {values[1]:.2f} dB | "
                     f"{values[2]:.2f} dB | {values[3]:.2f} dB |")
    worst = max(abs(figures["gain_db"] - figures["path_gain_db"]) for _, _, _, figures in entries)
    lines += ["", f"Largest model gain error: {worst:.3f} dB over {len(entries)} points."]
    (out / "sweep.csv").write_text("\n".join(rows) + "\n")
    (out / "summary.md").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        reports = {"compression": report_compression, "temperature": report_temperature}
        if len(argv) != 2 or argv[0] not in reports:
            print("usage: python3 -m hiltor.model_bench [compression|temperature FOLDER]", file=sys.stderr)
            return 2
        try:
            reports[argv[0]](argv[1])
        except (BenchError, ValueError, OSError, StopIteration, KeyError) as error:
            print(f"model {argv[0]}: {error}", file=sys.stderr)
            return 1
        return 0
    folder = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not (folder and header and netlist):
        print("model: SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set", file=sys.stderr)
        return 2
    modes = tuple(mode for mode in os.environ.get("MODEL_COMPRESSION", "full").split(",") if mode)
    try:
        values = figures_of(measure(folder, header, netlist, modes), "full" in modes)
    except (BenchError, ValueError, OSError, KeyError, np.linalg.LinAlgError, StopIteration) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
