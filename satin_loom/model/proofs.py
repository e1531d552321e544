"""The ideal loop's two proofs: the quantizer's static gain, and its NTF through the exact identity."""

import math

import numpy as np

from . import ModelError, ProofError
from .loop import quantize, run, tones

NO_OVERLOAD = 1.5  # y2 uniform over plus and minus this, in Vref
GAIN_BOUND = 1e-9
IDENTITY_BOUND = 1e-9  # rounding error, in Vref
NTF_BOUND_DB = 0.1
NTF_POINTS = 64  # in-band frequencies at which the fitted NTF is compared
SCAN_POINTS = 3001  # grid that brackets the quantizer's steps before bisection
BISECTIONS = 60


# QUANTIZER GAIN

def steps(loop, span=NO_OVERLOAD):
    """Inputs in (-span, span) at which the quantizer's output changes, each to rounding error."""
    grid = np.linspace(-span, span, SCAN_POINTS)
    levels = quantize(loop, grid)
    found = []
    for index in np.flatnonzero(np.diff(levels)):
        low, high = grid[index], grid[index + 1]
        for _ in range(BISECTIONS):
            middle = (low + high) / 2
            if quantize(loop, middle) == levels[index]:
                low = middle
            else:
                high = middle
        found.append(high)
    return found


def quantizer_gain(loop, span=NO_OVERLOAD):
    """k = E[v^2] / E[v y2] for y2 uniform over plus and minus span, integrated piece by piece
    between the quantizer's steps. It is the gain that leaves q = v - k y2 uncorrelated with v."""
    edges = [-span, *steps(loop, span), span]
    power = correlation = 0.0
    for low, high in zip(edges, edges[1:]):
        level = float(quantize(loop, (low + high) / 2))
        power += level ** 2 * (high - low)
        correlation += level * (high ** 2 - low ** 2) / 2
    if correlation == 0:
        raise ModelError("quantizer_gain: the quantizer's output is uncorrelated with its input")
    return power / correlation


# NTF

def identity_residual(u, result, gain):
    """Largest |v[n] - u[n-2] - (q[n] - 2 q[n-1] + q[n-2])| with q = v - k y2 and zero history."""
    v, y2 = result["v"], result["y2"]
    q = v - gain * y2
    pad = np.zeros((v.shape[0], 2))
    q_padded = np.hstack([pad, q])
    u_padded = np.hstack([pad, u])
    shaped = q_padded[:, 2:] - 2 * q_padded[:, 1:-1] + q_padded[:, :-2]
    return float(np.max(np.abs(v - u_padded[:, :-2] - shaped)))


def fitted_ntf(u, v, q):
    """The loop's own second-order form (equation 2.35 of the reference thesis) fitted to one run:
    v[n] = -c1 v[n-1] - c2 v[n-2] + b0 q[n] + b1 q[n-1] + b2 q[n-2] + g u[n-2]. Returns the
    numerator (b0, b1, b2) and denominator (1, c1, c2) of the NTF."""
    columns = np.column_stack([-v[1:-1], -v[:-2], q[2:], q[1:-1], q[:-2], u[:-2]])
    solution, _, rank, _ = np.linalg.lstsq(columns, v[2:], rcond=None)
    if rank < columns.shape[1]:
        raise ModelError(f"fitted_ntf: rank {rank} of {columns.shape[1]}; the run cannot decide the NTF")
    c1, c2, b0, b1, b2, _ = solution
    return (b0, b1, b2), (1.0, c1, c2)


def ntf_error_db(u, result, gain, osr):
    """Largest in-band difference in dB between each run's fitted NTF and (1 - z^-1)^2."""
    v, q = result["v"], result["v"] - gain * result["y2"]
    omega = math.pi / osr * np.arange(1, NTF_POINTS + 1) / NTF_POINTS
    z = np.exp(-1j * omega)
    ideal = 20 * np.log10(np.abs((1 - z) ** 2))
    worst = 0.0
    for row in range(v.shape[0]):
        numerator, denominator = fitted_ntf(u[row], v[row], q[row])
        fitted = np.polyval(numerator[::-1], z) / np.polyval(denominator[::-1], z)
        worst = max(worst, float(np.max(np.abs(20 * np.log10(np.abs(fitted)) - ideal))))
    return worst


# BOTH PROOFS

def judge(figures):
    """Each proof that its figures fail, in words."""
    failures = []
    if not abs(figures["quantizer_gain"] - 1) <= GAIN_BOUND:
        failures.append(f"quantizer gain k = E[v^2] / E[v y2] is {figures['quantizer_gain']:.12f}; 1 within "
                        f"{GAIN_BOUND:g} expected")
    if not figures["identity_residual"] <= IDENTITY_BOUND:
        failures.append(f"v[n] - u[n-2] differs from q[n] - 2 q[n-1] + q[n-2] by up to "
                        f"{figures['identity_residual']:.3g} Vref; at most {IDENTITY_BOUND:g} expected")
    if not figures["ntf_error_db"] <= NTF_BOUND_DB:
        failures.append(f"the in-band NTF differs from (1 - z^-1)^2 by up to {figures['ntf_error_db']:.3f} dB; "
                        f"at most {NTF_BOUND_DB:g} dB expected")
    return failures


def prove(loop, amplitude, bins, samples, osr):
    """Both proofs on the loop driven by sines of one amplitude (Vref) at each bin. Returns the
    figures, or raises ProofError naming each proof that fails."""
    gain = quantizer_gain(loop)
    u = tones([amplitude], bins, samples)
    result = run(loop, u)
    for name in ("v", "y1", "y2"):
        if not np.all(np.isfinite(result[name])):
            raise ProofError(f"the loop's {name} leaves the finite numbers; no proof can be made")
    figures = {"quantizer_gain": float(gain), "identity_residual": identity_residual(u, result, gain),
               "ntf_error_db": ntf_error_db(u, result, gain, osr), "amplitude": amplitude,
               "bins": [int(item) for item in bins], "samples": samples}
    failures = judge(figures)
    if failures:
        raise ProofError("the ideal loop fails its proofs: " + "; ".join(failures))
    return figures
