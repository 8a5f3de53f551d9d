import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from hiltor import envelope, noise, sparams

# Small signal from 0 to 14 ns, then one level every 8 ns; each gain is the mean of a level's last 4 ns.
P1DB_LEVELS_DBM = (-40.0, -28.0, -25.0, -22.0, -19.0, -16.0, -13.0)
P1DB_STEPS_NS = (0.0, 14.0, 22.0, 30.0, 38.0, 46.0, 54.0, 62.0)
P1DB_WINDOW_NS = 4.0
P1DB_VCE_LEVEL_DBM = -16.0
PD_LEAKAGE = 50e-6
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def read_columns(path, names, rows=2):
    """Read `wrdata FILE v1 v2 ...` of real vectors: a scale column before every vector."""
    table = np.loadtxt(path, ndmin=2)
    if table.shape[1] != 2 * len(names) or table.shape[0] < rows:
        raise ValueError(f"{path}: {table.shape} does not hold {len(names)} vectors")
    scale = table[:, 0]
    for k in range(1, len(names)):
        if not np.array_equal(table[:, 2 * k], scale):
            raise ValueError(f"{path}: scale columns disagree")
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: non-finite values")
    return scale, {name: table[:, 2 * k + 1] for k, name in enumerate(names)}


def read_scalars(path, names):
    """Read `print NAME > FILE` lines; every line must parse and every name must be there."""
    values = {}
    for line in Path(path).read_text().splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(rf"\s*(\S+)\s*=\s*({NUMBER})\s*", line)
        if not match:
            raise ValueError(f"{path}: unreadable line {line!r}")
        values[match.group(1).lower()] = float(match.group(2))
    missing = [name for name in names if name not in values]
    if missing:
        raise ValueError(f"{path}: missing {', '.join(missing)}")
    return values


def ac_gain_db(path):
    _, columns = read_columns_complex(path, ["rfout"])
    return float(envelope.transducer_gain_db(np.abs(columns["rfout"][0]), 1.0))


def read_columns_complex(path, names):
    table = np.loadtxt(path, ndmin=2)
    if table.shape[1] != 3 * len(names):
        raise ValueError(f"{path}: {table.shape} does not hold {len(names)} complex vectors")
    return table[:, 0], {name: table[:, 3 * k + 1] + 1j * table[:, 3 * k + 2] for k, name in enumerate(names)}


def peak_vce(columns, pairs):
    """Largest collector-emitter voltage over the listed (collector, emitter) node pairs."""
    peak = -np.inf
    for collector, emitter in pairs:
        high = columns[collector] if collector else 0.0
        low = columns[emitter] if emitter else 0.0
        peak = max(peak, float(np.max(high - low)))
    return peak


# Collector and emitter nodes saved by the transient decks; "" is ground.
HBT_NODES = [
    ("q1c", "q1e"),
    ("q2c", ""),
    ("q3c", "q2c"),
    ("", "txn"),
    ("", "rxn"),
    ("core_pg", "core_emitter"),
    ("core_nb", ""),
    ("master", ""),
    ("vb1", ""),
    ("vb2", ""),
]
TRAN_NAMES = [
    "esrc", "rfout", "isupply", "iq1", "iq3", "q1c", "q1e", "q2c", "q3c", "txn", "rxn",
    "core_pg", "core_emitter", "core_nb", "master", "vb1", "vb2",
]
OP_NAMES = ["isupply", "iq1", "iq3"]


# Each settle record carries both modes: (window start, control edge, window end) in seconds.
WINDOWS = {"full": (0.0, 5e-9, 60e-9), "low": (75e-9, 80e-9, 135e-9)}


def settle_mode(folder, mode, record):
    """One mode of a settle deck: the reference, its window of the transient and its figures.

    The gain before the edge must lie 20 dB under the reference, or the record reads 60 ns.
    """
    reference = ac_gain_db(folder / f"ac_{mode}.txt")
    operating = read_scalars(folder / f"op_{mode}.txt", OP_NAMES)
    start, edge, end = WINDOWS[mode]
    all_time, all_columns = record
    if all_time[-1] < end - 1e-12:
        raise ValueError(f"the record ends at {all_time[-1] * 1e9:.1f} ns, before {end * 1e9:.0f} ns")
    keep = (all_time >= start) & (all_time <= end)
    time = all_time[keep]
    columns = {name: values[keep] for name, values in all_columns.items()}
    centres, gain = envelope.cycle_gain_db(time, columns["esrc"], columns["rfout"])
    settle = envelope.settle_time_ns(centres, gain, edge, reference, end=time[-1])
    tail = time >= time[-1] - envelope.TAIL_NS * 1e-9
    for name in OP_NAMES:
        if not envelope.current_settled(float(np.mean(columns[name][tail])), operating[name]):
            settle = envelope.RUN_END_NS
    if not envelope.was_off(centres, gain, edge, reference):
        settle = envelope.RUN_END_NS
    bias = envelope.bias_settle_ns(
        time, [columns["iq1"], columns["iq3"]], [operating["iq1"], operating["iq3"]], edge
    )
    final_gain = envelope.window_mean(centres, gain, time[-1] - envelope.TAIL_NS * 1e-9, time[-1])
    supply = -float(np.mean(columns["isupply"][tail]))
    return {
        "settle": settle,
        "bias": bias,
        "reference": reference,
        "final_gain": final_gain,
        "supply": supply,
        "supply_before": -float(np.mean(columns["isupply"][(time > edge - 3e-9) & (time < edge)])),
    }


def settle_record(folder):
    return read_columns(folder / "tran.txt", TRAN_NAMES)


def figures_check(folder):
    network = sparams.read_wrdata(folder / "sp.txt", 2)
    time, columns = read_columns(folder / "tran.txt", ["esrc", "out"])
    centres, gain = envelope.cycle_gain_db(time, columns["esrc"], columns["out"])
    return {
        "s21_db": sparams.transfer_db(network, 2, 1),
        "s11_db": -sparams.worst_return_loss_db(network, 1, (sparams.F0, sparams.F0)),
        "tran_gain_db": envelope.window_mean(centres, gain, time[-1] / 2, time[-1]),
    }


def figures_sp_full(folder):
    network = sparams.read_wrdata(folder / "sp.txt", 3)
    path = sparams.two_port(network, (1, 2))
    return {
        "gain_db": sparams.transfer_db(network, 2, 1),
        "gain_min_db": sparams.lowest_transfer_db(network, 2, 1),
        "rl_db": sparams.worst_return_loss_db(network, 1),
        "rl_out_db": sparams.worst_return_loss_db(network, 2),
        "k_min": sparams.k_min(path),
        "b_min": sparams.b_min(path),
        "iso_db": -max(sparams.transfer_db(network, 3, 1), sparams.transfer_db(network, 1, 3)),
    }


def figures_sp_low(folder):
    network = sparams.read_wrdata(folder / "sp.txt", 3)
    path = sparams.two_port(network, (1, 2))
    supply = read_scalars(folder / "op.txt", ["isupply_full", "isupply_low"])
    return {
        "gain_db": sparams.transfer_db(network, 2, 1),
        "rl_db": sparams.worst_return_loss_db(network, 1),
        "rl_out_db": sparams.worst_return_loss_db(network, 2),
        "k_min": sparams.k_min(path),
        "b_min": sparams.b_min(path),
        "supply_ratio": supply["isupply_low"] / supply["isupply_full"],
    }


def figures_sp_tx(folder):
    network = sparams.read_wrdata(folder / "sp.txt", 3)
    return {"il_db": -sparams.transfer_db(network, 1, 3)}


def figures_noise(folder):
    _, columns = read_columns(folder / "noise.txt", ["inoise"], rows=1)
    return {"nf_db": noise.noise_figure_db(columns["inoise"][0])}


def figures_settle_pd(folder, vdd):
    record = settle_record(folder)
    full = settle_mode(folder, "full", record)
    low = settle_mode(folder, "low", record)
    settle = max(full["settle"], low["settle"])
    # A power-down that still draws current has not powered down, whatever the gain did.
    if max(full["supply_before"], low["supply_before"]) > PD_LEAKAGE:
        settle = envelope.RUN_END_NS
    return {
        "settle_ns": settle,
        "bias_ns": max(full["bias"], low["bias"]),
        "power_mw": full["supply"] * vdd * 1e3,
        "pd_current_ua": max(full["supply_before"], low["supply_before"]) * 1e6,
        "vce_peak_v": peak_vce(record[1], HBT_NODES),
    }


def figures_settle_trx(folder, vdd):
    record = settle_record(folder)
    full = settle_mode(folder, "full", record)
    low = settle_mode(folder, "low", record)
    return {
        "settle_ns": max(full["settle"], low["settle"]),
        "rx_gain_db": full["final_gain"],
        "vce_peak_v": peak_vce(record[1], HBT_NODES),
    }


def figures_p1db(folder):
    time, columns = read_columns(folder / "tran.txt", TRAN_NAMES)
    if time[-1] < P1DB_STEPS_NS[-1] * 1e-9 - 1e-12:
        raise ValueError(f"the record ends at {time[-1] * 1e9:.1f} ns, before {P1DB_STEPS_NS[-1]:.0f} ns")
    centres, gain = envelope.cycle_gain_db(time, columns["esrc"], columns["rfout"])
    ends = [end * 1e-9 for end in P1DB_STEPS_NS[1:]]
    gains = [envelope.window_mean(centres, gain, end - P1DB_WINDOW_NS * 1e-9, end) for end in ends]
    # V_CE is held at the levels up to -16 dBm only; the higher ones are there to bracket P1dB.
    last = ends[P1DB_LEVELS_DBM.index(P1DB_VCE_LEVEL_DBM)]
    upto = time <= last
    figures = {"vce_peak_v": peak_vce({name: values[upto] for name, values in columns.items()}, HBT_NODES)}
    for level, level_gain in zip(P1DB_LEVELS_DBM, gains):
        figures[f"gain_m{-int(level)}dbm_db"] = level_gain
    point = envelope.p1db_dbm(P1DB_LEVELS_DBM, gains)
    if point is None:
        print(f"p1db: no pair of levels from {P1DB_LEVELS_DBM[1]:.0f} to {P1DB_LEVELS_DBM[-1]:.0f} dBm "
              "brackets 1 dB of compression, so no P1dB is printed", file=sys.stderr)
    else:
        figures["ip1db_dbm"] = point
    return figures


POWERUP_RAMP_END = 1e-6


def figures_powerup(folder):
    time, columns = read_columns(folder / "tran.txt", ["iq1", "iq3"])
    operating = read_scalars(folder / "op.txt", ["iq1", "iq3"])
    end_ns = (time[-1] - POWERUP_RAMP_END) * 1e9
    if end_ns <= 0:
        raise ValueError("the record ends before the supply ramp does")
    settled = envelope.settled_after(
        time, [columns["iq1"], columns["iq3"]], [operating["iq1"], operating["iq3"]], POWERUP_RAMP_END
    )
    # A current that never enters its band reads as the whole record after the ramp.
    return {"startup_ns": end_ns if settled is None else settled * 1e9}


def figures_mirror(folder):
    time, columns = read_columns(folder / "tran.txt", ["iq1", "iq3"])
    tail = time >= time[-1] - 1e-9
    return {
        "ic1_ma": float(np.mean(columns["iq1"][tail])) * 1e3,
        "ic2_ma": float(np.mean(columns["iq3"][tail])) * 1e3,
    }


BENCHES = {
    "check": figures_check,
    "sp_full": figures_sp_full,
    "sp_low": figures_sp_low,
    "sp_tx": figures_sp_tx,
    "noise": figures_noise,
    "settle_pd": figures_settle_pd,
    "settle_trx": figures_settle_trx,
    "p1db": figures_p1db,
    "mirror": figures_mirror,
    "powerup": figures_powerup,
}



# TRANSMIT POWER HANDLING AND SUPPLY CURRENT
# Levels at TX in available power, each 4 ns; each figure is the mean of a level's last 2 ns,
# and each peak is taken over the whole level.
TXPOWER_LEVELS_DBM = (-10.0, 0.0, 5.0, 8.0, 10.0, 13.0, 15.0, 17.0, 19.0)
TXPOWER_STEP_NS = 4.0
TXPOWER_WINDOW_NS = 2.0
TXPOWER_BASES = ["bt1", "bt2", "bt3", "bt4"]
TXPOWER_BASE_CURRENTS = ["ib1", "ib2", "ib3", "ib4"]
TXPOWER_NAMES = ["esrc", "ant", "isupply", "txn", "rxn", "bt", "br"] + TXPOWER_BASES + TXPOWER_BASE_CURRENTS
TXPOWER_TURN_ON_UA = 1.0  # rectified base current of the off group that marks its junction on
TXPOWER_VCE_LEVEL_DBM = 15.0  # highest level held to vce_max
VCE_MAX = 1.6


def level_name(level):
    return f"m{-int(level)}" if level < 0 else f"{int(level)}"


def txpower_levels(time, columns):
    """Per level: TX-to-ANT loss, switch peaks, off-group base current and supply current."""
    end = len(TXPOWER_LEVELS_DBM) * TXPOWER_STEP_NS * 1e-9
    if time[-1] < end - 1e-12:
        raise ValueError(f"the record ends at {time[-1] * 1e9:.1f} ns, before {end * 1e9:.0f} ns")
    centres, gain = envelope.cycle_gain_db(time, columns["esrc"], columns["ant"])
    rows = []
    for index, level in enumerate(TXPOWER_LEVELS_DBM):
        start = index * TXPOWER_STEP_NS * 1e-9
        stop = start + TXPOWER_STEP_NS * 1e-9
        tail = (time >= stop - TXPOWER_WINDOW_NS * 1e-9) & (time <= stop)
        whole = (time >= start) & (time <= stop)
        bases = np.stack([columns[name][whole] for name in TXPOWER_BASES])
        emitter = columns["txn"][whole]

        # Whole-cycle fits drop the charging current, so the offset left is the rectified base current.
        base = sum(columns[name] for name in TXPOWER_BASE_CURRENTS)
        _, _, offsets = envelope.tone_cycles(time[tail], base[tail], offsets=True)
        rows.append({
            "level": level,
            "loss_db": -envelope.window_mean(centres, gain, stop - TXPOWER_WINDOW_NS * 1e-9, stop),
            "vce_qt_v": float(np.max(-emitter)),
            "vce_qr_v": float(np.max(-columns["rxn"][whole])),
            "vbe_qt_v": float(np.max(bases - emitter)),
            "veb_qt_v": float(np.max(emitter - bases)),
            "ibase_qt_ua": float(np.mean(offsets)) * 1e6,
            "isupply_ma": -float(np.mean(columns["isupply"][tail])) * 1e3,
        })
    return rows


def crossing_dbm(levels, values, threshold):
    """Input level where a rising figure first reaches the threshold, interpolated in its dB.

    None when it never does, and the first level when it starts there.
    """
    levels = np.asarray(levels, dtype=float)
    values = np.asarray(values, dtype=float)
    if levels.shape != values.shape or levels.size < 2 or not np.all(np.diff(levels) > 0):
        raise ValueError("rising levels and one value each are needed")
    if not np.all(np.isfinite(values)):
        raise ValueError("a value is not finite")
    if threshold <= 0:
        raise ValueError("the threshold must be positive")
    above = values >= threshold
    if not above.any():
        return None
    first = int(np.argmax(above))
    if first == 0:
        return float(levels[0])
    low, high = (max(abs(value), 1e-6 * threshold) for value in values[first - 1:first + 1])
    fraction = np.log10(threshold / low) / np.log10(high / low)
    return float(levels[first - 1] + fraction * (levels[first] - levels[first - 1]))


def figures_tx_power(folder):
    time, columns = read_columns(folder / "tran.txt", TXPOWER_NAMES)
    rows = txpower_levels(time, columns)
    figures = {}
    for row in rows:
        name = level_name(row["level"])
        for key, value in row.items():
            if key != "level":
                figure, unit = key.rsplit("_", 1)
                figures[f"{figure}_{name}dbm_{unit}"] = value
    levels = [row["level"] for row in rows]
    peaks = [max(row["vce_qt_v"], row["vce_qr_v"]) for row in rows]
    figures["vce_peak_v"] = max(peak for level, peak in zip(levels, peaks) if level <= TXPOWER_VCE_LEVEL_DBM)
    figures["supply_tx_ma"] = rows[0]["isupply_ma"]
    limits = {
        "turn_on_dbm": ([row["ibase_qt_ua"] for row in rows], TXPOWER_TURN_ON_UA, "the off group's base current"),
        "vce_limit_dbm": (peaks, VCE_MAX, "the switch V_CE"),
    }
    for name, (values, threshold, what) in limits.items():
        point = crossing_dbm(levels, values, threshold)
        if point is None:
            print(f"tx_power: {what} stays under {threshold:g} up to {levels[-1]:.0f} dBm, so no {name} is printed",
                  file=sys.stderr)
        else:
            figures[name] = point
    return figures


def figures_supply(folder):
    supply = read_scalars(folder / "op.txt", ["isupply_full", "isupply_low", "isupply_tx", "isupply_pd"])
    return {
        "full_ma": supply["isupply_full"] * 1e3,
        "low_ma": supply["isupply_low"] * 1e3,
        "tx_ma": supply["isupply_tx"] * 1e3,
        "pd_ua": supply["isupply_pd"] * 1e6,
    }


BENCHES["tx_power"] = figures_tx_power
BENCHES["supply"] = figures_supply


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of one Hiltor bench run")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    if not args.folder:
        parser.error("no run folder: give one or set SIGNOFF_DIR")
    folder = Path(args.folder)
    function = BENCHES[args.bench]
    if args.bench in ("settle_pd", "settle_trx"):
        vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
        if not np.isfinite(vdd):
            parser.error("SIGNOFF_VDD is not set")
        values = function(folder, vdd)
    else:
        values = function(folder)
    for name, value in values.items():
        if not np.isfinite(value):
            print(f"{args.bench}: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
