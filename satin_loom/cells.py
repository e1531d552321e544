"""The cells that each kit signs off."""

from .primitives.abba_pair import PairParams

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

