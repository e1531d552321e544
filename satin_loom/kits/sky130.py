from . import Kit, Rule

# GDS LAYERS
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "contact": (66, 44),  # licon1
    "local": (67, 20),  # li1
    "mcon": (67, 44),
    "met1": (68, 20),
    "via1": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "nimplant": (93, 44),  # nsdm
    "pimplant": (94, 20),  # psdm
    "npc": (95, 20),
    "lvt": (125, 44),  # lvtn
    "prbndry": (235, 4),
    "local_pin": (67, 16),
    "met1_pin": (68, 16),
    "met2_pin": (69, 16),
    "met3_pin": (70, 16),
    # MIM capacitor, numbers from sky130A.lyp. The capm plate of cap_mim_m3_1 sits on met3
    # and reaches met4 through via3.
    "via3": (70, 44),
    "met4": (71, 20),
    "met4_pin": (71, 16),
    "mim": (89, 44),  # capm
}

# KLayout LVS reads net names only from purpose 5. Magic reads them too but
# makes a port only from text on the pin purpose (16), so a port carries both.

LABELS = {
    "local": (67, 5),
    "met1": (68, 5),
    "met2": (69, 5),
    "met3": (70, 5),
    "met4": (71, 5),  # sky130A.lyp
}

# DESIGN RULES
# Names are those sky130A_mr.drc reports; rules it does not check carry the
# name from sky130A.lydrc or from Magic's sky130A.tech.
RULES = {
    "diff_width": Rule(0.15, "difftap.1_a"),
    "device_width": Rule(0.42, "difftap.2"),
    "diff_space": Rule(0.27, "difftap.3"),
    "tap_diff_space": Rule(0.27, "difftap.3"),
    "tap_width_butted": Rule(0.29, "difftap.4"),
    "nwell_pdiff_enclosure": Rule(0.18, "difftap.8"),
    "nwell_ndiff_space": Rule(0.34, "difftap.9"),
    "nwell_ntap_enclosure": Rule(0.18, "difftap.10"),
    "nwell_ptap_space": Rule(0.13, "difftap.11"),
    "nwell_width": Rule(0.84, "nwell.1"),
    "nwell_space": Rule(1.27, "nwell.2a"),
    "gate_length": Rule(0.15, "poly.1a"),
    "poly_width": Rule(0.15, "poly.1a"),
    "poly_space": Rule(0.21, "poly.2"),
    "poly_diff_space": Rule(0.075, "poly.4"),
    "poly_tap_space": Rule(0.055, "poly.5"),
    "diff_gate_extension": Rule(0.25, "poly.7"),
    "poly_endcap": Rule(0.13, "poly.8"),
    "contact_size": Rule(0.17, "licon.3"),
    "contact_space": Rule(0.17, "licon.2"),
    "diff_contact_enclosure": Rule(0.04, "licon.5a"),
    "diff_contact_enclosure_end": Rule(0.06, "licon.5c"),
    "tap_contact_enclosure_end": Rule(0.12, "licon.7"),
    "poly_contact_enclosure": Rule(0.05, "licon.8"),
    "poly_contact_enclosure_end": Rule(0.08, "licon.8a"),
    "contact_gate_space": Rule(0.055, "licon.11"),
    "poly_contact_diff_space": Rule(0.19, "licon.14"),
    "poly_contact_pdiff_space": Rule(0.235, "licon.9 + psdm.5a"),
    "npc_contact_enclosure": Rule(0.10, "licon.15"),
    "npc_diff_contact_space": Rule(0.09, "licon.4"),
    "npc_gate_space": Rule(0.09, "npc.4"),
    "npc_width": Rule(0.27, "npc.1"),
    "npc_space": Rule(0.27, "npc.2"),
    "local_width": Rule(0.17, "li.1"),
    "local_space": Rule(0.17, "li.3"),
    "local_contact_enclosure": Rule(0.0, "li.5"),
    "local_contact_enclosure_end": Rule(0.08, "li.5"),
    "local_area": Rule(0.0561, "li.6"),
    "mcon_size": Rule(0.17, "ct.1_a"),
    "mcon_space": Rule(0.19, "ct.2"),
    "local_mcon_enclosure": Rule(0.0, "ct.4"),
    "met1_width": Rule(0.14, "m1.1"),
    "met1_space": Rule(0.14, "m1.2"),
    "met1_space_wide": Rule(0.28, "m1.3ab"),
    "met1_mcon_enclosure": Rule(0.03, "791_m1.4"),
    "met1_mcon_enclosure_end": Rule(0.06, "m1.5"),
    "met1_area": Rule(0.083, "m1.6"),
    "via1_size": Rule(0.15, "via.1a_a"),
    "via1_space": Rule(0.17, "via.2"),
    "met1_via1_enclosure": Rule(0.055, "via.4a"),
    "met1_via1_enclosure_end": Rule(0.085, "via.5a"),
    "met2_width": Rule(0.14, "m2.1"),
    "met2_space": Rule(0.14, "m2.2"),
    "met2_space_wide": Rule(0.28, "m2.3ab"),
    "met2_via1_enclosure": Rule(0.055, "m2.4"),
    "met2_via1_enclosure_end": Rule(0.085, "m2.5"),
    "met2_area": Rule(0.0676, "m2.6"),
    "via2_size": Rule(0.20, "via2.1a_a"),
    "via2_space": Rule(0.20, "via2.2"),
    "met2_via2_enclosure": Rule(0.04, "via2.4"),
    "met2_via2_enclosure_end": Rule(0.085, "via2.5"),
    "met3_width": Rule(0.30, "m3.1"),
    "met3_space": Rule(0.30, "m3.2"),
    "met3_space_wide": Rule(0.40, "m3.3cd"),
    "met3_via2_enclosure": Rule(0.065, "m3.4"),
    "met3_via2_enclosure_end": Rule(0.065, "m3.4"),
    "met3_area": Rule(0.24, "m3.6"),
    "implant_diff_enclosure": Rule(0.125, "n/psdm.5a"),
    "implant_tap_enclosure": Rule(0.125, "n/psdm.5b"),
    "implant_width": Rule(0.38, "nsdm.2"),
    "implant_space": Rule(0.38, "nsdm.1"),
    "implant_area": Rule(0.265, "n/psdm.10a"),
    "implant_overlap": Rule(0.0, "nsdm_psdm_overlap"),  # over diff or tap; abutting is allowed
    "lvt_gate_enclosure": Rule(0.18, "lvtn.4b"),
    "lvt_width": Rule(0.38, "lvtn.1a"),
    "lvt_space": Rule(0.38, "lvtn.2"),
    "lvt_gate_space": Rule(0.18, "lvtn.3a"),
    "lvt_pdiff_space": Rule(0.235, "lvtn.3b"),
    "lvt_area": Rule(0.265, "lvtn.13"),
    "via3_size": Rule(0.20, "via3.1_a"),
    "via3_space": Rule(0.20, "via3.2"),
    "met3_via3_enclosure": Rule(0.06, "via3.4"),
    "met3_via3_enclosure_end": Rule(0.09, "via3.5"),
    "met4_via3_enclosure": Rule(0.065, "m4.3"),
    "met4_via3_enclosure_end": Rule(0.065, "m4.3"),
    "met4_width": Rule(0.30, "m4.1"),
    "met4_space": Rule(0.30, "m4.2"),
    "met4_space_wide": Rule(0.40, "m4.5ab"),
    "met4_area": Rule(0.24, "m4.4a"),
    "mim_width": Rule(1.0, "capm.1"),
    "mim_space": Rule(0.84, "capm.2a"),
    "plate_space": Rule(1.2, "capm.2b"),  # bottom plate to bottom plate
    "plate_mim_enclosure": Rule(0.14, "capm.3"),
    "mim_cut_enclosure": Rule(0.14, "capm.4"),
    "mim_top_cut_space": Rule(0.14, "capm.5"),  # via3 off the capm
    "mim_track_cut_space": Rule(0.10, "capm.8"),  # via2
    "mim_metal_space": Rule(1.34, "capm.11"),  # Magic's value; sky130A_mr.drc asks 0.5
    "ptap_distance": Rule(15.0, "LU.2"),
    "ntap_distance": Rule(15.0, "LU.3"),
}

# Space beside a wide line: rule key -> (metal, line wider than, parallel run longer than), um
WIDE_LINES = {
    "met1_space_wide": ("met1", 3.0, 0.0),
    "met2_space_wide": ("met2", 3.0, 0.0),
    "met3_space_wide": ("met3", 3.0, 0.0),
    "met4_space_wide": ("met4", 3.0, 0.0),
}

DEVICES = {
    ("nmos", "standard"): "sky130_fd_pr__nfet_01v8",
    ("nmos", "lvt"): "sky130_fd_pr__nfet_01v8_lvt",
    ("pmos", "standard"): "sky130_fd_pr__pfet_01v8",
    ("pmos", "lvt"): "sky130_fd_pr__pfet_01v8_lvt",
}

# Least drawn width per model. The nfet_01v8 bins start at 0.36 um, but
# difftap.2 allows that width only under areaid.sc (81/4), so 0.42 (device_width)
# applies outside standard cells.
MIN_WIDTH = {
    "sky130_fd_pr__nfet_01v8": 0.36,
    "sky130_fd_pr__nfet_01v8_lvt": 0.42,
    "sky130_fd_pr__pfet_01v8": 0.42,
    "sky130_fd_pr__pfet_01v8_lvt": 0.42,
}

# Least drawn length per model; pfet_01v8_lvt has no model under 0.35 um (poly.1b).
MIN_LENGTH = {
    "sky130_fd_pr__nfet_01v8": 0.15,
    "sky130_fd_pr__nfet_01v8_lvt": 0.15,
    "sky130_fd_pr__pfet_01v8": 0.15,
    "sky130_fd_pr__pfet_01v8_lvt": 0.35,
}

# MIM STACK
# cap_mim_m3_1: capm on a met3 bottom plate, via3 up to a met4 top plate. The array's
# tracks run on met2 under the plates, over a met1 shield where they carry a top plate.
# Side limits are those of Magic's device generator.
MIM_STACK = {
    "model": "sky130_fd_pr__cap_mim_m3_1",
    "bottom": "met3",
    "top": "met4",
    "plate_cut": "via3",
    "top_cut": "via3",
    "track": "met2",
    "track_cut": "via2",
    "shield": "met1",  # plate under the top-plate wiring
    "shield_cut": "via1",
    "side": (2.0, 30.0),
}

# CAPACITANCE ESTIMATES
# Gate: inverted nfet_01v8 at tt from an ngspice operating point, cgg = W (L - offset) area,
# fitted to W = 10 um at L = 1 and 0.15 um (76.8 and 10.2 fF). MIM: the cap_mim_m3_1 area and
# edge terms. Junction per um of width of one drain column is a round estimate. The wiring
# allowance is the least that the extracted boosted cells carried on G beyond their gates and
# junctions (make characterise on 2026-12-20, Cp at tt); 5 fF put the estimate 36 to 38 % under
# the extracted Cp.
CAPACITANCE = {
    "gate": (7.84, 0.020),  # fF/um2, um
    "mim": (2.0, 0.19),  # fF/um2, fF/um
    "junction": 0.5,  # fF/um
    "wiring": 15.0,  # fF
}

KIT = Kit(
    name="sky130",
    signoff_kit="sky130",
    layers=LAYERS,
    labels=LABELS,
    rules=RULES,
    devices=DEVICES,
    local_interconnect=True,
    vdd=1.8,
    grid=0.005,
)

# DEVICE RECOGNITION
# Magic reads nfet_01v8 from diff, poly and nsdm without psdm, lvtn, hvi or the areaid.sc/areaid.ce
# markers (81/4, 81/2), and nfet_01v8_lvt when lvtn covers the gate. pfet_01v8 is diff and poly
# without nsdm, lvtn or hvtp (hvtp makes it pfet_01v8_hvt), and pfet_01v8_lvt adds lvtn. Magic
# asks neither psdm nor nwell on a pfet, but KLayout LVS does, and it drops any gate under npc.
# A tap is 65/44 with nsdm inside nwell or psdm outside it; Magic guesses the type of a bare tap
# from implanted diff or tap within 0.5 um while KLayout does not, so both implants are drawn.
