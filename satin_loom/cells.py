"""The cells that each kit signs off."""

from .primitives.abba_pair import PairParams
from .primitives.bias_line import LineParams
from .primitives.boosted_switch import BoostedParams
from .primitives.capacitor_array import ArrayParams
from .primitives.cascode_mirror import MirrorParams
from .primitives.switch import SwitchParams

# The input pair of the OTA: about 2.3 mS at a gm/Id near 20 takes some 115 uA a side.
# SKY130 nfet_01v8_lvt reaches gm/Id 20 at 1.4 uA/um at L = 0.35 um, so 80 um (16 x 5 um).
# IHP sg13_lv_nmos needs 60 um at L = 0.25 um, but is drawn at 120 um (32 x 3.75 um) because
# the wider pair lowers the supply the OTA needs at ff_hot.
PAIRS = {
    "sky130": [
        PairParams("sky130", "nmos", 5.0, 0.35, 16, dummies=1, rows=2, flavour="lvt", name="pair_input_sky130"),
        PairParams("sky130", "nmos", 1.0, 0.35, 4, dummies=1, rows=1, flavour="lvt", name="pair_small_n_sky130"),
        PairParams("sky130", "pmos", 1.0, 0.5, 8, dummies=1, rows=2, name="pair_small_p_sky130"),
        PairParams("sky130", "pmos", 2.0, 0.35, 4, dummies=2, rows=1, flavour="lvt", name="pair_wide_p_sky130"),
        PairParams("sky130", "nmos", 0.42, 0.15, 4, dummies=0, rows=1, name="pair_least_n_sky130"),
    ],
    "sg13g2": [
        PairParams("sg13g2", "nmos", 3.75, 0.25, 32, dummies=1, rows=2, name="pair_input_sg13g2"),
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

# SWITCHES
# The integrator's input and DAC switches work near ground as plain NMOS (DR4): 8 um on SKY130
# and 12 um on IHP at the least length hold 200 ohm at both slow corners up to about 0.2 V and
# 0.25 V (ss_hot is the worse near ground). The CMFB's transmission gate moves 0.2 pF at
# mid-supply: lvt devices at L = 0.35 um on SKY130, where pfet_01v8_lvt has no shorter model. On
# IHP no transmission gate conducts at mid-supply at ss_cold, so the CMFB takes boosted switches
# there and both gates below are general ones. The PMOS switch pulls bias gates to VDD in
# power-down.
SWITCHES = {
    "sky130": [
        SwitchParams("sky130", "n", 1.0, 0.15, 8, name="switch_n_integrator_sky130"),
        SwitchParams("sky130", "n", 0.42, 0.15, 2, name="switch_n_small_sky130"),
        SwitchParams("sky130", "p", 0.42, 0.15, 2, name="switch_p_pullup_sky130"),
        SwitchParams("sky130", "p", 2.0, 0.15, 8, name="switch_p_wide_sky130"),
        SwitchParams("sky130", "tgate", 1.0, 0.35, 4, flavour="lvt", p_width=2.0, name="tgate_cmfb_sky130"),
        SwitchParams("sky130", "tgate", 0.42, 0.15, 2, p_width=0.84, name="tgate_small_sky130"),
    ],
    "sg13g2": [
        SwitchParams("sg13g2", "n", 1.0, 0.13, 12, name="switch_n_integrator_sg13g2"),
        SwitchParams("sg13g2", "n", 0.3, 0.13, 2, name="switch_n_small_sg13g2"),
        SwitchParams("sg13g2", "p", 0.3, 0.13, 2, name="switch_p_pullup_sg13g2"),
        SwitchParams("sg13g2", "p", 2.0, 0.13, 8, name="switch_p_wide_sg13g2"),
        SwitchParams("sg13g2", "tgate", 1.0, 0.13, 4, p_width=2.0, name="tgate_wide_sg13g2"),
        SwitchParams("sg13g2", "tgate", 0.3, 0.13, 2, p_width=0.6, name="tgate_small_sg13g2"),
    ],
}

# BOOSTED SWITCHES
# The integrator's summing-node switches: MS of 15 um holds Ron at VCMI well under 200 ohm at
# both slow corners after extraction, where 10 um came within 1 % of it on IHP, and Cb holds the
# boost loss under 15 % of VDD at every corner. MB outdrives MA and MD is long, so at turn-off N falls and takes G
# down before X does, which keeps MC within the supply at high inputs. ME holds N at A while G
# rises, so N does not dip below ground, and a wide PX holds X at VDD against the rising gate.
# The second size, with a 2 um MS and a smaller Cb, is the CMFB's switch where no transmission
# gate conducts at mid-supply (IHP).
def _boosted(kit, switch, side, name):
    length = 0.15 if kit == "sky130" else 0.13
    least = 0.42 if kit == "sky130" else 0.3
    devices = (("MS", *switch), ("MA", 1.0, length, 2), ("ME", 1.0, length, 2), ("MB", 2.0, length, 4),
               ("MK", least, 0.5, 2),
               ("MH", least, length, 2), ("MC", 1.0, length, 2), ("MD", least, 0.5, 2),
               ("MI", least, 0.3 if kit == "sky130" else 0.26, 2), ("PI", 2.0, length, 2), ("PH", least, length, 2),
               ("PX", 1.0, length, 2), ("PC", 1.0, length, 2), ("PG", 1.0, length, 4))
    return BoostedParams(kit, devices, side, name=name)


BOOSTED = {
    "sky130": [
        _boosted("sky130", (2.5, 0.15, 6), 14.0, "boosted_integrator_sky130"),
        _boosted("sky130", (1.0, 0.15, 2), 9.0, "boosted_cmfb_sky130"),
    ],
    "sg13g2": [
        _boosted("sg13g2", (2.5, 0.13, 6), 18.0, "boosted_integrator_sg13g2"),
        _boosted("sg13g2", (1.0, 0.13, 2), 12.0, "boosted_cmfb_sg13g2"),
    ],
}

# BIAS LINES
# A met3 line 0.4 um wide over a met2 plate, at two lengths, and a clock wire beside the longer
# line with and without shields, for the coupling the characterisation compares.
BIAS_LINES = {
    kit: [
        LineParams(kit, 50.0, "met3", 0.4, name=f"bias_line_50_{kit}"),
        LineParams(kit, 200.0, "met3", 0.4, name=f"bias_line_200_{kit}"),
        LineParams(kit, 200.0, "met3", 0.4, clock=True, name=f"bias_line_ck_{kit}"),
        LineParams(kit, 200.0, "met3", 0.4, shield=False, clock=True, name=f"bias_line_bare_ck_{kit}"),
    ]
    for kit in ("sky130", "sg13g2")
}
