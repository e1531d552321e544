from satin_loom.sizing.tables import COLUMNS

# Two lengths of one corner, with round numbers for values worked by hand. At L = 0.5 the
# density rises 1, 4, 16 uA/um, so 2 uA/um lies halfway in log between the first two rows.
HAND_ROWS = [
    ("tt", 0.5, 0.3, 0.40, 1.0, 20.0, 50.0, 1.0, 2.0, 0.4, 0.6, 0.05),
    ("tt", 0.5, 0.3, 0.42, 4.0, 16.0, 40.0, 3.0, 2.2, 0.4, 0.7, 0.07),
    ("tt", 0.5, 0.3, 0.44, 16.0, 10.0, 30.0, 6.0, 2.4, 0.4, 0.8, 0.11),
    ("tt", 1.0, 0.3, 0.40, 0.5, 22.0, 60.0, 0.4, 4.0, 0.4, 1.0, 0.05),
    ("tt", 1.0, 0.3, 0.42, 2.0, 18.0, 55.0, 1.2, 4.4, 0.4, 1.2, 0.08),
]

# At 2 uA/um and L = 0.5: share = log(2 / 1) / log(4 / 1) = 0.5
HAND_POINT = {"gm_id_per_v": 18.0, "gm_ro": 45.0, "ft_ghz": 2.0, "cgg_per_um_ff": 2.1, "css_per_um_ff": 0.65,
              "vdsat_v": 0.06, "vgs_v": 0.41}


def hand_table(comment="# hand table"):
    lines = [comment, ",".join(COLUMNS)]
    lines += [",".join(str(value) for value in row) for row in HAND_ROWS]
    return "\n".join(lines) + "\n"
