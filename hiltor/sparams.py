import numpy as np
import skrf

F0 = 73.5e9
BAND = (71e9, 76e9)
STABILITY_SPAN = (1e9, 150e9)


def read_wrdata(path, nports):
    """Read an n-port table written by `wrdata FILE S_1_1 S_1_2 ... S_n_n`.

    wrdata writes the frequency before each complex vector, so every vector takes three
    columns (f, re, im), in row-major order of the matrix.
    """
    table = np.loadtxt(path, ndmin=2)
    columns = 3 * nports * nports
    if table.shape[1] != columns:
        raise ValueError(f"{path}: {table.shape[1]} columns, expected {columns} for {nports} ports")
    if table.shape[0] < 2:
        raise ValueError(f"{path}: fewer than two frequency points")
    frequency = table[:, 0]
    for k in range(nports * nports):
        if not np.allclose(table[:, 3 * k], frequency):
            raise ValueError(f"{path}: frequency columns disagree")
    s = np.empty((len(frequency), nports, nports), dtype=complex)
    for k in range(nports * nports):
        row, col = divmod(k, nports)
        s[:, row, col] = table[:, 3 * k + 1] + 1j * table[:, 3 * k + 2]
    if not np.all(np.isfinite(s)):
        raise ValueError(f"{path}: non-finite S-parameters")
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=s, z0=50)


def _index_at(network, frequency):
    f = network.frequency.f
    index = int(np.argmin(np.abs(f - frequency)))
    step = np.min(np.diff(f)) if len(f) > 1 else 0.0
    if abs(f[index] - frequency) > 0.01 * step:
        raise ValueError(f"{frequency / 1e9:g} GHz is not on the frequency grid")
    return index


def _span(network, span):
    f = network.frequency.f
    mask = (f >= span[0] - 1.0) & (f <= span[1] + 1.0)
    if not mask.any():
        raise ValueError(f"no points between {span[0] / 1e9:g} and {span[1] / 1e9:g} GHz")
    if f[mask][0] > span[0] + 1e6 or f[mask][-1] < span[1] - 1e6:
        raise ValueError(f"data does not cover {span[0] / 1e9:g} to {span[1] / 1e9:g} GHz")
    return mask


def transfer_db(network, to_port, from_port, frequency=F0):
    """|S(to, from)| in dB at one frequency; ports count from 1."""
    index = _index_at(network, frequency)
    return float(network.s_db[index, to_port - 1, from_port - 1])


def lowest_transfer_db(network, to_port, from_port, band=BAND):
    """Lowest |S(to, from)| in dB over the band."""
    mask = _span(network, band)
    return float(np.min(network.s_db[mask, to_port - 1, from_port - 1]))


def worst_return_loss_db(network, port=1, band=BAND):
    """Smallest return loss (-20 log |Sii|) over the band."""
    mask = _span(network, band)
    return float(np.min(-network.s_db[mask, port - 1, port - 1]))


def two_port(network, ports=(1, 2)):
    """The two-port between `ports`, every other port terminated in its own z0."""
    if network.nports == 2 and tuple(ports) == (1, 2):
        return network
    return network.subnetwork([p - 1 for p in ports])


def k_min(network, span=STABILITY_SPAN):
    """Lowest Rollett K over the span."""
    mask = _span(network, span)
    return float(np.min(network.stability[mask]))


def b_factor(network):
    """B = 1 + |S11|^2 - |S22|^2 - |det S|^2 of a two-port, at every frequency.

    scikit-rf gives K but not this auxiliary condition, so it is written here.
    """
    s = network.s
    det = s[:, 0, 0] * s[:, 1, 1] - s[:, 0, 1] * s[:, 1, 0]
    return 1 + np.abs(s[:, 0, 0]) ** 2 - np.abs(s[:, 1, 1]) ** 2 - np.abs(det) ** 2


def b_min(network, span=STABILITY_SPAN):
    mask = _span(network, span)
    return float(np.min(b_factor(network)[mask]))
