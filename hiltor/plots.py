import argparse
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from hiltor import envelope, post, sparams


def finish(figure, axis, limits, xlabel, ylabel, title, path):
    axis.set_ylim(*limits)
    axis.set_xlabel(xlabel)
    axis.set_ylabel(ylabel)
    axis.set_title(title)
    axis.grid(True, alpha=0.3)
    axis.legend(loc="lower right", fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def plot_sparams(run, out):
    network = sparams.read_wrdata(run / "sp_full" / "tt" / "sp.txt", 3)
    low = sparams.read_wrdata(run / "sp_low" / "tt" / "sp.txt", 3)
    f = network.frequency.f / 1e9
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    axis.plot(f, network.s_db[:, 1, 0], label="S21 full gain")
    axis.plot(f, low.s_db[:, 1, 0], label="S21 low power")
    axis.plot(f, network.s_db[:, 0, 0], label="S11 full gain")
    axis.axvspan(71, 76, color="0.9")
    axis.set_xlim(40, 110)
    finish(figure, axis, (-30, 30), "frequency (GHz)", "dB", "ANT to RFOUT, tt, schematic", out / "sparams_tt.png")


def plot_settling(run, out):
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    for bench, label in (("settle_pd", "PD release"), ("settle_trx", "TX to RX")):
        time, columns = post.read_columns(run / bench / "tt" / "tran.txt", post.TRAN_NAMES)
        start, _, end = post.WINDOWS["full"]
        keep = (time >= start) & (time <= end)
        centres, gain = envelope.cycle_gain_db(time[keep], columns["esrc"][keep], columns["rfout"][keep])
        step = max(1, len(centres) // 2000)
        axis.plot(centres[::step] * 1e9, gain[::step], label=label)
    axis.axvline(5, color="0.5", lw=0.8)
    title = "73.5 GHz tone gain after the control edge at 5 ns, tt, full gain"
    finish(figure, axis, (-30, 25), "time (ns)", "tone gain (dB)", title, out / "settling_tt.png")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet plots from the typical-corner run of make")
    parser.add_argument("--run", default="build/results_tt/spec", type=Path)
    parser.add_argument("--out", default="doc", type=Path)
    args = parser.parse_args(argv)
    plot_sparams(args.run, args.out)
    plot_settling(args.run, args.out)


if __name__ == "__main__":
    main()
