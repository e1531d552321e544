from . import Kit, Rule

# GDS LAYERS
LAYERS = {
    "nwell": (31, 0),
    "diff": (1, 0),  # Activ
    "tap": (1, 0),
    "poly": (5, 0),  # GatPoly
    "contact": (6, 0),  # Cont
    "met1": (8, 0),
    "via1": (19, 0),
    "met2": (10, 0),
    "via2": (29, 0),
    "met3": (30, 0),
    "pimplant": (14, 0),  # pSD
    "prbndry": (189, 4),
    "met1_pin": (8, 2),
    "met2_pin": (10, 2),
    "met3_pin": (30, 2),
    # MIM capacitor, numbers from sg13g2.lyp. The cap_cmim plate (MIM) sits on Metal5 and
    # reaches TopMetal1 through Vmim; Via3 to Via4 bring met3 up to the bottom plate.
    "via3": (49, 0),
    "met4": (50, 0),
    "via4": (66, 0),
    "met5": (67, 0),
    "topvia1": (125, 0),
    "topmet1": (126, 0),
    "mim": (36, 0),
    "mim_via": (129, 0),  # Vmim
    "met4_pin": (50, 2),
    "met5_pin": (67, 2),
    "topmet1_pin": (126, 2),
}

# KLayout LVS reads net names only from purpose 25. Magic reads them too but
# makes a port only from text on the pin purpose (2), so a port carries both.

LABELS = {
    "met1": (8, 25),
    "met2": (10, 25),
    "met3": (30, 25),
    "met4": (50, 25),  # sg13g2.lyp
    "met5": (67, 25),
    "topmet1": (126, 25),
}

# DESIGN RULES
# NW.a, NW.c to NW.f, Act.c, Act.d, Gat.c, Gat.e, Cnt.f, the metal enclosure and area rules
# (M1.c to M3.d, V1.c1, V2.c1) and every pSD rule but pSD.c1 live only in the KLayout extra deck
# sg13g2_maximal.drc, which run_drc.py skips under --disable_extra_rules. Magic uses the same names.
RULES = {
    "diff_width": Rule(0.15, "Act.a"),
    "device_width": Rule(0.15, "Act.a"),
    "diff_space": Rule(0.21, "Act.b"),
    "tap_diff_space": Rule(0.21, "Act.b"),
    "diff_area": Rule(0.122, "Act.d"),
    "nwell_pdiff_enclosure": Rule(0.31, "NW.c"),
    "nwell_ndiff_space": Rule(0.31, "NW.d"),
    "nwell_ntap_enclosure": Rule(0.24, "NW.e"),
    "nwell_ptap_space": Rule(0.24, "NW.f"),
    "nwell_width": Rule(0.62, "NW.a"),
    "nwell_space": Rule(0.62, "NW.b"),
    "gate_length": Rule(0.13, "Gat.a"),
    "poly_width": Rule(0.13, "Gat.a"),
    "poly_space": Rule(0.18, "Gat.b"),
    "poly_diff_space": Rule(0.07, "Gat.d"),
    "poly_tap_space": Rule(0.07, "Gat.d"),
    "diff_gate_extension": Rule(0.23, "Act.c"),
    "poly_endcap": Rule(0.18, "Gat.c"),
    "poly_area": Rule(0.09, "Gat.e"),
    "contact_size": Rule(0.16, "Cnt.a"),
    "contact_space": Rule(0.18, "Cnt.b"),
    "diff_contact_enclosure": Rule(0.07, "Cnt.c"),
    "diff_contact_enclosure_end": Rule(0.07, "Cnt.c"),
    "poly_contact_enclosure": Rule(0.07, "Cnt.d"),
    "poly_contact_enclosure_end": Rule(0.07, "Cnt.d"),
    "contact_gate_space": Rule(0.11, "Cnt.f"),
    "poly_contact_diff_space": Rule(0.14, "Cnt.e"),
    "met1_width": Rule(0.16, "M1.a"),
    "met1_space": Rule(0.18, "M1.b"),
    "met1_space_wide": Rule(0.22, "M1.e"),
    "met1_space_plate": Rule(0.60, "M1.f"),
    "met1_contact_enclosure": Rule(0.0, "M1.c"),
    "met1_contact_enclosure_end": Rule(0.05, "M1.c1"),
    "met1_area": Rule(0.09, "M1.d"),
    "via1_size": Rule(0.19, "V1.a"),
    "via1_space": Rule(0.22, "V1.b"),
    "met1_via1_enclosure": Rule(0.01, "V1.c"),
    "met1_via1_enclosure_end": Rule(0.05, "V1.c1"),
    "met2_width": Rule(0.20, "M2.a"),
    "met2_space": Rule(0.21, "M2.b"),
    "met2_space_wide": Rule(0.24, "M2.e"),
    "met2_space_plate": Rule(0.60, "M2.f"),
    "met2_via1_enclosure": Rule(0.005, "M2.c"),
    "met2_via1_enclosure_end": Rule(0.05, "M2.c1"),
    "met2_area": Rule(0.144, "M2.d"),
    "via2_size": Rule(0.19, "V2.a"),
    "via2_space": Rule(0.22, "V2.b"),
    "met2_via2_enclosure": Rule(0.005, "V2.c"),
    "met2_via2_enclosure_end": Rule(0.05, "V2.c1"),
    "met3_width": Rule(0.20, "M3.a"),
    "met3_space": Rule(0.21, "M3.b"),
    "met3_space_wide": Rule(0.24, "M3.e"),
    "met3_space_plate": Rule(0.60, "M3.f"),
    "met3_via2_enclosure": Rule(0.005, "M3.c"),
    "met3_via2_enclosure_end": Rule(0.05, "M3.c1"),
    "met3_area": Rule(0.144, "M3.d"),
    "via3_size": Rule(0.19, "V3.a"),
    "via3_space": Rule(0.22, "V3.b"),
    "met3_via3_enclosure": Rule(0.005, "V3.c"),
    "met3_via3_enclosure_end": Rule(0.05, "V3.c1"),
    "met4_via3_enclosure": Rule(0.005, "M4.c"),
    "met4_via3_enclosure_end": Rule(0.05, "M4.c1"),
    "met4_width": Rule(0.20, "M4.a"),
    "met4_space": Rule(0.21, "M4.b"),
    "met4_space_wide": Rule(0.24, "M4.e"),
    "met4_space_plate": Rule(0.60, "M4.f"),
    "met4_area": Rule(0.144, "M4.d"),
    "via4_size": Rule(0.19, "V4.a"),
    "via4_space": Rule(0.22, "V4.b"),
    "met4_via4_enclosure": Rule(0.005, "V4.c"),
    "met4_via4_enclosure_end": Rule(0.05, "V4.c1"),
    "met5_via4_enclosure": Rule(0.005, "M5.c"),
    "met5_via4_enclosure_end": Rule(0.05, "M5.c1"),
    "met5_width": Rule(0.20, "M5.a"),
    "met5_space": Rule(0.21, "M5.b"),
    "met5_space_wide": Rule(0.24, "M5.e"),
    "met5_area": Rule(0.144, "M5.d"),
    "topvia1_size": Rule(0.42, "TV1.a"),
    "topvia1_space": Rule(0.42, "TV1.b"),
    "met5_topvia1_enclosure": Rule(0.10, "TV1.c"),
    "met5_topvia1_enclosure_end": Rule(0.10, "TV1.c"),
    "topmet1_topvia1_enclosure": Rule(0.42, "TV1.d"),
    "topmet1_topvia1_enclosure_end": Rule(0.42, "TV1.d"),
    "topmet1_width": Rule(1.64, "TM1.a"),
    "topmet1_space": Rule(1.64, "TM1.b"),
    "mim_via_size": Rule(0.42, "TV1.a"),  # Vmim, drawn as the kit's PCell does
    "mim_via_space": Rule(0.84, "Magic Vmim grid"),
    "topmet1_mim_via_enclosure": Rule(0.42, "TV1.d"),
    "mim_width": Rule(1.14, "MIM.a"),
    "mim_space": Rule(0.60, "MIM.b"),
    "plate_space": Rule(0.60, "M5.f"),  # wide Metal5 plates, width and run over 10 um
    "plate_mim_enclosure": Rule(0.60, "MIM.c"),
    "mim_cut_enclosure": Rule(0.36, "MIM.d"),
    "mim_top_metal_space": Rule(0.60, "MIM.e"),  # unrelated TopMetal1
    "mim_top_cut_space": Rule(1.117, "MIM.c + MIM.d + M5.b"),  # TopVia1 to Vmim, Magic
    "mim_track_cut_space": Rule(0.81, "MIM.i"),  # Via4, Magic
    "implant_diff_enclosure": Rule(0.18, "pSD.c"),
    "implant_tap_enclosure": Rule(0.03, "pSD.c1"),  # ptap, P+Activ outside NWell
    "implant_gate_enclosure": Rule(0.30, "pSD.i"),
    "implant_gate_space": Rule(0.30, "pSD.j"),
    "implant_ndiff_space": Rule(0.18, "pSD.d"),
    "implant_ntap_space": Rule(0.03, "pSD.d1"),
    "implant_contact_space": Rule(0.09, "Cnt.g1"),
    "implant_contact_enclosure": Rule(0.09, "Cnt.g2"),
    "implant_width": Rule(0.31, "pSD.a"),
    "implant_space": Rule(0.31, "pSD.b"),
    "implant_area": Rule(0.25, "pSD.k"),
    "ptap_distance": Rule(20.0, "LU.b"),
    "ntap_distance": Rule(20.0, "LU.a"),
}

# Space beside a wide line: rule key -> (metal, line wider than, parallel run longer than), um.
# The kit's deck finds none of the e and f rules, because it measures each metal against its
# own wide part and their shared edges shield each other, so the wide check judges them.
WIDE_LINES = {
    "met1_space_wide": ("met1", 0.30, 1.0),
    "met2_space_wide": ("met2", 0.39, 1.0),
    "met3_space_wide": ("met3", 0.39, 1.0),
    "met4_space_wide": ("met4", 0.39, 1.0),
    "met5_space_wide": ("met5", 0.39, 1.0),
    "met1_space_plate": ("met1", 10.0, 10.0),
    "met2_space_plate": ("met2", 10.0, 10.0),
    "met3_space_plate": ("met3", 10.0, 10.0),
    "met4_space_plate": ("met4", 10.0, 10.0),
    "plate_space": ("met5", 10.0, 10.0),
}

DEVICES = {
    ("nmos", "standard"): "sg13_lv_nmos",
    ("pmos", "standard"): "sg13_lv_pmos",
}

# Least drawn length per model; device_width (0.15 per finger) is the least width of both.
MIN_LENGTH = {
    "sg13_lv_nmos": 0.13,
    "sg13_lv_pmos": 0.13,
}

# MIM STACK
# cap_cmim: MIM on a Metal5 bottom plate, Vmim up to a TopMetal1 top plate. The array's
# tracks run on Metal4 under the plates, over a Metal3 shield where they carry a top plate.
# Side limits are those of Magic's device generator.
MIM_STACK = {
    "model": "cap_cmim",
    "bottom": "met5",
    "top": "topmet1",
    "plate_cut": "mim_via",
    "top_cut": "topvia1",
    "track": "met4",
    "track_cut": "via4",
    "shield": "met3",  # plate under the top-plate wiring
    "shield_cut": "via3",
    "side": (2.0, 30.0),
}

# CAPACITANCE ESTIMATES
# Gate: inverted sg13_lv_nmos at tt from an ngspice operating point, cgg = W (L - offset) area,
# fitted to W = 10 um at L = 1 and 0.13 um (116.8 and 7.05 fF). MIM: the cap_cmim area and edge
# terms. Junction per um of width of one drain column is a round estimate. The wiring allowance is
# the least that the extracted boosted cells carried on G beyond their gates and junctions (make
# characterise on 2026-12-24, Cp at tt); 5 fF would put the estimate 48 to 53 % under the extracted Cp.
CAPACITANCE = {
    "gate": (12.6, 0.074),  # fF/um2, um
    "mim": (1.5, 0.04),  # fF/um2, fF/um
    "junction": 0.6,  # fF/um
    "wiring": 20.0,  # fF
}

KIT = Kit(
    name="sg13g2",
    signoff_kit="ihp-sg13g2",
    layers=LAYERS,
    labels=LABELS,
    rules=RULES,
    devices=DEVICES,
    local_interconnect=False,
    vdd=1.2,
    grid=0.005,
)

# DEVICE RECOGNITION
# Magic and KLayout LVS both read sg13_lv_nmos from Activ and GatPoly without pSD or ThickGateOx,
# and sg13_lv_pmos from Activ, GatPoly and pSD inside NWell. A ptap is Activ with pSD outside NWell,
# so it needs pSD, and an ntap is Activ without pSD inside NWell. nSD (7/0) is generated, never
# drawn, because KLayout LVS removes gate area under it (as under nSD:block 7/21, SalBlock or
# PWell:block), and no other marker is needed unless a 63/0 text rfnmos or rfpmos sits inside
# the closed tap ring, which turns the devices into RF models.
