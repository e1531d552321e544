"""In-band SQNR of the loop's output, and the linear model's figure to compare it with."""

import math

import numpy as np

from . import ModelError

DC_BINS = 2  # bins 0 and 1 carry the Hann window's DC leakage
SIGNAL_HALF = 3  # bins each side of the tone that hold its Hann main lobe


def band_edge(samples, osr):
    """The last bin of the signal band, fs / (2 OSR)."""
    if not osr >= 1 or samples % (2 * osr):
        raise ModelError(f"OSR {osr!r} with {samples} samples; a divisor of samples / 2 expected")
    return samples // (2 * osr)


def sqnr_db(v, bins, osr):
    """SQNR in dB of each row of v (runs x samples) with its tone at bins[row]: the tone's main
    lobe against every other bin of the band from DC_BINS up, under a Hann window."""
    v = np.atleast_2d(np.asarray(v, dtype=float))
    bins = np.asarray(bins)
    if bins.shape != (v.shape[0],):
        raise ModelError(f"sqnr_db: {bins.size} bins for {v.shape[0]} runs")
    edge = band_edge(v.shape[1], osr)
    if np.any(bins - SIGNAL_HALF < DC_BINS) or np.any(bins + SIGNAL_HALF > edge):
        raise ModelError(f"sqnr_db: tone bins {bins.tolist()} leave the band {DC_BINS}..{edge}")
    power = np.abs(np.fft.rfft(v * np.hanning(v.shape[1]), axis=1)[:, :edge + 1]) ** 2
    rows = np.arange(v.shape[0])
    signal = sum(power[rows, bins + offset] for offset in range(-SIGNAL_HALF, SIGNAL_HALF + 1))
    noise = power[:, DC_BINS:].sum(axis=1) - signal
    if np.any(noise <= 0) or np.any(signal <= 0) or not np.all(np.isfinite(power)):
        raise ModelError("sqnr_db: no signal or no noise in band")
    return 10 * np.log10(signal / noise)


def linear_sqnr_db(amplitude, osr, step=1.0):
    """SQNR of a sine of this peak amplitude under a white uniform quantization error of the given
    step, shaped by (1 - z^-1)^2 and kept up to fs / (2 OSR): equation 2.47 of the reference
    thesis, P = (2 sigma^2 / pi) (3 pi / OSR - 4 sin(pi / OSR) + sin(2 pi / OSR) / 2)."""
    if not amplitude > 0 or not step > 0 or not osr >= 1:
        raise ModelError(f"linear_sqnr_db: amplitude {amplitude!r}, step {step!r}, OSR {osr!r}")
    sigma2 = step ** 2 / 12
    edge = math.pi / osr
    shaped = 3 * edge - 4 * math.sin(edge) + math.sin(2 * edge) / 2  # loses six of 16 digits at OSR 32
    noise = 2 * sigma2 / math.pi * shaped
    return 10 * math.log10(amplitude ** 2 / 2 / noise)
