import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from hiltor import envelope, post, sparams
from hiltor.plots import finish

CORNERS = ("tt", "slow_hot", "slow_cold", "fast_cold")
MARK = "extracted, capacitance only"
SIZE = (6, 3.6)
DPI = 100
MODES = {"full": "full gain", "low": "low power"}


class Runs:
    """Run folders (spec/BENCH/CORNER) found under the given roots, newest post.log first."""

    def __init__(self, roots):
        self.roots = [Path(root) for root in roots]
        for root in self.roots:
            if not root.is_dir():
                raise FileNotFoundError(f"{root}: no such run folder")

    def folder(self, bench, corner):
        found = []
        for root in self.roots:
            candidates = [root] if root.match(f"spec/{bench}/{corner}") else []
            candidates += root.glob(f"**/spec/{bench}/{corner}")
            found += [path for path in candidates if (path / "post.log").is_file()]
        if not found:
            raise FileNotFoundError(f"no finished {bench} run at {corner} under {', '.join(map(str, self.roots))}")
        return max(found, key=lambda path: (path / "post.log").stat().st_mtime)


def run_name(folder):
    """The run folder as given on the command line, without its spec/BENCH/CORNER tail."""
    return str(folder.parent.parent.parent)


def title(what, corner, runs):
    names = sorted({run_name(folder) for folder in runs})
    parents = {str(Path(name).parent) for name in names}
    if len(names) > 1 and len(parents) == 1:
        names = [f"{parents.pop()}/CORNER"]
    return f"{what}\n{corner}, {MARK}, run {'; '.join(names)}"


def band(axis):
    axis.axvspan(sparams.BAND[0] / 1e9, sparams.BAND[1] / 1e9, color="0.9")


# S-PARAMETERS AT TT
def plot_sparams(runs, out):
    folders = {mode: runs.folder(f"sp_{mode}", "tt") for mode in MODES}
    figure, axis = plt.subplots(figsize=SIZE, dpi=DPI)
    band(axis)
    for mode, style in (("full", "-"), ("low", "--")):
        network = sparams.read_wrdata(folders[mode] / "sp.txt", 3)
        f = network.frequency.f / 1e9
        for (row, col), name in (((1, 0), "S21"), ((0, 0), "S11"), ((1, 1), "S22")):
            colour = {"S21": "C0", "S11": "C1", "S22": "C2"}[name]
            axis.plot(f, network.s_db[:, row, col], style, color=colour, label=f"{name} {MODES[mode]}")
    axis.set_xlim(40, 110)
    path = out / "ds_sparams_tt.png"
    finish(figure, axis, (-35, 35), "frequency (GHz)", "dB",
           title("ANT to RFOUT S-parameters, receive", "tt", folders.values()), path)
    return path


# RFOUT RETURN LOSS AT EACH CORNER
def plot_rfout_return_loss(runs, out):
    folders = [runs.folder("sp_full", corner) for corner in CORNERS]
    figure, axis = plt.subplots(figsize=SIZE, dpi=DPI)
    band(axis)
    for corner, folder in zip(CORNERS, folders):
        network = sparams.read_wrdata(folder / "sp.txt", 3)
        axis.plot(network.frequency.f / 1e9, -network.s_db[:, 1, 1], label=corner)
    axis.set_xlim(60, 90)
    path = out / "ds_rfout_return_loss.png"
    finish(figure, axis, (0, 25), "frequency (GHz)", "RFOUT return loss (dB)",
           title("RFOUT return loss, full gain", "each corner", folders), path)
    return path


# SETTLING AFTER A CONTROL EDGE
def plot_settling(runs, out, bench, what):
    folder = runs.folder(bench, "tt")
    time, columns = post.read_columns(folder / "tran.txt", post.TRAN_NAMES)
    figure, axis = plt.subplots(figsize=SIZE, dpi=DPI)
    for number, (mode, label) in enumerate(MODES.items()):
        start, edge, end = post.WINDOWS[mode]
        keep = (time >= start) & (time <= end)
        centres, gain = envelope.cycle_gain_db(time[keep], columns["esrc"][keep], columns["rfout"][keep])
        step = max(1, len(centres) // 2000)
        axis.plot((centres[::step] - edge) * 1e9, gain[::step], color=f"C{number}", label=label)
        reference = post.ac_gain_db(folder / f"ac_{mode}.txt")
        axis.axhline(reference, color=f"C{number}", lw=0.6, ls=":")
    axis.axvline(0, color="0.5", lw=0.8)
    axis.set_xlim(-5, 55)
    path = out / f"ds_{bench}_tt.png"
    finish(figure, axis, (-50, 30), "time after the control edge (ns)", "73.5 GHz tone gain (dB)",
           title(f"{what}, -40 dBm tone (dotted: small-signal gain)", "tt", [folder]), path)
    return path


# TRANSMIT POWER HANDLING
def plot_tx_power(runs, out):
    figure, axis = plt.subplots(figsize=SIZE, dpi=DPI)
    peak_axis = axis.twinx()
    folders = []
    for number, corner in enumerate(CORNERS):
        try:
            folder = runs.folder("tx_power", corner)
        except FileNotFoundError:
            continue
        folders.append(folder)
        time, columns = post.read_columns(folder / "tran.txt", post.TXPOWER_NAMES)
        rows = post.txpower_levels(time, columns)
        levels = [row["level"] for row in rows]
        axis.plot(levels, [row["loss_db"] for row in rows], "o-", color=f"C{number}", label=f"loss, {corner}")
        peak_axis.plot(levels, [max(row["vce_qt_v"], row["vce_qr_v"]) for row in rows], "s--",
                       color=f"C{number}", ms=3, lw=0.8)
    if not folders:
        raise FileNotFoundError("no finished tx_power run at any corner")
    peak_axis.axhline(post.VCE_MAX, color="0.3", lw=0.8, ls=":")
    peak_axis.set_ylim(0, 2.5)
    peak_axis.set_ylabel("switch peak V_CE (V), dashed")
    corners = ", ".join(folder.name for folder in folders)
    path = out / "ds_tx_power.png"
    finish(figure, axis, (1.5, 3.5), "available input power at TX (dBm)", "TX-to-ANT loss (dB)",
           title("TX-to-ANT loss and switch V_CE at 73.5 GHz, transmit", corners, folders), path)
    return path


# PATH MODEL SWEEPS
def plot_compression(folder, out):
    import csv
    import re

    rows = list(csv.DictReader((folder / "curve.csv").open()))
    if not rows:
        raise ValueError(f"{folder / 'curve.csv'}: no points")
    points = {mode: [] for mode in MODES}
    for line in (folder / "summary.md").read_text().splitlines():
        match = re.fullmatch(r"\| (full|low) \| (-?[\d.]+) dBm \| [-\d.]+ dB \| (-?[\d.]+) dB \|.*", line)
        if match:
            points[match.group(1)].append((float(match.group(2)), float(match.group(3))))
    figure, axis = plt.subplots(figsize=SIZE, dpi=DPI)
    level = [float(row["input_dbm"]) for row in rows]
    for mode, label in MODES.items():
        if not points[mode]:
            raise ValueError(f"{folder / 'summary.md'}: no transistor points in {label}")
        line, = axis.plot(level, [float(row[f"model_{mode}_db"]) for row in rows], label=f"model, {label}")
        axis.plot(*zip(*points[mode]), "o", color=line.get_color(), label=f"transistors, {label}")
    axis.set_xlim(level[0], level[-1])
    what = "Gain against available input power at ANT, 73.5 GHz, model and whole-path tone"
    path = out / "ds_compression.png"
    finish(figure, axis, (10, 26), "input power (dBm)", "gain (dB)", f"{what}\ntt, model from {MARK} blocks, run {folder}", path)
    return path


def plot_temperature(folder, out):
    import csv

    rows = list(csv.DictReader((folder / "sweep.csv").open()))
    if not rows:
        raise ValueError(f"{folder / 'sweep.csv'}: no points")
    figure, (gain_axis, noise_axis) = plt.subplots(1, 2, figsize=(7, 3.6), dpi=DPI)
    for corner in ("tt", "slow_hot", "fast_cold"):
        picked = [row for row in rows if row["corner"] == corner and row["mode"] == "full"]
        if not picked:
            raise ValueError(f"{folder / 'sweep.csv'}: no full-gain points at {corner}")
        temperature = [float(row["temp_c"]) for row in picked]
        line, = gain_axis.plot(temperature, [float(row["model_gain_db"]) for row in picked], label=f"{corner} model")
        gain_axis.plot(temperature, [float(row["transistor_gain_db"]) for row in picked], "o", color=line.get_color(), ms=4)
        noise_axis.plot(temperature, [float(row["model_nf_db"]) for row in picked], color=line.get_color(), label=f"{corner} model")
        noise_axis.plot(temperature, [float(row["transistor_nf_db"]) for row in picked], "o", color=line.get_color(), ms=4)
    for axis, label in ((gain_axis, "gain (dB)"), (noise_axis, "noise figure (dB)")):
        axis.set_xlabel("temperature (C)")
        axis.set_ylabel(label)
        axis.grid(True, alpha=0.3)
    gain_axis.legend(fontsize=7)
    figure.suptitle(f"Full gain at 73.5 GHz against temperature, model (lines) and transistors (dots)\n"
                    f"slow_hot stands for ss with wcs passives at 1.425 V, {MARK}, run {folder}", fontsize=8)
    figure.tight_layout()
    path = out / "ds_temperature.png"
    figure.savefig(path)
    plt.close(figure)
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet curves from signoff and own run folders")
    parser.add_argument("--runs", nargs="+", type=Path, default=[Path("build")])
    parser.add_argument("--out", type=Path, default=Path("doc"))
    parser.add_argument("--model", type=Path, default=Path("build/model"))
    args = parser.parse_args(argv)
    plt.rcParams["axes.titlesize"] = 8

    try:
        runs = Runs(args.runs)
        paths = [
            plot_sparams(runs, args.out),
            plot_rfout_return_loss(runs, args.out),
            plot_settling(runs, args.out, "settle_pd", "Tone gain after power-down release"),
            plot_settling(runs, args.out, "settle_trx", "Tone gain after a TX-to-RX toggle"),
            plot_tx_power(runs, args.out),
            plot_compression(args.model / "compression", args.out),
            plot_temperature(args.model / "temperature", args.out),
        ]
    except (OSError, ValueError) as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    for path in paths:
        print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
