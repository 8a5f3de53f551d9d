import numpy as np

F0 = 73.5e9
RUN_END_NS = 60.0
TAIL_NS = 5.0
SETTLE_BAND_DB = 1.0
TAIL_GAIN_DB = 0.3
TAIL_CURRENT = 0.02
BIAS_BAND = 0.05
OFF_GAIN_DB = 20.0


def tone_cycles(time, voltage, frequency=F0, start=None, offsets=False):
    """Amplitude of the tone in each whole cycle, by a least-squares fit of a sine and an offset.

    Works on ngspice's uneven time steps as they are, so no resampling error enters the
    amplitude. Returns the cycle centres and amplitudes, and the offsets (the cycle means)
    when asked.
    """
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if time.ndim != 1 or time.shape != voltage.shape or len(time) < 8:
        raise ValueError("time and voltage must be equal 1-D arrays of at least 8 samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(voltage))):
        raise ValueError("non-finite samples")
    if np.any(np.diff(time) < 0):
        raise ValueError("time is not increasing")
    period = 1.0 / frequency
    start = time[0] if start is None else start
    index = np.floor((time - start) / period).astype(int)
    count = int(np.floor((time[-1] - start) / period))
    keep = (index >= 0) & (index < count)
    index, t, v = index[keep], time[keep], voltage[keep]
    phase = 2 * np.pi * frequency * t
    basis = np.stack([np.cos(phase), np.sin(phase), np.ones_like(phase)], axis=1)
    normal = np.zeros((count, 3, 3))
    right = np.zeros((count, 3))
    np.add.at(normal, index, basis[:, :, None] * basis[:, None, :])
    np.add.at(right, index, basis * v[:, None])
    samples = np.bincount(index, minlength=count)
    if np.any(samples < 6):
        raise ValueError("fewer than 6 samples in a cycle: lower the time step")
    solution = np.linalg.solve(normal, right[:, :, None])[:, :, 0]
    amplitude = np.hypot(solution[:, 0], solution[:, 1])
    centres = start + (np.arange(count) + 0.5) * period
    if offsets:
        return centres, amplitude, solution[:, 2]
    return centres, amplitude


def transducer_gain_db(output_amplitude, source_amplitude):
    """20 log(2 |V_out| / |E|): the output load and the source resistance are equal."""
    source_amplitude = np.asarray(source_amplitude, dtype=float)
    if np.any(source_amplitude <= 0):
        raise ValueError("source amplitude must be positive")
    output = np.maximum(np.asarray(output_amplitude, dtype=float), 1e-30)
    return 20 * np.log10(2 * output / source_amplitude)


def cycle_gain_db(time, source, output, frequency=F0):
    centres, source_amplitude = tone_cycles(time, source, frequency)
    _, output_amplitude = tone_cycles(time, output, frequency, start=time[0])
    return centres, transducer_gain_db(output_amplitude, source_amplitude)


def window_mean(centres, values, t_from, t_to):
    mask = (centres >= t_from) & (centres < t_to)
    if not mask.any():
        raise ValueError(f"no samples between {t_from} and {t_to}")
    return float(np.mean(values[mask]))


def settle_time_ns(centres, gain_db, edge, reference_db, end=None, band_db=SETTLE_BAND_DB):
    """Time from the control edge to the end of the last cycle more than band_db from the reference.

    The reference comes from a small-signal run of the settled circuit, not from this record.
    A record whose last 5 ns stray more than 0.3 dB from it has not settled and reads 60 ns.
    """
    centres = np.asarray(centres, dtype=float)
    gain_db = np.asarray(gain_db, dtype=float)
    if not np.isfinite(reference_db):
        raise ValueError("reference gain is not finite")
    end = centres[-1] if end is None else end
    period = np.median(np.diff(centres))
    tail = window_mean(centres, gain_db, end - TAIL_NS * 1e-9, end + period)
    if abs(tail - reference_db) > TAIL_GAIN_DB:
        return RUN_END_NS
    after = centres > edge
    off = after & (np.abs(gain_db - reference_db) > band_db)
    if not off.any():
        return 0.0
    last = centres[off][-1] + period / 2
    return min(RUN_END_NS, (last - edge) * 1e9)


def current_settled(transient_mean, operating, tolerance=TAIL_CURRENT):
    """True when a transient's tail current lies within tolerance of the operating point's."""
    if not operating:
        raise ValueError("operating current is zero")
    return abs(transient_mean - operating) <= tolerance * abs(operating)


def bias_settle_ns(time, currents, finals, edge, band=BIAS_BAND, frequency=F0):
    """Time from the edge until the cycle mean of every current stays within band of its final value.

    The collector currents carry the tone, so each is averaged over its own 73.5 GHz cycles
    before it is compared.
    """
    time = np.asarray(time, dtype=float)
    last = edge
    for current, final in zip(currents, finals):
        current = np.asarray(current, dtype=float)
        if current.shape != time.shape:
            raise ValueError("current and time differ in length")
        if not final:
            raise ValueError("final current is zero")
        centres, _, mean = tone_cycles(time, current, frequency, offsets=True)
        period = 1.0 / frequency
        off = (centres > edge) & (np.abs(mean - final) > band * abs(final))
        if off.any():
            last = max(last, centres[off][-1] + period / 2)
    if last >= time[-1] - TAIL_NS * 1e-9:
        return RUN_END_NS
    return (last - edge) * 1e9


def was_off(centres, gain_db, edge, reference_db, depth_db=OFF_GAIN_DB, window_ns=3.0):
    """True when the tone gain before the edge lay at least depth_db under the reference."""
    before = window_mean(centres, gain_db, edge - window_ns * 1e-9, edge)
    return before <= reference_db - depth_db


def p1db_dbm(levels_dbm, gains_db):
    """Input 1 dB compression point from a small-signal level and rising large ones.

    The first level is the small-signal reference. The point is interpolated linearly in input
    power between the two levels that bracket 1 dB of compression, and None is returned where
    no pair brackets it (never compressed by 1 dB, or already past it at the first large level).
    """
    levels = np.asarray(levels_dbm, dtype=float)
    gains = np.asarray(gains_db, dtype=float)
    if levels.ndim != 1 or levels.shape != gains.shape or levels.size < 3:
        raise ValueError("a small-signal level and at least two large ones are needed")
    if not np.all(np.isfinite(gains)):
        raise ValueError("a gain is not finite")
    if not np.all(np.diff(levels) > 0):
        raise ValueError("levels must rise: small signal first")
    compression = gains[0] - gains[1:]
    for k in range(1, compression.size):
        low, high = compression[k - 1], compression[k]
        if low < 1.0 <= high:
            return float(levels[k] + (1.0 - low) / (high - low) * (levels[k + 1] - levels[k]))
    return None


def settled_after(time, currents, finals, start, band=BIAS_BAND):
    """Seconds after start until every current stays within band of its final value, or None."""
    time = np.asarray(time, dtype=float)
    last = start
    for current, final in zip(currents, finals):
        current = np.asarray(current, dtype=float)
        if current.shape != time.shape:
            raise ValueError("current and time differ in length")
        if not final:
            raise ValueError("final current is zero")
        off = (time >= start) & (np.abs(current - final) > band * abs(final))
        if off.any():
            last = max(last, time[off][-1])
    if last >= time[-1]:
        return None
    return last - start
