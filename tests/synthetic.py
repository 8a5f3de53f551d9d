import numpy as np

F0 = 73.5e9
EDGE = 5e-9
END = 60e-9
SOURCE = 6.32e-3


def uneven_time(end=END, seed=1):
    generator = np.random.default_rng(seed)
    steps = generator.uniform(0.4e-12, 0.7e-12, int(end / 0.4e-12) + 10)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time[time <= end]


def recovery(time, reference_db, depth_db, tau, off_db=None, edge=EDGE):
    """Gain in dB: off_db below the reference before the edge, then depth_db exp(-t/tau) short of it."""
    after = time >= edge
    gain = np.full_like(time, reference_db - (off_db if off_db is not None else depth_db))
    gain[after] = reference_db - depth_db * np.exp(-(time[after] - edge) / tau)
    return gain


def tone(time, gain_db, source=SOURCE):
    """Source EMF and output voltage whose transducer gain follows gain_db."""
    phase = 2 * np.pi * F0 * time
    emf = source * np.sin(phase)
    output = 0.5 * source * 10 ** (gain_db / 20) * np.sin(phase + 0.7)
    return emf, output
