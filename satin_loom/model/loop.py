"""Difference equations of the second-order loop with its tri-level quantizer."""

import math
from dataclasses import dataclass, fields

import numpy as np

from . import ModelError


@dataclass(frozen=True)
class Loop:
    """Coefficients of the loop and the quantizer's thresholds, in units of Vref. The DAC levels
    are -Vref, 0 and +Vref."""
    a1: float = 1.0
    a2: float = 1.0
    b1: float = 1.0
    b2: float = 2.0
    threshold: float = 0.5

    def __post_init__(self):
        for field in fields(self):
            value = getattr(self, field.name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
                    or value <= 0:
                raise ModelError(f"Loop {field.name}: {value!r}; a positive finite number expected")
        if not self.threshold < 1:
            raise ModelError(f"Loop threshold: {self.threshold!r}; under the DAC level 1 expected")


def quantize(loop, y2):
    """Tri-level quantizer: +1 at or over the threshold, -1 at or under minus it, else 0."""
    y2 = np.asarray(y2, dtype=float)
    return np.where(y2 >= loop.threshold, 1.0, np.where(y2 <= -loop.threshold, -1.0, 0.0))


def run(loop, inputs):
    """The loop driven by each row of inputs (runs x samples, units of Vref) from discharged
    integrators (section 2.5.4 of the reference thesis). Returns v, y1 and y2, each runs x samples:
        y1[n] = y1[n-1] + a1 (u[n-1] - b1 v[n-1])
        y2[n] = y2[n-1] + a2 (y1[n-1] - b2 v[n-1])
        v[n] = Q(y2[n])
    """
    u = np.atleast_2d(np.asarray(inputs, dtype=float))
    if u.ndim != 2 or u.shape[1] < 3:
        raise ModelError(f"inputs of shape {np.shape(inputs)}; runs x samples with 3 samples or more expected")
    if not np.all(np.isfinite(u)):
        raise ModelError("inputs: a value that is not finite")
    runs, samples = u.shape
    v, y1, y2 = (np.zeros((runs, samples), order="F") for _ in range(3))  # columns written in turn
    for n in range(1, samples):
        y1[:, n] = y1[:, n - 1] + loop.a1 * (u[:, n - 1] - loop.b1 * v[:, n - 1])
        y2[:, n] = y2[:, n - 1] + loop.a2 * (y1[:, n - 1] - loop.b2 * v[:, n - 1])
        v[:, n] = quantize(loop, y2[:, n])
    return {"v": v, "y1": y1, "y2": y2}


def tones(amplitudes, bins, samples):
    """Coherent sines, one row per (amplitude, bin) with the bins varying fastest."""
    amplitudes = np.asarray(amplitudes, dtype=float)
    bins = np.asarray(bins)
    if amplitudes.ndim != 1 or bins.ndim != 1 or not amplitudes.size or not bins.size:
        raise ModelError("tones: one or more amplitudes and bins expected")
    if np.any(bins <= 0) or np.any(bins >= samples // 2) or np.any(bins != np.round(bins)):
        raise ModelError(f"tones: bins {bins.tolist()}; whole numbers between 0 and {samples // 2} expected")
    n = np.arange(samples)
    phase = 2 * np.pi * np.outer(np.tile(bins, amplitudes.size), n) / samples
    return np.repeat(amplitudes, bins.size)[:, None] * np.sin(phase)
