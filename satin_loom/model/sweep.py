"""The ideal loop over input amplitude at fixed tones: SQNR and both integrators' peaks."""

import numpy as np

from . import ModelError
from .loop import run, tones
from .spectrum import sqnr_db

CHUNK_RUNS = 48  # runs held in memory at once, about 75 MB at 65,536 samples


def sweep(loop, amplitudes_db, bins, samples, osr):
    """SQNR (dB) and the peak |y1| and |y2| (Vref) of every amplitude (dBFS, full scale Vref) and
    tone bin, each as a list over amplitudes of lists over bins."""
    amplitudes_db = [float(value) for value in amplitudes_db]
    if not amplitudes_db or any(not np.isfinite(value) or value > 0 for value in amplitudes_db):
        raise ModelError(f"sweep: amplitudes {amplitudes_db}; finite dBFS at or under 0 expected")
    bins = [int(value) for value in bins]
    amplitudes = 10 ** (np.asarray(amplitudes_db) / 20)
    rows = [(amplitude, tone) for amplitude in amplitudes for tone in bins]
    sqnr, peak1, peak2 = [], [], []
    for start in range(0, len(rows), CHUNK_RUNS):
        chunk = rows[start:start + CHUNK_RUNS]
        u = np.vstack([tones([amplitude], [tone], samples) for amplitude, tone in chunk])
        result = run(loop, u)
        for name in ("v", "y1", "y2"):
            if not np.all(np.isfinite(result[name])):
                raise ModelError(f"sweep: the loop's {name} leaves the finite numbers")
        sqnr += sqnr_db(result["v"], [tone for _, tone in chunk], osr).tolist()
        peak1 += np.max(np.abs(result["y1"]), axis=1).tolist()
        peak2 += np.max(np.abs(result["y2"]), axis=1).tolist()

    def grid(values):
        return [values[index:index + len(bins)] for index in range(0, len(values), len(bins))]

    return {"amplitudes_db": amplitudes_db, "bins": bins, "samples": samples, "osr": osr,
            "sqnr_db": grid(sqnr), "peak_y1": grid(peak1), "peak_y2": grid(peak2)}
