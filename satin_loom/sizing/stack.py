"""The OTA's stack: device sizes from the gm/Id tables, its bias rule and the budgets read from its operating points."""

import math
from dataclasses import dataclass, replace
from pathlib import Path

from . import SizingError, integrator, reference, spec, tables
from .data import input_pair
from .reference import finite
from .settling import settling_limit_s, settling_time, supply_limit_a, worst
from .spice import read_json

# STACK RULES
# Mid-swing drain-source voltages of the stack, chosen so that the outputs swing the row's
# range plus 10 % about VCM = vcm_fraction x VDD at the slowest corners. The tail drain is
# held by the VCMI replica, the pair's drain by the NMOS cascode gate (SKY130) or its
# booster (IHP), and the load's drain by the PMOS cascode gate or its booster.
RULES = {
    "sky130": {"vcm_fraction": 0.56, "tail_drain_v": 0.18, "pair_vds_v": 0.20, "load_vsd_v": 0.25,
               "boosted": False},
    "sg13g2": {"vcm_fraction": 0.55, "tail_drain_v": 0.155, "pair_vds_v": 0.165, "load_vsd_v": 0.175,
               "boosted": True},
}

SWING_EXTRA = 0.10  # swing ends at the row's swing plus 10 %
MID_MARGIN_V = 0.010  # every stack device at mid-swing: Vds - vdsat at least this
END_GAIN_DB = 6.0  # the swing row: gain within 6 dB of the mid-swing gain
END_GAIN_MARGIN_DB = 1.0  # and 1 dB inside that, for extraction
GAIN_ROOM_DB = 3.0  # mid-swing gain over the row, for extraction and mismatch
BUDGET_AGREEMENT_DB = 1.0  # budget against the AC run

# Selection of each device by the tables: the tail's gm ro at its own drain voltage keeps a
# 10 mV error of the replica's drain under 1 % of the tail current at a gm/Id near 10; the
# cascodes and loads are the combination of lengths with the least drain capacitance on the
# outputs whose table gain clears the row plus GAIN_ROOM_DB plus SELECTION_ROOM_DB at every corner.
TAIL_GM_RO = 10.0
FINGER_SCALES = (1, 2, 3, 4)  # each length is tried at these multiples of its fewest fingers
SELECTION_ROOM_DB = 2.0
# A boosted cascode is counted with this much booster gain in the selection; the operating
# points measure the real one.
SELECTION_BOOST_DB = 30.0
# A cascode keeps this much over its saturation voltage at the swing ends, so that its gm ro
# stays near its mid-swing value. On IHP the boosters hold the gain with the cascode a little
# under it, and the gain test at the swing ends decides.
END_HEADROOM_V = {"sky130": 0.06, "sg13g2": -0.03}

# Device kinds: polarity and flavour of each stack role, the finger count a multiple of this.
ROLES = {
    "tail": ("nmos", "standard", 32),  # 1:32 replica of one finger per pair finger
    "cascode_n": ("nmos", "standard", 4),
    "cascode_p": ("pmos", "standard", 4),
    "load": ("pmos", "standard", 4),
}
LENGTHS = {  # candidate lengths in um, from the drain-voltage tables
    "sky130": {"tail": (0.5, 1.0, 2.0), "cascode_n": (0.5, 1.0, 2.0), "cascode_p": (0.5, 1.0, 2.0),
               "load": (0.5, 1.0, 2.0)},
    "sg13g2": {"tail": (0.25, 0.5, 1.0, 2.0), "cascode_n": (0.25, 0.5, 1.0), "cascode_p": (0.25, 0.5, 1.0),
               "load": (0.25, 0.5, 1.0, 2.0)},
}

REPLICA_RATIO = 32  # the VCMI replica against the tail and the whole pair

# The tail at each corner that the stack is sized for: part one's closest candidate, the
# switched-capacitor resistor at its tail factor (make sizing on 2026-12-21). make sizing
# fails when part one's figures move more than TAIL_DRIFT from these.
SIZED_TAIL_A = {
    "sky130": {"tt": 210.7e-6, "ss_hot": 272.9e-6, "ss_cold": 179.0e-6, "ff_hot": 226.7e-6, "ff_cold": 155.6e-6},
    "sg13g2": {"tt": 198.2e-6, "ss_hot": 219.3e-6, "ss_cold": 134.0e-6, "ff_hot": 247.0e-6, "ff_cold": 161.6e-6},
}
TAIL_DRIFT = 0.01

# BOOSTERS (IHP)
# Folded boosters: a PMOS input pair for the NMOS cascode, whose source sits near 0.3 V, and an
# NMOS pair for the PMOS cascode. Each senses its cascode's source on the input whose drain
# folds into the output branch. tail_a is the input pair's tail, sink_a each folding source.
BOOSTER = {
    "sg13g2": {"tail_a": 3e-6, "sink_a": 2.5e-6,
               "input": (1.0, 0.25, 4), "tail": (1.0, 1.0, 2), "sink": (1.0, 1.0, 2), "fold": (1.0, 0.5, 1),
               "mirror": (1.0, 1.0, 1)},
}

# VCMI REPLICA AND BUFFER
# One pair finger over 1/32 of the tail, its drain near X, servoed by a PMOS-input error amplifier
# to the tail's drain target. The amplifier's output cannot rise above its input pair's source,
# so the output stage is an NMOS common source under a PMOS pull-up of pullup_a, which sources
# BUFFER_LOAD_A into the switches' bootstrap with room to spare. Devices: polarity, flavour,
# finger width, length, fingers.
BUFFER_LOAD_A = 10e-6
BUFFER = {
    "sky130": {"amp_a": 1e-6, "pullup_a": 12e-6, "amp_input": ("pmos", "standard", 1.0, 0.5, 4),
               "amp_tail": ("pmos", "standard", 3.0, 1.0, 2), "amp_mirror": ("nmos", "standard", 2.0, 1.0, 2),
               "output": ("nmos", "standard", 2.0, 0.5, 8), "pullup": ("pmos", "standard", 3.0, 1.0, 4),
               "miller_side_um": 10.0},
    "sg13g2": {"amp_a": 1e-6, "pullup_a": 12e-6, "amp_input": ("pmos", "standard", 1.0, 0.5, 4),
               "amp_tail": ("pmos", "standard", 4.0, 1.0, 2), "amp_mirror": ("nmos", "standard", 3.75, 1.0, 2),
               "output": ("nmos", "standard", 3.75, 0.5, 4), "pullup": ("pmos", "standard", 4.0, 1.0, 4),
               "miller_side_um": 10.0},
}


@dataclass(frozen=True)
class Device:
    name: str
    role: str
    polarity: str
    flavour: str
    width: float  # um, one finger
    length: float  # um
    fingers: int


# TAIL CURRENT OF EACH CORNER

def tails(kit, sized):
    """Tail current (A) at every corner from part one: the closest (or chosen) candidate's operating points."""
    try:
        reference = sized["reference"]
        name = reference["chosen"] or reference["closest"]
        entry = next(entry for entry in reference["candidates"] if entry["candidate"] == name)
        result = {corner: float(row["tail_a"]) for corner, row in entry["corners"].items()}
    except (KeyError, TypeError, StopIteration):
        raise SizingError(f"{kit.name}: part one's sizing has no tail currents of its reference") from None
    missing = [corner for corner in spec.corners(kit) if corner not in result]
    if missing:
        raise SizingError(f"{kit.name}: part one's tails lack {', '.join(missing)}")
    for corner, tail in result.items():
        if not math.isfinite(tail) or tail <= 0:
            raise SizingError(f"{kit.name} {corner}: tail {tail!r} A")
    return name, result


# TARGETS

def rules(kit):
    try:
        return RULES[kit.name]
    except KeyError:
        raise SizingError(f"{kit.name}: no stack rules") from None


def swing_amplitude(kit):
    """Peak swing of one output about VCM at the swing ends: a quarter of the row's
    differential peak-to-peak swing, plus SWING_EXTRA."""
    key, value = spec.limit(kit, "swing")
    if key != "min":
        raise SizingError(f"{kit.name}: the swing row has a {key}; a min expected")
    return value * (1 + SWING_EXTRA) / 4


def targets(kit, corner):
    """Node voltages of the sized stack at mid-swing: VCM, the tail's drain S, the pair's drain X
    and the load's drain Y, and each role's own Vds."""
    rule = rules(kit)
    vdd = spec.corners(kit)[corner]["vdd"]
    vcm = rule["vcm_fraction"] * vdd
    s = rule["tail_drain_v"]
    x = s + rule["pair_vds_v"]
    y = vdd - rule["load_vsd_v"]
    return {"vdd": vdd, "vcm": vcm, "s": s, "x": x, "y": y,
            "vds": {"tail": s, "pair": rule["pair_vds_v"], "cascode_n": vcm - x, "cascode_p": y - vcm,
                    "load": rule["load_vsd_v"]}}


# DEVICE SELECTION

def finger_width(kit, polarity, flavour):
    return tables.sweep_for(kit, kit.device(polarity, flavour)).width


def density_limit(kit, model, length, limit_v, corner):
    """The largest current density (uA/um) of the table at which vdsat stays under limit_v at a corner."""
    rows = tables.load(kit, model).rows(corner, length)
    below = [row["id_per_um_ua"] for row in rows if row["vdsat_v"] <= limit_v]
    if not below:
        raise SizingError(f"{model} L {length:g} um at {corner}: no density keeps vdsat under {limit_v:.3f} V")
    return max(below)


def fingers_for(current_a, density, width, multiple):
    count = current_a * 1e6 / (density * width)
    return max(multiple, int(math.ceil(count / multiple - 1e-9)) * multiple)


def vdsat_limit(kit, role, corner):
    """The most vdsat a role may have: its own Vds at mid-swing less MID_MARGIN_V, and a cascode
    its Vds at the swing end less END_HEADROOM_V."""
    target = targets(kit, corner)
    vds = target["vds"][role]
    if role in ("cascode_n", "cascode_p"):
        return vds - swing_amplitude(kit) - END_HEADROOM_V[kit.name]
    return vds - MID_MARGIN_V


def candidate(kit, role, length, currents):
    """The role's device at one length: the fewest fingers that keep vdsat within its limit at every corner."""
    polarity, flavour, multiple = ROLES[role]
    model = kit.device(polarity, flavour)
    width = finger_width(kit, polarity, flavour)
    fingers = max(fingers_for(current, density_limit(kit, model, length, vdsat_limit(kit, role, corner), corner),
                              width, multiple)
                  for corner, current in currents.items())
    return Device(role, role, polarity, flavour, width, length, fingers)


def point(kit, device, corner, current_a, vds):
    """Table figures of a device at a corner: its density and the drain-voltage table at vds.

    A Vds above the table's axis is read at its top, which understates gm ro. A density under
    the table's lowest is read there: in weak inversion gm ro hardly moves with the current, and
    the drain capacitance per um not at all.
    """
    model = kit.device(device.polarity, device.flavour)
    density = current_a * 1e6 / (device.width * device.fingers)
    table = tables.load_vds(kit, model)
    floor = max(table.rows(corner, device.length, vds_axis)[0]["id_per_um_ua"] for vds_axis in table.voltages())
    row = table.point(corner, device.length, max(density, floor), min(vds, max(table.voltages())))
    gm = row["gm_id_per_v"] * current_a
    return {"density": density, "gm_s": gm, "ro_ohm": row["gm_ro"] / gm, "gm_ro": row["gm_ro"], "floor": floor,
            "cdd_f": row["cdd_per_um_ff"] * device.width * device.fingers * 1e-15, "vdsat_v": row["vdsat_v"]}


def table_resistance(pair_point, cascode_n, cascode_p, load, boost_db=0.0):
    """Rn || Rp of one side from table points, with the booster gain on both cascodes when given."""
    boost = 10 ** (boost_db / 20)
    rn = cascode_n["ro_ohm"] * (1 + cascode_n["gm_s"] * boost * pair_point["ro_ohm"]) + pair_point["ro_ohm"]
    rp = cascode_p["ro_ohm"] * (1 + cascode_p["gm_s"] * boost * load["ro_ohm"]) + load["ro_ohm"]
    return rn * rp / (rn + rp)


def table_gain(pair_point, cascode_n, cascode_p, load, boost_db=0.0):
    """gm1 (Rn || Rp) in dB from table points."""
    return 20 * math.log10(pair_point["gm_s"] * table_resistance(pair_point, cascode_n, cascode_p, load, boost_db))


def design(kit, tail_by_corner):
    """Every stack device from the tables, and the table figures behind each choice."""
    corners = list(tail_by_corner)
    side = {corner: tail / 2 for corner, tail in tail_by_corner.items()}
    pair = input_pair(kit)
    pair_device = Device("pair", "pair", pair.polarity, pair.flavour, pair.width, pair.length, pair.fingers)

    # tail: the shortest length whose gm ro at its own drain voltage clears TAIL_GM_RO
    study = {"tail": []}
    tail = None
    for length in LENGTHS[kit.name]["tail"]:
        option = candidate(kit, "tail", length, tail_by_corner)
        try:
            least = min(point(kit, option, corner, tail_by_corner[corner], targets(kit, corner)["vds"]["tail"])["gm_ro"]
                        for corner in corners)
        except SizingError as error:
            study["tail"].append({"length_um": length, "fingers": option.fingers, "outside": str(error)})
            continue
        study["tail"].append({"length_um": length, "fingers": option.fingers, "least_gm_ro": least})
        if tail is None and least >= TAIL_GM_RO:
            tail = option
    if tail is None:
        raise SizingError(f"{kit.name}: no tail length reaches gm ro {TAIL_GM_RO:g} at its drain voltage")

    # cascodes and loads: the least output capacitance that clears the gain at every corner
    _, row_db = spec.limit(kit, "gain")
    need_db = row_db + GAIN_ROOM_DB + SELECTION_ROOM_DB
    boost_db = SELECTION_BOOST_DB if rules(kit)["boosted"] else 0.0
    options = {role: [replace(option, fingers=option.fingers * scale)
                      for option in (candidate(kit, role, length, side) for length in LENGTHS[kit.name][role])
                      for scale in FINGER_SCALES]
               for role in ("cascode_n", "cascode_p", "load")}
    study["combinations"] = []
    study["roles"] = {}
    chosen = None

    # every option's table figures at every corner, once
    figures = {}
    for role, devices_ in [("pair", [pair_device])] + list(options.items()):
        for device in devices_:
            try:
                figures[(role, device)] = {corner: point(kit, device, corner, side[corner],
                                                         targets(kit, corner)["vds"][role]) for corner in corners}
            except SizingError as error:
                figures[(role, device)] = str(error)
    pair_figures = figures[("pair", pair_device)]
    if isinstance(pair_figures, str):
        raise SizingError(pair_figures)
    for role, devices_ in options.items():
        study["roles"][role] = []
        for device in devices_:
            found = figures[(role, device)]
            row = {"length_um": device.length, "fingers": device.fingers}
            if isinstance(found, str):
                row["outside"] = found
            else:
                row["least_gm_ro"] = min(item["gm_ro"] for item in found.values())
                row["cdd_f"] = max(item["cdd_f"] for item in found.values())
            study["roles"][role].append(row)

    # the cascodes at both swing ends: each output's cascodes move by the amplitude, one down
    # and the other up
    amplitude = swing_amplitude(kit)
    ends = {}
    for role in ("cascode_n", "cascode_p"):
        for device in options[role]:
            for sign in (-1, 1):
                try:
                    ends[(role, device, sign)] = {
                        corner: point(kit, device, corner, side[corner],
                                      targets(kit, corner)["vds"][role] + sign * amplitude) for corner in corners}
                except SizingError as error:
                    ends[(role, device, sign)] = str(error)

    for cascode_n in options["cascode_n"]:
        for cascode_p in options["cascode_p"]:
            for load in options["load"]:
                entry = {"cascode_n": (cascode_n.length, cascode_n.fingers),
                         "cascode_p": (cascode_p.length, cascode_p.fingers), "load": (load.length, load.fingers)}
                found = [figures[(role, device)] for role, device in (("cascode_n", cascode_n),
                                                                      ("cascode_p", cascode_p), ("load", load))]
                outside = [item for item in found if isinstance(item, str)]
                if outside:
                    study["combinations"].append(dict(entry, outside=outside[0]))
                    continue
                gains = {corner: table_gain(pair_figures[corner], found[0][corner], found[1][corner], found[2][corner],
                                            boost_db) for corner in corners}
                capacitance = max(found[0][corner]["cdd_f"] + found[1][corner]["cdd_f"] for corner in corners)
                least = min(gains.values())

                # one output low (its NMOS cascode squeezed), the other high; the gain is the mean
                # of the two sides' resistances
                low = [ends[("cascode_n", cascode_n, -1)], ends[("cascode_p", cascode_p, 1)]]
                high = [ends[("cascode_n", cascode_n, 1)], ends[("cascode_p", cascode_p, -1)]]
                outside = [item for item in low + high if isinstance(item, str)]
                if outside:
                    study["combinations"].append(dict(entry, least_gain_db=least, outside=outside[0]))
                    continue
                drop = max(gains[corner] - 20 * math.log10(pair_figures[corner]["gm_s"] * (
                    table_resistance(pair_figures[corner], low[0][corner], low[1][corner], found[2][corner], boost_db)
                    + table_resistance(pair_figures[corner], high[0][corner], high[1][corner], found[2][corner],
                                       boost_db)) / 2) for corner in corners)
                entry.update(least_gain_db=least, end_drop_db=drop, output_cdd_f=capacitance)
                study["combinations"].append(entry)

                # least drain capacitance on the outputs, to 5 fF; then the least gate area
                area = sum(device.width * device.fingers * device.length for device in (cascode_n, cascode_p, load))
                rank = (round(capacitance * 1e15 / 5), area)
                if least >= need_db and drop <= END_GAIN_DB - END_GAIN_MARGIN_DB - SELECTION_ROOM_DB / 2 \
                        and (chosen is None or rank < chosen[0]):
                    chosen = (rank, cascode_n, cascode_p, load)
    if chosen is None:
        best = max((entry for entry in study["combinations"] if "least_gain_db" in entry),
                   key=lambda entry: entry["least_gain_db"], default={"least_gain_db": float("nan")})
        raise SizingError(f"{kit.name}: no combination of cascode and load lengths clears {need_db:.1f} dB at every "
                          f"corner in the tables; the best reaches {best['least_gain_db']:.1f} dB")
    _, cascode_n, cascode_p, load = chosen
    devices = {"pair": pair_device, "tail": tail, "cascode_n": cascode_n, "cascode_p": cascode_p, "load": load}
    return {"devices": devices, "study": study, "need_db": need_db, "boost_db": boost_db}


def sized_tails(kit):
    try:
        return dict(SIZED_TAIL_A[kit.name])
    except KeyError:
        raise SizingError(f"{kit.name}: no sized tails") from None


_DESIGNS = {}


def sized_design(kit):
    """The design of the kit's committed tails; computed once per process."""
    if kit.name not in _DESIGNS:
        _DESIGNS[kit.name] = design(kit, sized_tails(kit))
    return _DESIGNS[kit.name]


# RUNS OF THE STACK BENCH

STACK_DEVICES = ("TAIL", "PA", "PB", "CNA", "CNB", "CPA", "CPB", "LA", "LB")
STATES = ("mid", "high", "low")


def run_file(runs, corner):
    return Path(runs) / f"stack_{corner}" / "spec" / "stack" / corner / "stack.json"


def load_runs(kit, runs):
    """The stack bench's result of every corner, each checked for the figures the budgets read."""
    loaded = {}
    for corner in spec.corners(kit):
        path = run_file(runs, corner)
        result = read_json(path, f"run signoff sim ... stack --corner {corner} --schematic")
        try:
            if result["corner"] != corner:
                raise SizingError(f"{path}: corner {result['corner']!r}; {corner} expected")
            for state in STATES:
                devices = result[state]["devices"]
                missing = [name for name in STACK_DEVICES if name not in devices]
                if missing:
                    raise SizingError(f"{path}: {state} lacks {', '.join(missing)}")
                for name, figures in devices.items():
                    for key in ("id", "vds", "vdsat", "gm", "gds", "gmb"):
                        finite(figures[key], f"{path}: {state} {name} {key}")
            for phase in ("phase2", "phase1"):
                for key in ("dc_gain_db", "unity_hz", "closed_hz", "phase_margin_deg", "beta", "incremental_db"):
                    finite(result[phase][key], f"{path}: {phase} {key}")
            for state in ("high", "low"):
                finite(result[state]["gain_db"], f"{path}: {state} gain_db")
            if rules(kit)["boosted"]:
                for kind in ("n", "p"):
                    for key in ("loop_db", "loop_unity_hz"):
                        finite(result["boosters"][kind][key], f"{path}: booster {kind} {key}")
        except (KeyError, TypeError) as error:
            raise SizingError(f"{path}: missing or malformed entry {error}") from None
        loaded[corner] = result
    return loaded


# HEADROOM

def margins(devices, names=STACK_DEVICES):
    """Vds - vdsat of each named device (V), both taken as magnitudes."""
    return {name: abs(devices[name]["vds"]) - abs(devices[name]["vdsat"]) for name in names}


def least(values):
    """(name, value) of the least value; the first name wins a tie."""
    if not values:
        raise SizingError("least: nothing given")
    pick = None
    for name, value in values.items():
        finite(value, f"least: {name}")
        if pick is None or value < pick[1]:
            pick = (name, value)
    return pick


def headroom(run):
    """Least margin of the stack in each state, with the device that holds it."""
    return {state: least(margins(run[state]["devices"])) for state in STATES}


def check_tail(corner, measured_a, design_a, bound=TAIL_DRIFT * 2):
    """The operating point's tail against the design tail: a bias that fails to converge shows here."""
    if not abs(measured_a / design_a - 1) <= bound:
        raise SizingError(f"{corner}: the tail carries {measured_a * 1e6:.1f} uA against {design_a * 1e6:.1f} uA "
                          f"designed; within {bound:.0%} expected")


def check_mid_margin(corner, device, margin_v, bound=MID_MARGIN_V):
    if not margin_v >= bound:
        raise SizingError(f"{corner}: {device} keeps {margin_v * 1e3:.1f} mV over its saturation voltage at "
                          f"mid-swing; at least {bound * 1e3:.0f} mV expected")


def end_drop(run):
    """dB that the incremental gain falls from mid-swing to the worse swing end."""
    return run["phase2"]["incremental_db"] - min(run["high"]["gain_db"], run["low"]["gain_db"])


def check_end_drop(corner, drop_db, bound=END_GAIN_DB - END_GAIN_MARGIN_DB):
    if not drop_db <= bound:
        raise SizingError(f"{corner}: the gain at the swing ends falls {drop_db:.2f} dB under mid-swing; at most "
                          f"{bound:.1f} dB ({END_GAIN_DB:g} dB less a margin of {END_GAIN_MARGIN_DB:g} dB)")


# GAIN BUDGET

def booster_gain(devices, prefix):
    """DC gain of a folded booster from its devices. Each input takes half the input voltage; its
    current splits at its folding node between the folding cascode and the conductances there,
    the reference side's reaches the output through the mirror, and the output node's conductance
    is the mirror's in parallel with the folding cascode's."""
    first, sense = devices[f"{prefix}1"], devices[f"{prefix}2"]
    sink_first, sink_sense = devices[f"{prefix}3"], devices[f"{prefix}4"]
    fold_first, fold_sense = devices[f"{prefix}5"], devices[f"{prefix}6"]
    diode, mirror = devices[f"{prefix}7"], devices[f"{prefix}8"]

    def split(fold, sink, source):
        into = fold["gm"] + fold["gmb"] + fold["gds"]
        return into / (into + sink["gds"] + source["gds"])

    current = (sense["gm"] * split(fold_sense, sink_sense, sense)
               + first["gm"] * split(fold_first, sink_first, first) * mirror["gm"] / diode["gm"]) / 2
    folded = fold_sense["gds"] * (sink_sense["gds"] + sense["gds"]) / (fold_sense["gm"] + fold_sense["gmb"]
                                                                        + fold_sense["gds"])
    return current / (mirror["gds"] + folded)


def side_resistance(cascode, lower, boost):
    """Output resistance of a (regulated) cascode over a device: ro (1 + (gm (1 + A) + gmb) ro_lower) + ro_lower."""
    ro = 1 / cascode["gds"]
    ro_lower = 1 / lower["gds"]
    return ro * (1 + (cascode["gm"] * (1 + boost) + cascode["gmb"]) * ro_lower) + ro_lower


def gain_budget(kit, devices):
    """gm1 (Rn || Rp) of side A in dB, with each booster's gain from its operating point."""
    boost_n = booster_gain(devices, "BNA") if rules(kit)["boosted"] else 0.0
    boost_p = booster_gain(devices, "BPA") if rules(kit)["boosted"] else 0.0
    rn = side_resistance(devices["CNA"], devices["PA"], boost_n)
    rp = side_resistance(devices["CPA"], devices["LA"], boost_p)
    return {"gain_db": 20 * math.log10(devices["PA"]["gm"] * rn * rp / (rn + rp)), "rn_ohm": rn, "rp_ohm": rp,
            "booster_n_db": 20 * math.log10(boost_n) if boost_n else None,
            "booster_p_db": 20 * math.log10(boost_p) if boost_p else None}


def check_gain(kit, corner, gain_db, room_db=GAIN_ROOM_DB):
    _, row_db = spec.limit(kit, "gain")
    if not gain_db >= row_db + room_db:
        raise SizingError(f"{corner}: DC gain {gain_db:.2f} dB; the row's {row_db:g} dB plus {room_db:g} dB expected")


def check_agreement(corner, budget_db, ac_db, bound=BUDGET_AGREEMENT_DB):
    if not abs(budget_db - ac_db) <= bound:
        raise SizingError(f"{corner}: gain budget {budget_db:.2f} dB against {ac_db:.2f} dB from the AC run; within "
                          f"{bound:g} dB expected")


# POLES

def node_poles(kit, design, run):
    """Cascode-node poles (Hz) from the operating point's conductances and the tables' capacitances."""
    devices = run["mid"]["devices"]
    side = run["tail_a"] / 2
    parts = design["devices"]
    corner = run["corner"]

    def capacitance(role, column):
        device = parts[role]
        model = kit.device(device.polarity, device.flavour)
        width = device.width * device.fingers
        row = tables.load(kit, model).point(corner, device.length, side * 1e6 / width)
        return row[column] * width * 1e-15

    x = capacitance("pair", "cdd_per_um_ff") + capacitance("cascode_n", "css_per_um_ff")
    y = capacitance("load", "cdd_per_um_ff") + capacitance("cascode_p", "css_per_um_ff")
    cn, cp = devices["CNA"], devices["CPA"]
    return {"x_hz": (cn["gm"] + cn["gmb"] + cn["gds"] + devices["PA"]["gds"]) / (2 * math.pi * x),
            "y_hz": (cp["gm"] + cp["gmb"] + cp["gds"] + devices["LA"]["gds"]) / (2 * math.pi * y),
            "x_f": x, "y_f": y}


def check_booster(corner, kind, unity_hz, closed_hz, pole_hz):
    if not closed_hz < unity_hz < pole_hz:
        raise SizingError(f"{corner}: the {kind} booster loop crosses at {unity_hz / 1e6:.1f} MHz; above the closed "
                          f"loop's {closed_hz / 1e6:.1f} MHz and under the cascode pole at {pole_hz / 1e6:.0f} MHz "
                          "expected")


# SUPPLY

VDD_DEVICES = {  # devices of the core that draw from VDD, by supply term
    "tail, through the loads": ("LA", "LB"),
    "VCMI replica": ("RC",),
    "VCMI buffer": ("EAT", "BU"),
}
BOOSTER_VDD = ("BNAT", "BNA7", "BNA8", "BNBT", "BNB7", "BNB8", "BPA3", "BPA4", "BPB3", "BPB4")
BIAS_RATIO = 4  # the bias generator copies each booster and buffer bias at 1:4
# Each bias voltage that the core takes from a branch of its own (the cascode gates, the
# booster references and the replica's drain target) is counted as one branch of this current,
# an estimate that the bias generator must meet. The tail gate's branch is part one's output branch.
BIAS_BRANCH_A = 2e-6
BRANCH_PORTS = {"sky130": ("VCASN", "VCASP", "VSREF"), "sg13g2": ("VCASN", "VREFN", "VREFP", "VSREF")}


def bias_branches(kit):
    """Currents (A) of the branches that will set the core's bias voltages."""
    result = {f"{len(BRANCH_PORTS[kit.name])} bias-voltage branches ({', '.join(BRANCH_PORTS[kit.name])})":
              len(BRANCH_PORTS[kit.name]) * BIAS_BRANCH_A}
    if rules(kit)["boosted"]:
        booster = BOOSTER[kit.name]
        fold = booster["sink_a"] - booster["tail_a"] / 2
        mirrored = 2 * (booster["tail_a"] + booster["sink_a"] + fold)
        result[f"booster bias mirrors at 1:{BIAS_RATIO}"] = mirrored / BIAS_RATIO
    buffer = BUFFER[kit.name]
    result[f"VCMI buffer bias mirrors at 1:{BIAS_RATIO}"] = (buffer["amp_a"] + buffer["pullup_a"]) / BIAS_RATIO
    return result


def supply_terms(kit, run, part_one_row):
    """Every term of the supply at one corner: the core's own from its operating point, the bias
    branches this step adds, and part one's bias core and estimates."""
    devices = run["mid"]["devices"]
    terms = [(name, sum(devices[device]["id"] for device in names), "operating point")
             for name, names in VDD_DEVICES.items()]
    if rules(kit)["boosted"]:
        terms.append(("cascode boosters", sum(devices[name]["id"] for name in BOOSTER_VDD), "operating point"))
    terms += [(name, current, "estimate for the bias generator") for name, current in bias_branches(kit).items()]
    terms += [("bias core and output branch", part_one_row["bias_a"], "part one's operating point"),
              ("start-up", reference.STARTUP_A, "part one's bound"),
              ("VCMFB_REF load replica", run["tail_a"] / (2 * reference.REPLICA_RATIO),
               f"1:{reference.REPLICA_RATIO} of one load (plan)"),
              ("switch charge times fs", reference.SWITCH_CHARGE_A[kit.name], "plan's ff_hot estimate (switch issue)")]
    for name, current, _ in terms:
        finite(current, f"supply term {name}")
        if current < 0:
            raise SizingError(f"{run['corner']}: supply term {name} is {current!r} A")
    return [{"name": name, "current_a": current, "source": source} for name, current, source in terms]


# SETTLING WITH THE SIZED STACK

def settling(kit, design, run, tail_a, gm_s):
    """Part one's settling budget at a corner with the sized stack: the drains of both cascodes on
    each output (DR19), the operating point's output resistance and the cascode node's pole."""
    corner = run["corner"]
    figures = integrator.ota(kit, corner, tail_a, gm_s)
    side = tail_a / 2
    target = targets(kit, corner)
    drains = sum(point(kit, design["devices"][role], corner, side, target["vds"][role])["cdd_f"]
                 for role in ("cascode_n", "cascode_p"))
    devices = run["mid"]["devices"]
    budget = gain_budget(kit, devices)
    cascode, pair = devices["CNA"], devices["PA"]
    into = cascode["gm"] + cascode["gmb"] + cascode["gds"]
    share = into / (into + pair["gds"])
    rout = budget["rn_ohm"] * budget["rp_ohm"] / (budget["rn_ohm"] + budget["rp_ohm"])
    figures = dict(figures, cout_f=drains, rout_ohm=rout,
                   pole2_hz=node_poles(kit, design, run)["x_hz"], share=share,
                   output_gm_s=share * figures["gm_s"], output_slew_a=share * tail_a)
    integ = integrator.assemble(kit, corner, figures)
    return {"settling_s": settling_time(integ, figures["output_gm_s"], figures["rout_ohm"], figures["pole2_hz"],
                                        figures["output_slew_a"]),
            "drains_f": drains, "share": share}


# PART TWO

def analyse(kit, sized_one, runs):
    """Every figure of part two from the stack runs and part one's result (sizing.json)."""
    loaded = load_runs(kit, runs)
    name, tails_one = tails(kit, sized_one)
    sized = sized_tails(kit)
    for corner, tail in tails_one.items():
        if abs(tail / sized[corner] - 1) > TAIL_DRIFT:
            raise SizingError(f"{kit.name} {corner}: part one's {name} tail is {tail * 1e6:.1f} uA; the stack is sized "
                              f"for {sized[corner] * 1e6:.1f} uA (SIZED_TAIL_A), more than {TAIL_DRIFT:.0%} apart")
    design = sized_design(kit)
    entry = next(item for item in sized_one["reference"]["candidates"] if item["candidate"] == name)
    disagreement = sized_one["reference"]["disagreement"]
    limit_s = settling_limit_s(kit)
    _, row_db = spec.limit(kit, "gain")

    corners = {}
    failures = []
    for corner, run in loaded.items():
        room = headroom(run)
        budget = gain_budget(kit, run["mid"]["devices"])
        ac = run["phase2"]["dc_gain_db"]
        poles = node_poles(kit, design, run)
        row = entry["corners"][corner]
        settle = settling(kit, design, run, row["tail_a"], row["gm_s"])
        cut = gain_budget(kit, run["cascode_cut"]["devices"])["gain_db"]
        halved_tail = run["tail_halved"]["devices"]["TAIL"]["id"]
        halved_settling = integrator.predict(kit, corner, halved_tail)
        result = {
            "target": run["target"], "nodes": {key_: value for key_, value in run["mid"].items() if key_ != "devices"},
            "margins": {state: margins(run[state]["devices"], run[state]["devices"].keys()) for state in STATES},
            "saturation": {state: {name: {"vds_v": abs(run[state]["devices"][name]["vds"]),
                                          "vdsat_v": abs(run[state]["devices"][name]["vdsat"])}
                                   for name in STACK_DEVICES} for state in STATES},
            "least": {state: {"device": device, "margin_v": value} for state, (device, value) in room.items()},
            "end_drop_db": end_drop(run), "gain_ends_db": {state: run[state]["gain_db"] for state in ("high", "low")},
            "gain_db": ac, "budget_db": budget["gain_db"], "gap_db": budget["gain_db"] - ac,
            "booster_gain_db": {"n": budget["booster_n_db"], "p": budget["booster_p_db"]},
            "phase2": run["phase2"], "phase1": run["phase1"], "poles": poles,
            "boosters": run.get("boosters"),
            "supply_terms": supply_terms(kit, run, row),
            "settling_s": settle["settling_s"], "output_drains_f": settle["drains_f"],
            "vcmi_load": {"vcmi_v": run["vcmi_load"]["vcmi_v"], "s_v": run["vcmi_load"]["s_v"],
                          "shift_v": run["vcmi_load"]["vcmi_v"] - run["mid"]["vcmi_v"],
                          "margins": margins(run["vcmi_load"]["devices"], ("BO", "BU", "EA1", "EA2"))},
            "faults": {"cascode_cut": {"length_um": run["cascode_cut"]["length_um"], "budget_db": cut,
                                       "ac_db": run["cascode_cut"]["dc_gain_db"]},
                       "tail_halved": {"tail_a": halved_tail, "settling_s": halved_settling}},
        }
        result["supply_a"] = sum(term["current_a"] for term in result["supply_terms"])
        checks = [(check_tail, (corner, run["mid"]["devices"]["TAIL"]["id"], run["tail_a"])),
                  (check_mid_margin, (corner, room["mid"][0], room["mid"][1])),
                  (check_end_drop, (corner, result["end_drop_db"])),
                  (check_gain, (kit, corner, ac)),
                  (check_agreement, (corner, budget["gain_db"], ac))]
        if rules(kit)["boosted"]:
            for kind, pole in (("n", poles["x_hz"]), ("p", poles["y_hz"])):
                checks.append((check_booster, (corner, kind, run["boosters"][kind]["loop_unity_hz"],
                                               run["phase2"]["closed_hz"], pole)))
        for check, arguments in checks:
            try:
                check(*arguments)
            except SizingError as error:
                failures.append(f"{kit.name} {error}")
        corners[corner] = result

    highest, _ = worst({corner: row["supply_a"] for corner, row in corners.items()})
    slowest, slowest_s = worst({corner: row["settling_s"] for corner, row in corners.items()})
    cut_tt_db = corners["tt"]["faults"]["cascode_cut"]["ac_db"]
    cut_worst, cut_db = worst({corner: row["faults"]["cascode_cut"]["budget_db"] for corner, row in corners.items()},
                              largest=False)
    halved_corner, halved_s = worst({corner: row["faults"]["tail_halved"]["settling_s"]
                                     for corner, row in corners.items()})
    supply_a = corners[highest]["supply_a"]
    return {
        "reference": name,
        "rules": rules(kit), "swing_amplitude_v": swing_amplitude(kit),
        "bounds": {"mid_margin_v": MID_MARGIN_V, "end_gain_db": END_GAIN_DB, "end_gain_margin_db": END_GAIN_MARGIN_DB,
                   "gain_room_db": GAIN_ROOM_DB, "agreement_db": BUDGET_AGREEMENT_DB, "gain_row_db": row_db},
        "devices": {role: {"model": kit.device(device.polarity, device.flavour), "finger_um": device.width,
                           "length_um": device.length, "fingers": device.fingers,
                           "width_um": device.width * device.fingers}
                    for role, device in design["devices"].items()},
        "selection": design["study"], "selection_need_db": design["need_db"], "selection_boost_db": design["boost_db"],
        "booster": BOOSTER.get(kit.name), "buffer": {key_: value for key_, value in BUFFER[kit.name].items()},
        "buffer_load_a": BUFFER_LOAD_A,
        "corners": corners,
        "supply": {"corner": highest, "supply_a": supply_a, "limit_a": supply_limit_a(kit),
                   "margin": 1 - supply_a / supply_limit_a(kit), "terms": corners[highest]["supply_terms"]},
        "settling": {"corner": slowest, "settling_s": slowest_s, "limit_s": limit_s,
                     "margin": 1 - slowest_s / limit_s, "disagreement": disagreement},
        "faults": {"cascode_cut": {"corner": cut_worst, "budget_db": cut_db,
                                   "length_um": corners["tt"]["faults"]["cascode_cut"]["length_um"],
                                   "ac_tt_db": cut_tt_db,
                                   "caught": cut_db < row_db and cut_tt_db < row_db},
                   "tail_halved": {"corner": halved_corner, "settling_s": halved_s, "caught": halved_s > limit_s}},
        "failures": failures,
    }


def render_core(kit, devices=None, breaks=()):
    """The core's schematic netlist for the sized design, or for devices in its place."""
    from ..netlist.ota_core import render_ota_core

    if devices is None:
        devices = sized_design(kit)["devices"]
    return render_ota_core(kit, devices, rules(kit)["boosted"], BOOSTER.get(kit.name), BUFFER[kit.name], breaks)
