"""kT/C noise of the first integrator after equation 5.3 of the reference thesis."""

import math

from . import SizingError

BOLTZMANN = 1.380649e-23  # J/K
KELVIN = 273.15


def in_band_power(cs, temp_c, osr, b1=1.0):
    """In-band kT/C noise power in V^2 at the input: 2 (1 + b1) k T / (Cs OSR).

    Adaptive Digital Compensation of Analog Circuit Imperfections for Cascaded Delta-Sigma ADCs,
    section 5.1.1, equation 5.3: the sampling capacitor and the DAC path each leave kT/C a side in
    both phases, spread evenly up to fs/2, and OSR keeps 1/OSR of it.
    """
    for name, value in (("cs", cs), ("osr", osr)):
        if not value > 0 or not math.isfinite(value):
            raise SizingError(f"{name}: {value!r}; a positive number expected")
    kelvin = temp_c + KELVIN
    if not kelvin > 0:
        raise SizingError(f"temp_c: {temp_c!r} is below absolute zero")
    if not b1 >= 0:
        raise SizingError(f"b1: {b1!r}; a DAC coefficient of 0 or more expected")
    return 2 * (1 + b1) * BOLTZMANN * kelvin / (cs * osr)


def snr_db(amplitude, cs, temp_c, osr, b1=1.0):
    """Signal-to-kT/C-noise ratio in dB of a sine of the given peak amplitude at the input."""
    if not amplitude > 0:
        raise SizingError(f"amplitude: {amplitude!r}; a positive peak expected")
    return 10 * math.log10(amplitude ** 2 / 2 / in_band_power(cs, temp_c, osr, b1))


def combined_db(*ratios_db):
    """Ratio in dB of uncorrelated noise sources added, each given as signal over its noise."""
    if not ratios_db:
        raise SizingError("no noise ratios to combine")
    return -10 * math.log10(sum(10 ** (-ratio / 10) for ratio in ratios_db))
