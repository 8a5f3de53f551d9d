import math
from dataclasses import dataclass, field

import numpy as np

from hiltor.noise import T0

COMPRESSION_DB = 1.0
SETTLE_BAND = 0.05
KELVIN = 273.15


# TWO-PORTS IN ADMITTANCE FORM
def admittance(matrix):
    y = np.asarray(matrix, dtype=complex)
    if y.shape != (2, 2):
        raise ValueError(f"a block needs a 2 by 2 admittance matrix, not {y.shape}")
    if not np.all(np.isfinite(y)):
        raise ValueError("the admittance matrix is not finite")
    return y


def output_admittance(y, source):
    return y[1, 1] - y[0, 1] * y[1, 0] / (y[0, 0] + source)


def available_gain(y, source):
    """Available power at the output over that of the source, for a source admittance."""
    output = output_admittance(y, source)
    if source.real <= 0 or output.real <= 0:
        raise ValueError("available gain needs a lossy source and a lossy output")
    return abs(y[1, 0]) ** 2 * source.real / (abs(y[0, 0] + source) ** 2 * output.real)


def transducer_gain(y, source, load):
    determinant = (y[0, 0] + source) * (y[1, 1] + load) - y[0, 1] * y[1, 0]
    return 4 * source.real * load.real * abs(y[1, 0]) ** 2 / abs(determinant) ** 2


def passive_noise_factor(gain, kelvin):
    """A passive two-port at one temperature: F = 1 + (T / T0)(1 / G_A - 1)."""
    if not 0 < gain <= 1 + 1e-9:
        raise ValueError(f"a passive block cannot have an available gain of {gain}")
    return 1 + kelvin / T0 * (1 / gain - 1)


# BLOCKS AND THEIR CASCADE
@dataclass(frozen=True)
class Block:
    name: str
    y: np.ndarray
    noise_factor: float = 1.0  # with the source it sees in the path
    ip1db_w: float = math.inf  # own input 1 dB point, available power

    def __post_init__(self):
        object.__setattr__(self, "y", admittance(self.y))
        if not (math.isfinite(self.noise_factor) and self.noise_factor >= 1 - 1e-9):
            raise ValueError(f"{self.name}: noise factor {self.noise_factor} is below 1 or not finite")
        if not self.ip1db_w > 0:
            raise ValueError(f"{self.name}: compression point must be positive")


@dataclass
class Cascade:
    gain: float
    noise_factor: float
    ip1db_w: float
    gains: list = field(default_factory=list)
    source_admittances: list = field(default_factory=list)

    @property
    def gain_db(self):
        return 10 * math.log10(self.gain)

    @property
    def nf_db(self):
        return 10 * math.log10(self.noise_factor)

    @property
    def ip1db_dbm(self):
        return 10 * math.log10(self.ip1db_w * 1e3)


def cascade(blocks, source=1 / 50, load=1 / 50):
    """Friis cascade: available gains up to the last block, its transducer gain into the load.

    Each block's source is the previous block's output admittance, so the product is the
    transducer gain of the whole path.
    """
    if not blocks:
        raise ValueError("no blocks")
    source = complex(source)
    load = complex(load)
    gain = 1.0
    factor = 1.0
    inverse_ip1 = 0.0
    gains = []
    sources = []
    for index, block in enumerate(blocks):
        sources.append(source)
        last = index == len(blocks) - 1
        own = transducer_gain(block.y, source, load) if last else available_gain(block.y, source)
        factor += (block.noise_factor - 1) / gain
        inverse_ip1 += gain / block.ip1db_w
        gain *= own
        gains.append(own)
        source = output_admittance(block.y, source)
    values = [gain, factor, inverse_ip1]
    if not all(math.isfinite(value) for value in values) or gain <= 0:
        raise ValueError("the cascade is not finite")
    return Cascade(gain, factor, 1 / inverse_ip1 if inverse_ip1 > 0 else math.inf, gains, sources)


# COMPRESSION
def rapp_compression(power_w, ip1db_w):
    """Power gain factor of a smooth limiter whose gain falls 1 dB at ip1db_w.

    A Rapp limiter of order 1 in amplitude: gain 1 / (1 + P / P_sat) in power.
    """
    saturation = ip1db_w / (10 ** (COMPRESSION_DB / 10) - 1)
    return 1 / (1 + np.asarray(power_w, dtype=float) / saturation)


def compression_curve(blocks, powers_w, source=1 / 50, load=1 / 50):
    """Gain in dB of the cascade at each input power, every block compressing on its own input."""
    small = cascade(blocks, source, load)
    power = np.asarray(powers_w, dtype=float)
    gain = np.ones_like(power)
    for block, own in zip(blocks, small.gains):
        factor = rapp_compression(power * gain, block.ip1db_w) if math.isfinite(block.ip1db_w) else 1.0
        gain = gain * own * factor
    return 10 * np.log10(gain)


def own_ip1db_w(powers_w, compression_db):
    """A stage's input 1 dB point from its own compression at rising input powers.

    Interpolated in power between the levels that bracket 1 dB. Below 1 dB at every level, the
    slope of compression against power (third order) is extrapolated from the highest level.
    """
    powers = np.asarray(powers_w, dtype=float)
    compression = np.asarray(compression_db, dtype=float)
    if powers.ndim != 1 or powers.shape != compression.shape or powers.size < 2:
        raise ValueError("at least two levels are needed")
    if not (np.all(np.isfinite(powers)) and np.all(np.isfinite(compression))):
        raise ValueError("a level or a compression is not finite")
    if np.any(np.diff(powers) <= 0):
        raise ValueError("levels must rise")
    for k in range(1, powers.size):
        low, high = compression[k - 1], compression[k]
        if low < COMPRESSION_DB <= high:
            return float(powers[k - 1] + (COMPRESSION_DB - low) / (high - low) * (powers[k] - powers[k - 1]))
    if compression[0] >= COMPRESSION_DB:
        raise ValueError("already compressed by 1 dB at the lowest level")
    slope = compression[-1] / powers[-1]
    if slope <= 0:
        return math.inf
    return COMPRESSION_DB / slope


# SETTLING
def single_pole(impedance_low, impedance_high, frequency_high):
    """Resistance and time constant of R / (1 + j w tau) from two frequencies, the first near DC."""
    resistance = impedance_low.real
    if resistance <= 0:
        raise ValueError("the low-frequency impedance must be resistive and positive")
    tau = (resistance / impedance_high).imag / (2 * math.pi * frequency_high)
    return resistance, tau


def settle_time(tau, initial_error, band=SETTLE_BAND):
    """Time for a first-order error to fall from initial_error into the band."""
    error = abs(initial_error)
    if error <= band:
        return 0.0
    return tau * math.log(error / band)


def thermal_error(rise_kelvin, current_per_kelvin, current):
    """Fraction by which a stage current, released cold, starts off its hot settled value."""
    return rise_kelvin * current_per_kelvin / current
