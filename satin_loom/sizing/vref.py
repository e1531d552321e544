"""Vref from the ideal loop after its proofs, and the kT/C noise that Cs leaves at that Vref."""

import math

from ..model import ModelError, ProofError
from ..model.loop import Loop
from ..model.proofs import prove
from ..model.spectrum import linear_sqnr_db
from ..model.sweep import sweep
from . import SizingError, data, noise, spec
from .reference import finite
from .settling import worst

# IDEAL LOOP
LOOP = Loop()  # a1 = a2 = b1 = 1, b2 = 2, thresholds at plus and minus Vref/2
SAMPLES = 65536
OSR = 32
TONE_BINS = (67, 331, 853)  # 12.3, 60.6 and 156.2 kHz at 12 MHz; prime bins keep each tone coherent
AMPLITUDES_DB = tuple(-20 + 0.25 * step for step in range(81))
PROOF_DBFS = -6.0

# The largest input in use, in dB of Vref. Above about -2 dBFS the second integrator's peak grows
# fast (3.3 Vref at -2 dBFS against 2.6 at -3) while the SQNR no longer rises, and at the thesis's
# -1.4 dBFS the 60.6 kHz tone has lost 5 dB. The sweep must show this amplitude within IN_USE_DB
# of the three tones' best mean SQNR.
LARGEST_INPUT_DBFS = -3.0
IN_USE_DB = 1.0
SWING_INSIDE = 0.10  # both integrators' peaks stay this far inside the half-swing
VREF_RESOLUTION_V = 1e-3  # data.VREF_V is the allowed Vref rounded down to this

# The sweep's SQNR against equation 2.47 of the reference thesis at one amplitude. A factor of 2
# in noise power is 3 dB, and the linear model reads 0.3 to 1.8 dB high from -12 to -6 dBFS.
CHECK_DBFS = -10.0
CHECK_BOUND_DB = 1.5

NOISE_TEMP_C = 85


def proofs():
    """Both proofs of the ideal loop; ProofError when either fails or cannot be decided."""
    try:
        return prove(LOOP, 10 ** (PROOF_DBFS / 20), TONE_BINS, SAMPLES, OSR)
    except ProofError:
        raise
    except ModelError as error:
        raise ProofError(f"the ideal loop's proofs cannot be made: {error}") from None


def ideal_sweep():
    try:
        return sweep(LOOP, AMPLITUDES_DB, TONE_BINS, SAMPLES, OSR)
    except ModelError as error:
        raise SizingError(f"ideal loop: {error}") from None


# SWING

def shown_swing(kit, part_two):
    """The differential swing (Vpp) that part two's headroom check shows at its worst corner: both
    outputs moved by the check's amplitude, with the gain at the ends within the swing row's 6 dB."""
    try:
        amplitude = finite(part_two["swing_amplitude_v"], "part two's swing_amplitude_v")
        bound = finite(part_two["bounds"]["end_gain_db"], "part two's end_gain_db")
        drops = {corner: finite(row["end_drop_db"], f"part two's {corner} end_drop_db")
                 for corner, row in part_two["corners"].items()}
    except (KeyError, TypeError) as error:
        raise SizingError(f"{kit.name}: part two's result lacks {error}") from None
    missing = [corner for corner in spec.corners(kit) if corner not in drops]
    if missing:
        raise SizingError(f"{kit.name}: part two's result lacks {', '.join(missing)}")
    corner, drop = worst(drops)
    if not drop <= bound:
        raise SizingError(f"{kit.name} {corner}: the gain falls {drop:.2f} dB at part two's swing ends, more than "
                          f"{bound:g} dB, so part two shows no swing")
    return {"corner": corner, "end_drop_db": drop, "vpp": 4 * amplitude}


def row_swing(kit):
    key, value = spec.limit(kit, "swing")
    if key != "min":
        raise SizingError(f"{kit.name}: the swing row has a {key}; a min expected")
    return value


# VREF

def largest_peaks(result, largest_dbfs=LARGEST_INPUT_DBFS):
    """The greatest |y1| and |y2| (Vref) over every tone at every amplitude up to largest_dbfs, each
    with the amplitude and bin where it falls."""
    peaks = {}
    for name in ("peak_y1", "peak_y2"):
        pick = None
        for amplitude, row in zip(result["amplitudes_db"], result[name]):
            if amplitude > largest_dbfs + 1e-9:
                continue
            for tone, value in zip(result["bins"], row):
                finite(value, f"sweep {name} at {amplitude} dBFS, bin {tone}")
                if pick is None or value > pick["vref"]:
                    pick = {"vref": value, "dbfs": amplitude, "bin": tone}
        if pick is None:
            raise SizingError(f"sweep: no amplitude at or under {largest_dbfs} dBFS")
        peaks[name[5:]] = pick
    return peaks


def row_at(result, dbfs):
    """Each tone's SQNR (dB) at one amplitude of the sweep."""
    rows = [row for amplitude, row in zip(result["amplitudes_db"], result["sqnr_db"]) if abs(amplitude - dbfs) < 1e-9]
    if len(rows) != 1:
        raise SizingError(f"sweep: {len(rows)} amplitudes at {dbfs} dBFS; one expected")
    return rows[0]


def mean_sqnr(result):
    """The three tones' SQNR averaged in dB, by amplitude."""
    return {amplitude: sum(row) / len(row) for amplitude, row in zip(result["amplitudes_db"], result["sqnr_db"])}


def check_in_use(result, largest_dbfs=LARGEST_INPUT_DBFS, bound_db=IN_USE_DB):
    """The largest input must stand within bound_db of the best mean SQNR of the sweep."""
    at = sum(row_at(result, largest_dbfs)) / len(result["bins"])
    best_dbfs, best = max(mean_sqnr(result).items(), key=lambda item: item[1])
    if not at >= best - bound_db:
        raise SizingError(f"the mean SQNR at {largest_dbfs} dBFS is {at:.2f} dB, more than {bound_db:g} dB under "
                          f"its best {best:.2f} dB at {best_dbfs} dBFS")
    return {"mean_db": at, "best_db": best, "best_dbfs": best_dbfs}


def allowed_vref(swing_vpp, peak_vref, inside=SWING_INSIDE):
    """The most differential Vref that keeps a peak of peak_vref (in Vref) inside the half-swing."""
    return (1 - inside) * swing_vpp / 2 / peak_vref


def check_vref(kit, vref, allowed):
    if not vref <= allowed:
        raise SizingError(f"{kit.name}: Vref {vref * 1e3:.2f} mV is over the allowed {allowed * 1e3:.2f} mV")


def check_committed(kit, committed, allowed, resolution=VREF_RESOLUTION_V):
    """data.VREF_V, which sets the settling step, must be the allowed Vref rounded down."""
    check_vref(kit, committed, allowed)
    if not allowed - committed < resolution:
        raise SizingError(f"{kit.name}: data.VREF_V is {committed * 1e3:.1f} mV and part three allows "
                          f"{allowed * 1e3:.2f} mV; set it to {math.floor(allowed / resolution) * resolution:.3f} V "
                          f"and run make sizing again")


def check_sqnr(result, dbfs=CHECK_DBFS, bound_db=CHECK_BOUND_DB):
    """The sweep's mean SQNR at one amplitude against the linear model of a step of Vref."""
    at = sum(row_at(result, dbfs)) / len(result["bins"])
    linear = linear_sqnr_db(10 ** (dbfs / 20), result["osr"])
    if not abs(at - linear) <= bound_db:
        raise SizingError(f"the sweep's SQNR at {dbfs} dBFS is {at:.2f} dB against {linear:.2f} dB from the linear "
                          f"model; within {bound_db:g} dB expected")
    return {"dbfs": dbfs, "sweep_db": at, "linear_db": linear, "bound_db": bound_db}


# NOISE

def noise_figures(kit, vref, result, largest_dbfs=LARGEST_INPUT_DBFS):
    """kT/C noise of the drawn Cs at every NOISE_TEMP_C corner, and the peak SNDR it leaves beside
    the ideal SQNR: each tone's SQNR combined with the kT/C SNR at each amplitude in use."""
    rows = {}
    for corner, values in spec.corners(kit).items():
        if values["temp"] != NOISE_TEMP_C:
            continue
        cs = data.GROUP_F[kit.name]["integrator"][values["process"]]
        power = noise.in_band_power(cs, NOISE_TEMP_C, result["osr"])
        sndr, sqnr = {}, {}
        for index, tone in enumerate(result["bins"]):
            best = None
            for amplitude, row in zip(result["amplitudes_db"], result["sqnr_db"]):
                if amplitude > largest_dbfs + 1e-9:
                    continue
                thermal = noise.snr_db(10 ** (amplitude / 20) * vref, cs, NOISE_TEMP_C, result["osr"])
                combined = noise.combined_db(row[index], thermal)
                if best is None or combined > best[1]:
                    best = (amplitude, combined)
                sqnr[str(tone)] = max(sqnr.get(str(tone), -math.inf), row[index])
            sndr[str(tone)] = {"dbfs": best[0], "db": best[1]}
        rows[corner] = {"cs_f": cs, "noise_uv": power ** 0.5 * 1e6,
                        "snr_db": noise.snr_db(10 ** (largest_dbfs / 20) * vref, cs, NOISE_TEMP_C, result["osr"]),
                        "sndr": sndr, "sndr_db": min(entry["db"] for entry in sndr.values()),
                        "sqnr_db": min(sqnr.values())}
    if not rows:
        raise SizingError(f"{kit.name}: no corner at {NOISE_TEMP_C} C")
    corner, value = worst({corner: row["sndr_db"] for corner, row in rows.items()}, largest=False)
    key, row_db = spec.limit(kit, "sndr")
    return {"temp_c": NOISE_TEMP_C, "osr": result["osr"], "corners": rows, "worst": {"corner": corner, "sndr_db": value},
            "row_db": row_db, "met": value >= row_db if key == "min" else value <= row_db}


# PART THREE

def analyse(kit, part_two, proved):
    """Vref, the peaks, the ideal SQNR and the noise of a kit, after the proofs (proved)."""
    result = ideal_sweep()
    shown = shown_swing(kit, part_two)
    row_vpp = row_swing(kit)
    swing_vpp = min(shown["vpp"], row_vpp)
    peaks = largest_peaks(result)
    peak = max(peaks["y1"]["vref"], peaks["y2"]["vref"])
    allowed = allowed_vref(swing_vpp, peak)
    try:
        committed = data.VREF_V[kit.name]
    except KeyError:
        raise SizingError(f"data.VREF_V: no Vref for {kit.name}") from None
    failures = []

    def attempt(check, *arguments):
        try:
            return check(*arguments)
        except SizingError as error:
            failures.append(str(error) if str(error).startswith(kit.name) else f"{kit.name}: {error}")
            return None

    in_use = attempt(check_in_use, result)
    sqnr_check = attempt(check_sqnr, result)
    attempt(check_committed, kit, committed, allowed)
    return {
        "proofs": proved, "proof_dbfs": PROOF_DBFS,
        "loop": {"a1": LOOP.a1, "a2": LOOP.a2, "b1": LOOP.b1, "b2": LOOP.b2, "threshold": LOOP.threshold},
        "sweep": result,
        "largest_dbfs": LARGEST_INPUT_DBFS,
        "in_use": in_use,
        "sqnr_check": sqnr_check,
        "sqnr_peak_db": {str(tone): max(row[index] for row in result["sqnr_db"])
                         for index, tone in enumerate(result["bins"])},
        "sqnr_at_largest_db": dict(zip(map(str, result["bins"]), row_at(result, LARGEST_INPUT_DBFS))),
        "swing": {"shown": shown, "row_vpp": row_vpp, "used_vpp": swing_vpp, "inside": SWING_INSIDE},
        "peaks": peaks,
        "allowed_v": allowed, "vref_v": committed,
        "peaks_v": {name: entry["vref"] * committed for name, entry in peaks.items()},
        "step_v": data.STEP_V[kit.name],
        "noise": noise_figures(kit, committed, result),
        "failures": failures,
    }
