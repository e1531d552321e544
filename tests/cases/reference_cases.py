"""Made-up biasop results for the reference budget, laid out as signoff sim leaves them."""

import json

from satin_loom.sizing import reference, spec

CORE_A = 5e-6
BIAS_A = 15e-6
GM5_R = 1.1  # between the square-law 1 and the weak-inversion ln 4 at K = 4
SCALE_AT = 44  # tail factor at which the given tail and gm hold

# Settling of the made-up predict: 40 ns at 2 mS, inversely with gm
SETTLE_K = 40e-9 * 2e-3


def points(tail, gm, scaled=True):
    """The grid's points: tail and gm in proportion to the factor, or the same at every factor."""
    result = []
    for n in reference.GRID:
        share = n / SCALE_AT if scaled else 1.0
        result.append({"n": n, "tail_a": tail * share, "gm_s": gm * share, "vcmi_v": 0.8,
                       "gm_id": gm / (tail / 2), "tail_vds_v": 0.25})
    return result


def entry(tail, gm, ohms=11e3, scaled=True, gm5_r=GM5_R):
    return {"element_ohm": ohms, "core_a": [CORE_A, CORE_A], "output_a": CORE_A, "bias_a": BIAS_A,
            "gm5_s": gm5_r / ohms, "element_v": CORE_A * ohms, "element": {}, "points": points(tail, gm, scaled)}


def write_runs(folder, kit_name, values, ratios=None):
    """values[candidate][corner] -> entry; one biasop.json per corner under folder, at K = 4 or
    at ratios[corner]."""
    for corner, fields in spec.corners(kit_name).items():
        ratio = (ratios or {}).get(corner, reference.RATIO)
        result = {"kit": kit_name, "corner": corner, **fields, "bench": {"ratio": ratio},
                  "candidates": {candidate: values[candidate][corner] for candidate in reference.CANDIDATES}}
        path = reference.run_file(folder, corner)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(result, indent=1))
    return folder


def uniform(kit_name, tail, gm, ohms=11e3, scaled=True):
    """Every candidate and corner alike."""
    corners = spec.corners(kit_name)
    return {candidate: {corner: entry(tail, gm, ohms, scaled) for corner in corners}
            for candidate in reference.CANDIDATES}


def fixed_predict(times, gm_at=2e-3, default=30e-9):
    """Settling by corner name at gm_at, inversely with gm."""
    return lambda corner, tail, gm: times.get(corner, default) * gm_at / gm


def gm_predict(corner, tail, gm):
    return SETTLE_K / gm


# Supply terms other than the tail on SKY130, by hand: bias branches 15, start-up 1, two cascode
# branches of 5, VCMI buffer 10 and switch charge 20 uA. The tail adds 1/32 for the VCMI replica
# and 1/64 for the load replica.
SKY130_FIXED_A = 15e-6 + 1e-6 + 10e-6 + 10e-6 + 20e-6
TAIL_SHARE = 1 + 1 / 32 + 1 / 64


def tail_for_supply(supply_a):
    return (supply_a - SKY130_FIXED_A) / TAIL_SHARE
