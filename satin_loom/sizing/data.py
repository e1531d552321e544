"""The integrator's numbers that the sizing takes as given, per kit."""

from .. import cells
from . import SizingError

# LOOP AND INTEGRATOR
CLOCK_HZ = 12e6
PHASE_S = 40e-9  # each of the two non-overlapping phases
ACCURACY = 1e-3  # settled to 0.1 % of the step
LOAD_DIFF_F = 2e-12  # across the outputs
SLEW_SHARE = 0.2  # share of phase 2 that the forward budget gives to slewing

# Differential Vref, which sizing part three takes from the ideal loop and the swing, and the
# largest step of the settling budget, twice Vref (make sizing on 2026-12-21; make sizing fails
# when part three allows another Vref).
VREF_V = {"sky130": 0.171, "sg13g2": 0.102}
STEP_V = {kit: 2 * vref for kit, vref in VREF_V.items()}

# EXTRACTED CAPACITOR ARRAYS
# Group capacitance of cap_integrator (Cs = Ci) and cap_cmfb (Cc = Cr) by process, from the
# caparray bench (make characterise on 2026-12-20, doc/notes/capacitor_array.rst). The MIM
# corner follows the process corner: cap high at ss, low at ff.
GROUP_F = {
    "sky130": {"integrator": {"tt": 625.5e-15, "ss": 709.1e-15, "ff": 548.0e-15},
               "cmfb": {"tt": 207.9e-15, "ss": 236.8e-15, "ff": 181.3e-15}},
    "sg13g2": {"integrator": {"tt": 609.9e-15, "ss": 669.9e-15, "ff": 549.9e-15},
               "cmfb": {"tt": 201.0e-15, "ss": 220.6e-15, "ff": 181.3e-15}},
}

# Wiring and plate parasitics of the two arrays in the extracted netlists (signoff sim
# settlecheck at tt on 2026-12-20), the worse side of each. The summing node carries the top
# plates of Cs and Ci to B, SUB and the driven plates. Each output carries the bottom plates of
# Ci, Cc and Cr to B and SUB, and to the bottom plates of Cs, which the DAC drives in phase 2.
SUMMING_PARASITIC_F = {"sky130": 76.19e-15, "sg13g2": 63.95e-15}
OUTPUT_PARASITIC_F = {"sky130": 50.39e-15, "sg13g2": 62.57e-15}

# Coupling between the two sides in the same netlists: summing node to summing node, and
# output to output (both arrays). A differential signal sees twice each to ground.
SUMMING_COUPLING_F = {"sky130": 9.22e-15, "sg13g2": 11.74e-15}
OUTPUT_COUPLING_F = {"sky130": 19.88e-15, "sg13g2": 37.03e-15}

# Wiring on each output node until the macro is laid out: an estimate, not a figure.
OUTPUT_WIRING_F = 20e-15

# CASCODE AND SETTLING CROSS-CHECK
# Part two sizes the stack. Until then the budget and its cross-check take a plain NMOS cascode
# of the input pair's finger count: model, finger width (um), length (um), fingers.
CASCODE = {"sky130": ("nfet_01v8", 5.0, 0.5, 16), "sg13g2": ("sg13_lv_nmos", 3.75, 0.5, 16)}

# The cross-check transient: ideal tail current, input common mode at the pair's gates (VCMI),
# output common mode (VCM), cascode gate, and the common mode of the input and DAC levels.
SETTLE_CHECK = {
    "sky130": {"itail": 230e-6, "vcmi": 0.8, "vcm": 1.0, "vcasn": 1.25, "input_cm": 0.3},
    "sg13g2": {"itail": 230e-6, "vcmi": 0.55, "vcm": 0.7, "vcasn": 0.8, "input_cm": 0.25},
}


def input_pair(kit):
    """The parameters of the OTA's input pair, pair_input_<kit>, from the cell list."""
    name = f"pair_input_{kit.name}"
    for params in cells.PAIRS.get(kit.name, []):
        if params.cell_name() == name:
            return params
    raise SizingError(f"{kit.name}: no cell {name} in cells.PAIRS")
