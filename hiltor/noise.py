import math

BOLTZMANN = 1.380649e-23
T0 = 290.0


def noise_factor(input_noise_density, source_resistance=50.0):
    """Noise factor from the input-referred noise of a run whose source resistor is noiseless.

    ngspice refers the output noise to the source EMF (V/sqrt(Hz)). The DUT's share is all of
    it, since the source resistor and the output load are noisy=0, and the source's own
    share is taken at 290 K whatever the simulation temperature.
    """
    density = float(input_noise_density)
    if not math.isfinite(density) or density < 0:
        raise ValueError(f"input noise density {input_noise_density!r} is not a finite positive number")
    if source_resistance <= 0:
        raise ValueError("source resistance must be positive")
    return 1 + density ** 2 / (4 * BOLTZMANN * T0 * source_resistance)


def noise_figure_db(input_noise_density, source_resistance=50.0):
    return 10 * math.log10(noise_factor(input_noise_density, source_resistance))
