"""The cells that each kit signs off."""

from .primitives.abba_pair import PairParams
from .primitives.capacitor_array import ArrayParams
from .primitives.cascode_mirror import MirrorParams

# The input pair of the OTA: about 2.3 mS at a gm/Id near 20 takes some 115 uA a side.
# SKY130 nfet_01v8_lvt reaches gm/Id 20 at 1.4 uA/um at L = 0.35 um, so 80 um (16 x 5 um);
# IHP sg13_lv_nmos does at L = 0.25 um with 40 um (16 x 2.5 um), the width of the settling study.
PAIRS = {
    "sky130": [
        PairParams("sky130", "nmos", 5.0, 0.35, 16, dummies=1, rows=2, flavour="lvt", name="pair_input_sky130"),
        PairParams("sky130", "nmos", 1.0, 0.35, 4, dummies=1, rows=1, flavour="lvt", name="pair_small_n_sky130"),
        PairParams("sky130", "pmos", 1.0, 0.5, 8, dummies=1, rows=2, name="pair_small_p_sky130"),
        PairParams("sky130", "pmos", 2.0, 0.35, 4, dummies=2, rows=1, flavour="lvt", name="pair_wide_p_sky130"),
        PairParams("sky130", "nmos", 0.42, 0.15, 4, dummies=0, rows=1, name="pair_least_n_sky130"),
    ],
    "sg13g2": [
        PairParams("sg13g2", "nmos", 3.75, 0.25, 16, dummies=1, rows=2, name="pair_input_sg13g2"),
        PairParams("sg13g2", "nmos", 0.5, 0.13, 4, dummies=1, rows=1, name="pair_small_n_sg13g2"),
        PairParams("sg13g2", "pmos", 1.0, 0.25, 8, dummies=1, rows=2, name="pair_small_p_sg13g2"),
        PairParams("sg13g2", "pmos", 2.0, 0.5, 4, dummies=2, rows=1, name="pair_wide_p_sg13g2"),
        PairParams("sg13g2", "pmos", 0.3, 0.13, 8, dummies=0, rows=2, name="pair_least_p_sg13g2"),
    ],
}


# The OTA's loads carry half the tail, 115 uA at tt and up to 140 uA at the hot corners, with
# a saturation voltage near 0.2 V at 140 uA (tt): pfet_01v8 at 48 um and L = 0.5 um on SKY130,
# sg13_lv_pmos at 64 um on IHP, both in two tiers so that DA and DB see the same wiring.
# A bias branch mirrors 1:4 on NMOS at L = 1 um.
MIRRORS = {
    "sky130": [
        MirrorParams("sky130", "pmos", 3.0, 0.5, 16, rows=2, name="mirror_load_sky130"),
        MirrorParams("sky130", "nmos", 2.0, 1.0, 4, ratio=4, name="mirror_bias_n_sky130"),
        MirrorParams("sky130", "pmos", 1.0, 0.35, 4, ratio=2, flavour="lvt", dummies=2, cascode_length=0.5,
                     name="mirror_small_p_sky130"),
    ],
    "sg13g2": [
        MirrorParams("sg13g2", "pmos", 4.0, 0.5, 16, rows=2, name="mirror_load_sg13g2"),
        MirrorParams("sg13g2", "nmos", 2.0, 1.0, 4, ratio=4, rows=2, name="mirror_bias_n_sg13g2"),
        MirrorParams("sg13g2", "pmos", 1.0, 0.25, 2, ratio=2, cascode_length=0.5, name="mirror_small_p_sg13g2"),
    ],
}

# MIRROR BENCH
# The bench holds the cascode gate this margin above DA, which is also G, on NMOS (below it on
# PMOS), so the mirror drains sit about the margin from S, less the cascodes' body effect. The
# margin follows the load's headroom budget of about 0.2 V for each device of the stack, and it
# must stay under the input cascode's VGS less its saturation voltage. IHP takes 0.2 V, because
# at 0.25 V the input cascode of mirror_bias_n_sg13g2 is left with under 0.06 V at ff_hot.
MIRROR_BENCH = {
    "sky130": {"cascode_margin": 0.25, "drain_fraction": 0.5},  # DB at half of vdd
    "sg13g2": {"cascode_margin": 0.2, "drain_fraction": 0.5},
}

# Reference current of each mirror in uA (into A on NMOS, out of A on PMOS)
MIRROR_REFERENCE_UA = {
    "mirror_load_sky130": 140,  # OTA load at the hot corners
    "mirror_bias_n_sky130": 10,
    "mirror_small_p_sky130": 5,
    "mirror_load_sg13g2": 140,
    "mirror_bias_n_sg13g2": 10,
    "mirror_small_p_sg13g2": 5,
}

# CAPACITOR ARRAYS
# The integrator takes Cs = Ci of about 0.6 pF a side, four groups of four units in a 4 x 4
# core, each row and column holding every group once. The CMFB takes Cc = Cr = 0.2 pF a side:
# Cr equal to Cc halves the common-mode error every cycle, and Cc + Cr on each output is the
# 0.4 pF that the settling budget carries. Units near 150 fF and 100 fF: on SKY130 2.0 fF/um2
# and 0.19 fF/um of edge, on IHP 1.5 fF/um2 and 0.04 fF/um. The groups are listed P, then N
# in the other order, so that the N side is the P side's mirror image in the pattern, the
# tracks and the straps.
INTEGRATOR = (("CSP", 4), ("CIP", 4), ("CIN", 4), ("CSN", 4))
CMFB = (("CCP", 2), ("CRP", 2), ("CRN", 2), ("CCN", 2))

# Ratios that the array bench prints: numerator group, denominator group
RATIOS = {"CIP": "CSP", "CIN": "CSN", "CRP": "CCP", "CRN": "CCN"}

ARRAYS = {
    "sky130": [
        ArrayParams("sky130", INTEGRATOR, 4, 4, 8.5, name="cap_integrator_sky130"),
        ArrayParams("sky130", CMFB, 4, 2, 6.9, name="cap_cmfb_sky130"),
    ],
    "sg13g2": [
        ArrayParams("sg13g2", INTEGRATOR, 4, 4, 10.0, name="cap_integrator_sg13g2"),
        ArrayParams("sg13g2", CMFB, 4, 2, 8.1, name="cap_cmfb_sg13g2"),
    ],
}
