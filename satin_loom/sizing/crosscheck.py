"""Transient cross-check of the settling budget at tt and ss_hot (DR21)."""

import math
from pathlib import Path

from ..netlist.settle_check import STRETCHED_PHASE_S
from . import SizingError
from .data import STEP_V
from .spice import figures

BENCH = "settlecheck"
CORNERS = ("tt", "ss_hot")
BOUND = 0.05  # predicted / measured - 1, either way
TIMES = ("t_rise_ns", "t_fall_ns")
STEPS = ("step_rise_v", "step_fall_v")

# A measured increment this far from the nominal step means that the run did not integrate the
# step it was given (a dead loop, a swapped level or another kit's run).
STEP_TOLERANCE = 0.05

# The bench centres the band on the value at the end of the stretched phase 2. A settling time
# past half of that phase leaves the value in doubt.
SETTLED_BY_NS = STRETCHED_PHASE_S * 1e9 / 2


def run_log(runs, corner):
    """The ngspice log that signoff sim leaves for the bench at one corner."""
    return Path(runs) / f"{BENCH}_{corner}" / "spec" / BENCH / corner / "run.log"


def measure(kit, runs):
    """corner -> {"rise_s", "fall_s", "step_rise_v", "step_fall_v"} read from the settlecheck runs
    under runs (build/<kit>/runs) at tt and ss_hot."""
    if kit.name not in STEP_V:
        raise SizingError(f"STEP_V: no step for {kit.name}")
    step = STEP_V[kit.name]
    result = {}
    for corner in CORNERS:
        path = run_log(runs, corner)
        if not path.is_file():
            raise SizingError(f"{path}: no such file; run signoff sim signoff/ota_{kit.name}.toml {BENCH} "
                              f"--corner {corner} --out {Path(runs) / f'{BENCH}_{corner}'}")
        values = figures(path.read_text(), TIMES + STEPS, where=str(path))

        for name, sign in zip(STEPS, (1, -1)):
            if abs(values[name] / (sign * step) - 1) > STEP_TOLERANCE:
                raise SizingError(f"{path}: {name} = {values[name]:g} V; {sign * step:+g} V within "
                                  f"{STEP_TOLERANCE:.0%} expected")
        for name in TIMES:
            if not 0 < values[name] < SETTLED_BY_NS:
                raise SizingError(f"{path}: {name} = {values[name]:g} ns; between 0 and {SETTLED_BY_NS:g} ns "
                                  "expected, so that the window's final value is the settled one")

        result[corner] = {"rise_s": values["t_rise_ns"] * 1e-9, "fall_s": values["t_fall_ns"] * 1e-9,
                          "step_rise_v": values["step_rise_v"], "step_fall_v": values["step_fall_v"]}
    return result


def compare(kit, runs, predict):
    """The measured settling times against predict(corner) in seconds.

    Returns {"corners": corner -> {"rise_s", "fall_s", "measured_s" (the later of the two),
    "predicted_s", "disagreement" (predicted / measured - 1)}, "worst_corner", "largest"
    (the largest |disagreement|)}. The first corner wins a tie.
    """
    rows = {}
    for corner, measured in measure(kit, runs).items():
        later = max(measured["rise_s"], measured["fall_s"])
        predicted = predict(corner)
        if isinstance(predicted, bool) or not isinstance(predicted, (int, float)) or not math.isfinite(predicted) \
                or predicted <= 0:
            raise SizingError(f"{kit.name} {corner}: predicted settling time {predicted!r}; "
                              "a positive finite number of seconds expected")
        rows[corner] = {"rise_s": measured["rise_s"], "fall_s": measured["fall_s"], "measured_s": later,
                        "predicted_s": float(predicted), "disagreement": predicted / later - 1}

    worst = None
    for corner, row in rows.items():
        if worst is None or abs(row["disagreement"]) > abs(rows[worst]["disagreement"]):
            worst = corner
    return {"corners": rows, "worst_corner": worst, "largest": abs(rows[worst]["disagreement"])}


def within(disagreement, bound=BOUND):
    """True when |disagreement| is at most the bound."""
    for name, value in (("disagreement", disagreement), ("bound", bound)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SizingError(f"{name}: {value!r}; a finite number expected")
    if bound <= 0:
        raise SizingError(f"bound: {bound!r}; a positive number expected")
    return abs(disagreement) <= bound
