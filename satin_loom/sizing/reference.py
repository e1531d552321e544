import argparse
import json
import math
import os
import sys
from pathlib import Path

import numpy as np

from ..kits import KitError, get_kit
from . import SizingError, data, spec
from .data import input_pair
from .settling import settling_limit_s, supply_limit_a
from .spice import figures, header_from_env, read_json, run

# CANDIDATES
# In the order in which they are weighed: the first that closes both budgets is taken.
CANDIDATES = ("poly", "sc", "rbias")
LABELS = {
    "poly": "low-TC poly resistor",
    "sc": "switched-capacitor resistor of MIM units",
    "rbias": "external RBIAS, 1 % tolerance",
}

# BIAS CORE AND TAIL MIRROR
CORE_A = 5e-6  # each core branch at tt
RATIO = 4  # (W/L)10 = RATIO (W/L)5 unless --ratio is given
DESIGN_TAIL_A = 230e-6  # M5 sits at the input pair's current density at this tail
GRID = tuple(range(24, 89, 4))  # tail m factors: about 115 to 410 uA at tt
RBIAS_TOLERANCE = 0.01
ZERO_FRACTION = 0.1  # a branch under this share of its design current has fallen to the zero state
SERVO_GAIN = 1e4
SERVO_ERROR_V = 1e-3
STEP_V = 1e-3  # differential step on each gate, as in the pair_gm bench

# Mirror and tail devices (model, width and length in um). The tail takes the same finger as its
# diode, m times. Drain voltages of the tail and the pair are held by bench-only sources. The IHP
# tail is 2 um long because at 1 um, with 0.2 V on its drain, its ratio to the diode fell from
# 0.95 at ff_hot to 0.86 at ss_cold.
KIT_DESIGN = {
    "sky130": {
        "mirror": ("sky130_fd_pr__pfet_01v8", 20.0, 2.0),
        "tail": ("sky130_fd_pr__nfet_01v8", 3.5, 1.0),
        "tail_vds": 0.25,
        "pair_vds": 0.35,
        "guess": {"g5": 0.57, "gp": -1.14, "bn": 0.72, "cm": 0.8},  # start values, V (gp below VDD)
    },
    "sg13g2": {
        "mirror": ("sg13_lv_pmos", 10.0, 2.0),
        "tail": ("sg13_lv_nmos", 5.2, 2.0),
        "tail_vds": 0.2,
        "pair_vds": 0.25,
        "guess": {"g5": 0.45, "gp": -0.6, "bn": 0.5, "cm": 0.55},
    },
}
INSTANCE = {
    "sky130": "{model} W={width:.6g} L={length:.6g} m={m}",
    "sg13g2": "{model} w={width:.6g}u l={length:.6g}u ng=1 m={m}",
}

# REFERENCE ELEMENTS
# Each constant below is printed again by the derive command (and checked by every tt run), from
# the tt models: the ideal resistor that sets 5 uA in the core, the poly string with the least
# first-order temperature coefficient at 27 C at that resistance, and the side of the MIM units
# that switch it at fs. The core's resistor depends on the ratio K, so each is keyed by kit and K.
NOMINAL_OHM = {
    ("sky130", 2): 5962.02, ("sky130", 3): 9079.73, ("sky130", 4): 11227.2,
    ("sg13g2", 2): 8238.0, ("sg13g2", 3): 10836.5, ("sg13g2", 4): 12626.1,
}
POLY_KINDS = {
    "sky130": (("sky130_fd_pr__res_high_po", 0.69), ("sky130_fd_pr__res_xhigh_po", 0.69)),
    "sg13g2": (("rppd", 0.5),),
}
# In ngspice the body of res_xhigh_po is a voltage-dependent resistor, which drops the model's
# tc1 and tc2, so it reads about -8 ppm/K and no share of res_high_po can cancel anything.
POLY = {  # pieces in series: model, width and length in um
    ("sky130", 2): (("sky130_fd_pr__res_xhigh_po", 0.69, 1.89),),
    ("sky130", 3): (("sky130_fd_pr__res_xhigh_po", 0.69, 2.88),),
    ("sky130", 4): (("sky130_fd_pr__res_xhigh_po", 0.69, 3.56),),
    ("sg13g2", 2): (("rppd", 0.5, 15.945),),
    ("sg13g2", 3): (("rppd", 0.5, 21.065),),
    ("sg13g2", 4): (("rppd", 0.5, 24.59),),
}
SC_UNITS = 64
SC_SIDE_UM = {
    ("sky130", 2): 10.3, ("sky130", 3): 8.32, ("sky130", 4): 7.465,
    ("sg13g2", 2): 10.21, ("sg13g2", 3): 8.895, ("sg13g2", 4): 8.24,
}
MIM = {"sky130": "sky130_fd_pr__cap_mim_m3_1", "sg13g2": "cap_cmim"}
OUTPUT = "biasop.json"
HOLD_RATIO = 9  # hold capacitor against the switched one, for 10 % ripple
DERIVE_TOLERANCE = 0.005
TC_TEMPS = (-40.0, 27.0, 85.0)
PROBE_V = 0.05  # across a resistor alone: the core's drop at 5 uA
PROBE_HZ = 1e6

# SUPPLY ESTIMATES
# Terms the operating point cannot see yet, in amperes; each names where it comes from.
STARTUP_A = 1e-6
VCMI_BUFFER_A = 10e-6
REPLICA_RATIO = 32
SWITCH_CHARGE_A = {"sky130": 20e-6, "sg13g2": 15e-6}
BOOSTERS_A = {"sg13g2": 18.6e-6}


# DEVICES

def resolve(kit):
    if not isinstance(kit, str):
        return kit
    try:
        return get_kit(kit)
    except KitError as error:
        raise SizingError(str(error)) from None


def core_device(kit):
    """M5: the input pair's model and length at the pair's current density at the design tail."""
    pair = input_pair(kit)
    density = DESIGN_TAIL_A / 2 / (pair.width * pair.fingers)
    return kit.device(pair.polarity, pair.flavour), kit.snap(CORE_A / density), pair.length


def device(kit, name, drain, gate, source, bulk, sizes, m=1):
    model, width, length = sizes
    return f"X{name} {drain} {gate} {source} {bulk} " + INSTANCE[kit.name].format(
        model=model, width=width, length=length, m=m)


def design(kit):
    if kit.name not in KIT_DESIGN:
        raise SizingError(f"kit: {kit.name!r} has no bias design; allowed: {', '.join(KIT_DESIGN)}")
    return KIT_DESIGN[kit.name]


def check_ratio(ratio):
    """K as an integer of 2 or more; a string from the command line is read first.

    M10 is M5's device m = K times, so K must be a whole number, and at K = 1 the loop has no
    gate-voltage difference to put across R.
    """
    value = ratio
    if isinstance(ratio, str):
        try:
            value = int(ratio)
        except ValueError:
            pass
    if isinstance(value, bool) or not isinstance(value, int) or value < 2:
        raise SizingError(f"ratio: {ratio!r}; (W/L)10/(W/L)5 must be an integer of 2 or more")
    return value


def stored(table, name, kit, ratio):
    """A constant of the reference elements at kit and ratio."""
    ratio = check_ratio(ratio)
    if (kit.name, ratio) not in table:
        known = sorted(key[1] for key in table if key[0] == kit.name)
        raise SizingError(f"{name}: no entry for {kit.name} at ratio {ratio} (stored: {known}); run "
                          f"python -m satin_loom.sizing.reference derive --kit {kit.name} --ratio {ratio} "
                          f"and add its constants")
    return table[(kit.name, ratio)]


# ELEMENT NETLISTS

def poly_lines(kit, node, ratio):
    """The poly string from node to ground, pieces in series."""
    pieces = stored(POLY, "POLY", kit, ratio)
    lines = []
    for index, (model, width, length) in enumerate(pieces):
        top = node if index == 0 else f"{node}_{index}"
        bottom = "0" if index == len(pieces) - 1 else f"{node}_{index + 1}"
        lines.append(resistor_line(kit, f"Xpoly{index}_{node}", top, bottom, model, width, length))
    return lines


def resistor_line(kit, name, top, bottom, model, width, length):
    if kit.name == "sky130":
        return f"{name} {top} {bottom} 0 {model} w={width:.6g} l={length:.6g}"
    return f"{name} {top} {bottom} 0 {model} w={width:.6g}e-6 l={length:.6g}e-6 b=0 m=1"


def mim_line(kit, name, top, bottom, side, units):
    if kit.name == "sky130":
        return f"{name} {top} {bottom} {MIM[kit.name]} W={side:.6g} L={side:.6g} m={units}"
    return f"{name} {top} {bottom} {MIM[kit.name]} w={side:.6g}u l={side:.6g}u m={units}"


def rbias_factor(kit, corner):
    """+1 % where the kit's resistors are at their high corner, -1 % at the low one."""
    res = corner.get("res")
    if res in (None, "nom", "typ"):
        return 1.0
    if res in ("high", "wcs"):
        return 1 + RBIAS_TOLERANCE
    if res in ("low", "bcs"):
        return 1 - RBIAS_TOLERANCE
    raise SizingError(f"{kit.name}: resistor corner {res!r} is neither high nor low")


# CORE DECK

def core_lines(kit, element, ratio):
    """Core, output branch and the gm replicas of M5 and M10; element puts R from node r to ground."""
    ratio = check_ratio(ratio)
    chosen = design(kit)
    model, width, length = core_device(kit)
    core = (model, width, length)
    lines = [
        "* SUPPLIES",
        "Vdd vdd 0 {vdd}",
        "Vstep step 0 0",
        "",
        "* CONSTANT-GM CORE",
        "Vcore5 vdd p5 0",
        "Vcore10 vdd p10 0",
        "Vout vdd pout 0",
        device(kit, "P5", "g5", "gp", "p5", "vdd", chosen["mirror"]),
        device(kit, "P10", "gp", "gp", "p10", "vdd", chosen["mirror"]),
        device(kit, "M5", "g5", "g5", "0", "0", core),
        device(kit, "M10", "gp", "g5", "r", "0", core, m=ratio),
        *element,
        "",
        "* OUTPUT BRANCH INTO THE TAIL DIODE",
        device(kit, "PO", "bn", "gp", "pout", "vdd", chosen["mirror"]),
        device(kit, "MR", "bn", "bn", "0", "0", chosen["tail"]),
        "",
        "* GM REPLICAS OF M5 AND M10 (bench only): own bias copied, gate stepped",
        "Bg5 g5r 0 V=v(g5)+v(step)",
        "Bd5 d5x 0 V=v(g5)",
        "Vr5 d5x d5r 0",
        device(kit, "M5R", "d5r", "g5r", "0", "0", core),
        "Bs10 s10r 0 V=v(r)",
        "Bd10 d10x 0 V=v(gp)",
        "Vr10 d10x d10r 0",
        device(kit, "M10R", "d10r", "g5r", "s10r", "0", core, m=ratio),
        "Bb10 b10r 0 V=v(step)",
        "Vb10 d10x d10b 0",
        device(kit, "M10B", "d10b", "g5", "s10r", "b10r", core, m=ratio),
        "Bdd10 d10y 0 V=v(gp)+v(step)",
        "Vd10 d10y d10d 0",
        device(kit, "M10D", "d10d", "g5", "s10r", "0", core, m=ratio),
    ]
    return lines


def nodesets(kit, corner_vdd, copies=()):
    guess = design(kit)["guess"]
    sets = [f"v(g5)={guess['g5']}", f"v(gp)={corner_vdd + guess['gp']:.4g}", f"v(bn)={guess['bn']}"]
    for n in copies:
        sets += [f"v(cm{n})={guess['cm']}", f"v(t{n})={design(kit)['tail_vds']}"]
    return ".nodeset " + " ".join(sets)


CORE_MEASURES = """let core5 = i(Vcore5)[1]
let core10 = i(Vcore10)[1]
let output = i(Vout)[1]
let gm5 = (i(Vr5)[2] - i(Vr5)[0]) / {span}
let gm10 = (i(Vr10)[2] - i(Vr10)[0]) / {span}
let gmb10 = (i(Vb10)[2] - i(Vb10)[0]) / {span}
let gds10 = (i(Vd10)[2] - i(Vd10)[0]) / {span}
let vr = v(r)[1]
let vg5 = v(g5)[1]
let vgp = v(gp)[1]
let vbn = v(bn)[1]
echo "core5 = $&core5"
echo "core10 = $&core10"
echo "output = $&output"
echo "gm5 = $&gm5"
echo "gm10 = $&gm10"
echo "gmb10 = $&gmb10"
echo "gds10 = $&gds10"
echo "vr = $&vr"
echo "vg5 = $&vg5"
echo "vgp = $&vgp"
echo "vbn = $&vbn"
"""
CORE_NAMES = ("core5", "core10", "output", "gm5", "gm10", "gmb10", "gds10", "vr", "vg5", "vgp", "vbn")


def core_figures(text, where):
    values = figures(text, CORE_NAMES, where)
    result = {
        "core_a": [values["core5"], values["core10"]],
        "output_a": values["output"],
        "bias_a": values["core5"] + values["core10"] + values["output"],
        "gm5_s": values["gm5"],
        "gm10_s": values["gm10"],
        "gmb10_s": values["gmb10"],
        "gds10_s": values["gds10"],
        "element_v": values["vr"],
        "nodes_v": {"g5": values["vg5"], "gp": values["vgp"], "bn": values["vbn"]},
    }
    return result


def hand_core(result, ohms, ratio):
    """Core current from the loop law with the operating point's gm, for a second look.

    M5 and M10 carry the same current at densities K:1, so their gate voltages differ by the
    integral of dI / gm from I/K to I, here the trapezoid in ln I: ln(K)/2 (I5/gm5 + I10/gm10).
    M10's drain sits higher than the diode's, which lowers its gate voltage by gds/gm per volt,
    and its source sits on R, so its body effect takes a share gmb/gm of the drop. Strong
    inversion gives gm5 R = 2 (1 - 1/sqrt K) and weak inversion gm5 R = n ln K.
    """
    core5, core10 = result["core_a"]
    gate = math.log(ratio) / 2 * (core5 / result["gm5_s"] + core10 / result["gm10_s"])
    nodes = result["nodes_v"]
    drain = result["gds10_s"] / result["gm10_s"] * ((nodes["gp"] - result["element_v"]) - nodes["g5"])
    return (gate + drain) / (ohms * (1 + result["gmb10_s"] / result["gm10_s"]))


def core_deck(kit, header, element, vdd, ratio, title="Constant-gm core alone"):
    lines = [f"* {title}", f".include {header}", ""]
    lines += core_lines(kit, element, ratio)
    lines += ["", nodesets(kit, vdd), "", ".control", f"dc Vstep {-STEP_V:g} {STEP_V:g} {STEP_V:g}"]
    lines += CORE_MEASURES.format(span=2 * STEP_V).splitlines()
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def core_point(kit, header, folder, element, ohms, vdd, ratio, name="core"):
    """The core alone with an element of known ohms: its figures and the hand current."""
    text = run(kit, core_deck(kit, header, element, vdd, ratio), folder, name)
    result = core_figures(text, f"{folder}/{name}.out")
    result["hand_core_a"] = hand_core(result, ohms, ratio)
    return result


# OPERATING POINT OF ONE CANDIDATE

def element_for(kit, candidate, corner, ratio):
    """Netlist lines of the element, control lines that set it, and its fixed description."""
    nominal = stored(NOMINAL_OHM, "NOMINAL_OHM", kit, ratio)
    if candidate == "poly":
        return poly_lines(kit, "r", ratio), [], {"pieces": [
            {"model": model, "w_um": width, "l_um": length}
            for model, width, length in stored(POLY, "POLY", kit, ratio)]}
    if candidate == "rbias":
        value = nominal * rbias_factor(kit, corner)
        return [f"Rbias r 0 {value:.9g}"], [], {"ideal_ohm": value, "tolerance": RBIAS_TOLERANCE,
                                                "note": "ideal bench resistor at a pin, no temperature coefficient"}
    if candidate == "sc":
        side = stored(SC_SIDE_UM, "SC_SIDE_UM", kit, ratio)
        lines = [
            "* switched-capacitor resistor as its average 1/(fs C), C measured below (bench only)",
            f"Rsc r 0 {nominal:.9g}",
            "Vmim mim 0 dc 0 ac 1",
            mim_line(kit, "Xmim", "mim", "0", side, SC_UNITS),
        ]
        control = [
            f"ac lin 1 {PROBE_HZ:g} {PROBE_HZ:g}",
            f"let cmim = -imag(i(Vmim)) / (2 * pi * {PROBE_HZ:g})",
            f"let rsc = 1 / ({data.CLOCK_HZ:g} * cmim)",
            'echo "capacitance = $&cmim"',
            "alter Rsc = $&rsc",
        ]
        return lines, control, {"units": SC_UNITS, "side_um": side, "mim": MIM[kit.name],
                                "note": "the DC companion resistor that sets the current with the clock stopped is "
                                        "switched out while the clock runs; its size is for the bias generator"}
    raise SizingError(f"candidate: {candidate!r}; allowed: {', '.join(CANDIDATES)}")


def op_deck(kit, candidate, header, netlist, corner_name, corner, ratio):
    chosen = design(kit)
    element, control, _ = element_for(kit, candidate, corner, ratio)
    cell = f"pair_input_{kit.name}"
    lines = [f"* Bias core, tail mirror and input pair: {candidate} at {corner_name}, K = {ratio}",
             f".include {header}", f".include {netlist}", ""]
    lines += core_lines(kit, element, ratio)
    lines += ["", "* TAILS AND PAIRS, ONE PER TAIL FACTOR",
              f"Vtailds tailds 0 {chosen['tail_vds']}"]
    for n in GRID:
        lines += [
            device(kit, f"T{n}", f"t{n}", "bn", "0", "0", chosen["tail"], m=n),
            f"Vt{n} s{n} t{n} 0",
            "* servo sets VCMI so that the tail drain sits at tailds (bench only)",
            f"Ecm{n} cm{n} 0 tailds t{n} {SERVO_GAIN:g}",
            f"Bga{n} ga{n} 0 V=v(cm{n})+v(step)",
            f"Bgb{n} gb{n} 0 V=v(cm{n})-v(step)",
            "* pair drains a fixed Vds above the source (bench only)",
            f"Edx{n} dx{n} 0 s{n} 0 1",
            f"Vdsa{n} dy{n} dx{n} {chosen['pair_vds']}",
            f"Vda{n} dy{n} da{n} 0",
            f"Vdb{n} dy{n} db{n} 0",
            f"Xpair{n} ga{n} gb{n} da{n} db{n} s{n} 0 {cell}",
        ]
    # On some extracted pairs gmin stepping stops on a singular matrix at the core's gate node, which
    # the run refuses even though source stepping then converges. Source stepping alone ramps the
    # supply as a start-up would.
    lines += ["", nodesets(kit, corner["vdd"], GRID), ".option gminsteps=0", "", "* ANALYSIS", ".control"]
    lines += control
    lines += [f"dc Vstep {-STEP_V:g} {STEP_V:g} {STEP_V:g}"]
    lines += CORE_MEASURES.format(span=2 * STEP_V).splitlines()
    for n in GRID:
        lines += [
            f"let tail{n} = i(Vt{n})[1]",
            f"let idiff{n} = i(Vda{n}) - i(Vdb{n})",
            f"let gm{n} = (idiff{n}[2] - idiff{n}[0]) / {2 * STEP_V:g} / 2",
            f"let vcmi{n} = v(cm{n})[1]",
            f"let vtail{n} = v(t{n})[1]",
            f'echo "tail{n} = $&tail{n}"',
            f'echo "gm{n} = $&gm{n}"',
            f'echo "vcmi{n} = $&vcmi{n}"',
            f'echo "vtail{n} = $&vtail{n}"',
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def operating_point(kit, candidate, header, netlist, folder, corner_name, corner, ratio=RATIO):
    deck = op_deck(kit, candidate, header, netlist, corner_name, corner, ratio)
    text = run(kit, deck, folder, f"op_{candidate}")
    where = f"{folder}/op_{candidate}.out"
    result = core_figures(text, where)
    _, _, element = element_for(kit, candidate, corner, ratio)
    if candidate == "sc":
        capacitance = figures(text, ("capacitance",), where)["capacitance"]
        area = SC_UNITS * element["side_um"] ** 2
        element.update(capacitance_f=capacitance, hold_f=HOLD_RATIO * capacitance, area_um2=area,
                       hold_area_um2=HOLD_RATIO * area)
        result["element_ohm"] = 1 / (data.CLOCK_HZ * capacitance)
    elif candidate == "rbias":
        result["element_ohm"] = element["ideal_ohm"]
    else:
        result["element_ohm"] = result["element_v"] / result["core_a"][1]
    result["element"] = element
    names = [f"{kind}{n}" for n in GRID for kind in ("tail", "gm", "vcmi", "vtail")]
    values = figures(text, names, where)
    result["points"] = [{"n": n, "tail_a": values[f"tail{n}"], "gm_s": values[f"gm{n}"], "vcmi_v": values[f"vcmi{n}"],
                         "tail_vds_v": values[f"vtail{n}"]} for n in GRID]
    check_candidate(kit, candidate, result, where, design(kit)["tail_vds"])
    for point in result["points"]:
        point["gm_id"] = point["gm_s"] / (point["tail_a"] / 2)
        point["mirror_ratio"] = point["tail_a"] / (point["n"] * result["output_a"])
    result["hand_core_a"] = hand_core(result, result["element_ohm"], ratio)
    return result


def check_candidate(kit, candidate, result, where, tail_vds=None):
    """A branch in the zero state, a railed servo or a negative gm fails the point."""
    for index, current in enumerate(result["core_a"]):
        if not current > ZERO_FRACTION * CORE_A:
            raise SizingError(f"{where}: {candidate} core branch {index + 1} carries {current:.3g} A, the zero "
                              f"state; the loop did not reach its operating point")
    if not result["output_a"] > ZERO_FRACTION * CORE_A:
        raise SizingError(f"{where}: {candidate} output branch carries {result['output_a']:.3g} A, the zero state")
    for point in result["points"]:
        n = point["n"]
        if not point["tail_a"] > ZERO_FRACTION * n * CORE_A:
            raise SizingError(f"{where}: {candidate} tail {n} carries {point['tail_a']:.3g} A, the zero state")
        if not point["gm_s"] > 0:
            raise SizingError(f"{where}: {candidate} tail {n}: pair gm {point['gm_s']:.3g} S is not positive")
        if tail_vds is not None and abs(point["tail_vds_v"] - tail_vds) > SERVO_ERROR_V:
            raise SizingError(f"{where}: {candidate} tail {n}: drain at {point['tail_vds_v']:.4g} V, not "
                              f"{tail_vds:g} V; the VCMI servo railed")


# DERIVATION OF THE ELEMENT CONSTANTS AT TT

def tt_vdd(kit):
    return float(spec.corners(kit)["tt"]["vdd"])


def nominal_search(kit, header, folder, ratio):
    """The ideal resistor that sets CORE_A in the M5 branch: a sweep, interpolated in log-log."""
    lines = [f"* Core current against an ideal reference resistor, K = {ratio}", f".include {header}", ""]
    lines += core_lines(kit, ["Rref r 0 10k"], ratio)
    lines += ["", nodesets(kit, tt_vdd(kit)), "", ".control", "dc Rref 3k 40k 100",
              "let core5 = i(Vcore5)", "wrdata nominal.txt core5", ".endc", ".end", ""]
    run(kit, "\n".join(lines), folder, "nominal")
    table = read_columns(Path(folder) / "nominal.txt", 2)
    ohms, amps = table[:, 0], table[:, 1]
    if not np.all(amps > ZERO_FRACTION * CORE_A):
        raise SizingError(f"{folder}/nominal.txt: the core fell to the zero state in the resistor sweep")
    if not (amps.min() < CORE_A < amps.max()) or not np.all(np.diff(amps) < 0):
        raise SizingError(f"{folder}/nominal.txt: core current {amps.min():.3g} to {amps.max():.3g} A does not "
                          f"fall through {CORE_A:g} A once")
    return float(np.exp(np.interp(math.log(CORE_A), np.log(amps[::-1]), np.log(ohms[::-1]))))


def read_columns(path, count):
    if not path.is_file():
        raise SizingError(f"{path}: no such file; ngspice wrote no data")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SizingError(f"{path}: {error}") from None
    if table.shape[1] != count or len(table) < 2:
        raise SizingError(f"{path}: {table.shape[1]} columns and {len(table)} rows; {count} columns expected")
    return table


def resistances(kit, header, folder, name, strings):
    """Each string (a list of (model, width, length) in series) at every TC temperature: ohms."""
    lines = [f"* Poly resistors at {', '.join(f'{t:g}' for t in TC_TEMPS)} C", f".include {header}", ""]
    for index, pieces in enumerate(strings):
        node = f"a{index}"
        lines.append(f"Vprobe{index} {node} 0 {PROBE_V:g}")
        for part, (model, width, length) in enumerate(pieces):
            top = node if part == 0 else f"{node}_{part}"
            bottom = "0" if part == len(pieces) - 1 else f"{node}_{part + 1}"
            lines.append(resistor_line(kit, f"Xr{index}_{part}", top, bottom, model, width, length))
    lines += ["", ".control"]
    for step, temp in enumerate(TC_TEMPS):
        lines += [f"option temp={temp:g}", "op"]
        for index in range(len(strings)):
            lines += [f"let r{index}_{step} = -{PROBE_V:g} / i(Vprobe{index})",
                      f'echo "r{index}_{step} = $&r{index}_{step}"']
    lines += [".endc", ".end", ""]
    text = run(kit, "\n".join(lines), folder, name)
    names = [f"r{index}_{step}" for index in range(len(strings)) for step in range(len(TC_TEMPS))]
    values = figures(text, names, f"{folder}/{name}.out")
    return [[values[f"r{index}_{step}"] for step in range(len(TC_TEMPS))] for index in range(len(strings))]


def first_order_tc(ohms):
    """Linear coefficient at 27 C (1/K) of the parabola through the three temperatures."""
    temps = np.array(TC_TEMPS) - 27.0
    quadratic, linear, constant = np.polyfit(temps, np.array(ohms), 2)
    return float(linear / constant)


def poly_shares(coefficients, lengths_for):
    """Shares of the target resistance per piece that cancel the first-order TC.

    Where the coefficients share a sign, or a cancelling share is less than its piece's heads
    (lengths_for gives a length of 0 or less), the piece of the smaller coefficient is taken alone.
    """
    if len(coefficients) == 1:
        return [1.0]
    first, second = coefficients
    alone = [1.0, 0.0] if abs(first) < abs(second) else [0.0, 1.0]
    if first * second >= 0:
        return alone
    share = second / (second - first)
    if min(lengths_for([share, 1 - share])) <= 0:
        return alone
    return [share, 1 - share]


def derive_poly(kit, header, folder, target):
    """Pieces and lengths of the poly string: target ohms at 27 C, least first-order TC."""
    kinds = POLY_KINDS[kit.name]
    probe = (5.0, 20.0)  # um, the two lengths of the linear fit
    measured = resistances(kit, header, folder, "poly_lengths",
                           [[(model, width, length)] for model, width in kinds for length in probe])
    middle = TC_TEMPS.index(27.0)
    fits = []
    for index in range(len(kinds)):
        short, long = measured[2 * index][middle], measured[2 * index + 1][middle]
        slope = (long - short) / (probe[1] - probe[0])
        fits.append((short - slope * probe[0], slope))

    def lengths_for(shares):
        result = []
        for (offset, slope), share in zip(fits, shares):
            if share == 0:
                result.append(0.0)
                continue
            result.append(kit.snap((share * target - offset) / slope))
        return result

    def shares_for(coefficients):
        return poly_shares(coefficients, lengths_for)

    # Head and body differ in TC, so the shares are refined at the lengths they give.
    coefficients = [first_order_tc(ohms) for ohms in measured[1::2]]
    shares = shares_for(coefficients)
    for iteration in range(3 if len(kinds) > 1 else 1):
        lengths = lengths_for(shares)
        used = [index for index, share in enumerate(shares) if share > 0]
        ohms = resistances(kit, header, folder, f"poly_tc{iteration}",
                           [[(*kinds[index], lengths[index])] for index in used])
        for index, values in zip(used, ohms):
            coefficients[index] = first_order_tc(values)
        shares = shares_for(coefficients)
    lengths = lengths_for(shares)
    pieces = [(model, width, length) for (model, width), length, share in zip(kinds, lengths, shares) if share > 0]
    return {"pieces": pieces, "shares": shares, "piece_tc_per_k": coefficients,
            "kinds": [model for model, _ in kinds],
            "fit": [{"offset_ohm": offset, "ohm_per_um": slope} for offset, slope in fits]}


def mix_tc(kit, header, folder, pieces, name="poly_string"):
    """The assembled poly string: its ohms at 27 C and first-order TC (1/K)."""
    ohms = resistances(kit, header, folder, name, [pieces])[0]
    span = (ohms[-1] - ohms[0]) / (ohms[TC_TEMPS.index(27.0)] * (TC_TEMPS[-1] - TC_TEMPS[0]))
    return {"ohm": ohms[TC_TEMPS.index(27.0)], "tc_per_k": first_order_tc(ohms), "span_tc_per_k": span,
            "ohms": dict(zip((f"{t:g}" for t in TC_TEMPS), ohms))}


def capacitances(kit, header, folder, name, sides):
    lines = ["* MIM units of the switched-capacitor resistor: C from the AC current", f".include {header}", ""]
    for index, side in enumerate(sides):
        lines += [f"Vmim{index} m{index} 0 dc 0 ac 1", mim_line(kit, f"Xmim{index}", f"m{index}", "0", side, SC_UNITS)]
    lines += ["", ".control", f"ac lin 1 {PROBE_HZ:g} {PROBE_HZ:g}"]
    for index in range(len(sides)):
        lines += [f"let c{index} = -imag(i(Vmim{index})) / (2 * pi * {PROBE_HZ:g})", f'echo "c{index} = $&c{index}"']
    lines += [".endc", ".end", ""]
    text = run(kit, "\n".join(lines), folder, name)
    values = figures(text, [f"c{index}" for index in range(len(sides))], f"{folder}/{name}.out")
    return [values[f"c{index}"] for index in range(len(sides))]


def derive_sc(kit, header, folder, target_ohm):
    """Side of the SC_UNITS square MIM units whose 1/(fs C) is target_ohm at tt."""
    target = 1 / (data.CLOCK_HZ * target_ohm)
    probe = (6.0, 12.0)
    measured = capacitances(kit, header, folder, "mim_fit", probe)
    # C = area * s^2 + edge * s through both probes
    matrix = np.array([[side ** 2, side] for side in probe])
    area, edge = np.linalg.solve(matrix, np.array(measured))
    side = kit.snap((-edge + math.sqrt(edge ** 2 + 4 * area * target)) / (2 * area))
    return {"side_um": side, "capacitance_f": target, "units": SC_UNITS}


def derive(kit, header, folder, ratio=RATIO):
    """The element constants at ratio K from the tt models: nominal ohms, poly lengths, MIM side."""
    ratio = check_ratio(ratio)
    folder = Path(folder)
    target = nominal_search(kit, header, folder, ratio)
    poly = derive_poly(kit, header, folder, target)
    poly["mix"] = mix_tc(kit, header, folder, poly["pieces"])
    sc = derive_sc(kit, header, folder, target)
    return {"ratio": ratio, "nominal_ohm": target, "poly": poly, "sc": sc}


def compare_constants(kit, derived):
    """Every stored constant at the derivation's ratio against it; a stale one fails the tt run."""
    ratio = derived["ratio"]
    stale = []
    for name, table, fresh in (("NOMINAL_OHM", NOMINAL_OHM, derived["nominal_ohm"]),
                               ("SC_SIDE_UM", SC_SIDE_UM, derived["sc"]["side_um"])):
        value = stored(table, name, kit, ratio)
        if abs(value / fresh - 1) > DERIVE_TOLERANCE:
            stale.append(f"{name} {value} against {fresh:.6g}")
    pieces, fresh = stored(POLY, "POLY", kit, ratio), derived["poly"]["pieces"]
    if [piece[:2] for piece in pieces] != [piece[:2] for piece in fresh] or any(
            abs(old[2] / new[2] - 1) > DERIVE_TOLERANCE for old, new in zip(pieces, fresh)):
        stale.append(f"POLY {pieces} against {fresh}")
    if stale:
        raise SizingError(f"{kit.name}: constants in reference.py at ratio {ratio} differ from the tt models by "
                          f"more than {DERIVE_TOLERANCE:.1%}: {'; '.join(stale)}; run the derive command and "
                          f"update them")


def constants_text(kit, derived):
    poly = derived["poly"]
    key = f"({kit.name!r}, {derived['ratio']})"
    pieces = ", ".join(f"({model!r}, {width:g}, {length:.6g})" for model, width, length in poly["pieces"])
    return "\n".join([
        f"NOMINAL_OHM[{key}] = {derived['nominal_ohm']:.6g}",
        f"POLY[{key}] = ({pieces},)",
        f"SC_SIDE_UM[{key}] = {derived['sc']['side_um']:.6g}",
        f"# poly: shares {', '.join(f'{share:.4f}' for share in poly['shares'])} of "
        f"{', '.join(poly['kinds'])}; piece TC {', '.join(f'{tc * 1e6:.1f}' for tc in poly['piece_tc_per_k'])} ppm/K; "
        f"string TC {poly['mix']['tc_per_k'] * 1e6:.1f} ppm/K at 27 C",
    ])


# BUDGET

BISECTIONS = 60
BISECTION_TOLERANCE = 1e-6  # relative width of the gm bracket
BRACKET_STEPS = 40


def run_file(runs, corner):
    return Path(runs) / f"biasop_{corner}" / "spec" / "biasop" / corner / OUTPUT


def load_runs(kit, runs):
    """The biasop results of every corner of the kit, checked; corner -> parsed file."""
    kit = resolve(kit)
    loaded = {}
    grid = ratio = None
    for corner in spec.corners(kit):
        path = run_file(runs, corner)
        result = read_json(path, f"run signoff sim ... biasop --corner {corner}")
        try:
            if result["kit"] != kit.name or result["corner"] != corner:
                raise SizingError(f"{path}: holds {result['kit']} {result['corner']}, not {kit.name} {corner}")
            finite(result["temp"], f"{path}: temp")
            here = result["bench"]["ratio"]
            if ratio is None:
                try:
                    ratio = check_ratio(here)
                except SizingError as error:
                    raise SizingError(f"{path}: bench {error}") from None
            if here != ratio:
                raise SizingError(f"{path}: bench ratio {here!r}; the other corners were run at {ratio}")
            for candidate in CANDIDATES:
                entry = result["candidates"][candidate]
                for key in ("element_ohm", "bias_a", "output_a", "gm5_s", "element_v"):
                    finite(entry[key], f"{path}: {candidate} {key}")
                for value in entry["core_a"]:
                    finite(value, f"{path}: {candidate} core_a")
                for point in entry["points"]:
                    for key in ("n", "tail_a", "gm_s", "vcmi_v"):
                        finite(point[key], f"{path}: {candidate} point {key}")
                check_candidate(kit, candidate, entry, str(path))
                points = [point["n"] for point in entry["points"]]
                if grid is None:
                    grid = points
                if points != grid or points != sorted(set(points)) or len(points) < 2:
                    raise SizingError(f"{path}: {candidate} tail factors {points}; {grid} in rising order expected")
        except (KeyError, TypeError, IndexError) as error:
            raise SizingError(f"{path}: missing or malformed entry {error}") from None
        loaded[corner] = result
    return loaded


def finite(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SizingError(f"{where} = {value!r}; a finite number expected")
    return float(value)


def at_factor(entry, n):
    """Tail, gm and VCMI at a tail factor, linear in n between the two grid points around it."""
    factors = [point["n"] for point in entry["points"]]
    return {key: float(np.interp(n, factors, [point[key] for point in entry["points"]]))
            for key in ("tail_a", "gm_s", "vcmi_v")}


def supply_terms(kit, entry, tail):
    terms = [
        ("tail", tail, "operating point"),
        ("bias core and output branch", entry["bias_a"], "operating point"),
        ("start-up", STARTUP_A, "bound on the start-up's current once the loop runs"),
        ("cascode-gate branches", 2 * entry["core_a"][0], "two wide-swing branches at the core branch current"),
        ("VCMI replica and buffer", tail / REPLICA_RATIO + VCMI_BUFFER_A,
         f"replica at 1:{REPLICA_RATIO} of the tail and a {VCMI_BUFFER_A * 1e6:g} uA buffer (plan)"),
        ("VCMFB_REF load replica", tail / (2 * REPLICA_RATIO), f"1:{REPLICA_RATIO} of one load (plan)"),
        ("switch charge times fs", SWITCH_CHARGE_A[kit.name],
         "plan's ff_hot estimate for the boosted switches; the switch sizing measures it"),
    ]
    if kit.name in BOOSTERS_A:
        terms.append(("cascode boosters and their bias", BOOSTERS_A[kit.name], "plan: four boosters at 2 uA, 1:4 bias"))
    return [{"name": name, "current_a": current, "source": source} for name, current, source in terms]


def evaluate(kit, candidate, loaded, predict, n, settle_limit, supply_limit):
    """Every corner at tail factor n: table rows and both margins."""
    rows = {}
    for corner, result in loaded.items():
        entry = result["candidates"][candidate]
        point = at_factor(entry, n)
        terms = supply_terms(kit, entry, point["tail_a"])
        settling = finite(predict(corner, point["tail_a"], point["gm_s"]), f"predict({corner})")
        rows[corner] = {"element_ohm": entry["element_ohm"], "tail_a": point["tail_a"], "gm_s": point["gm_s"],
                        "gm_id": point["gm_s"] / (point["tail_a"] / 2), "vcmi_v": point["vcmi_v"],
                        "bias_a": entry["bias_a"], "supply_a": sum(term["current_a"] for term in terms),
                        "settling_s": settling, "terms": terms}
    worst = max(rows, key=lambda corner: rows[corner]["settling_s"])
    highest = max(rows, key=lambda corner: rows[corner]["supply_a"])
    margins = {"settling": 1 - rows[worst]["settling_s"] / settle_limit,
               "supply": 1 - rows[highest]["supply_a"] / supply_limit}
    return rows, worst, highest, margins


def needed_gm(predict, corner, tail, gm, settle_limit):
    """The gm at which predict reads exactly the limit, by bisection on a bracket grown from gm."""
    def late(value):
        return finite(predict(corner, tail, value), f"predict({corner})") > settle_limit

    low = high = gm
    for _ in range(BRACKET_STEPS):
        if late(high):
            low, high = high, high * 1.5
        elif not late(low):
            low, high = low / 1.5, low
        else:
            break
    else:
        raise SizingError(f"predict({corner}): no gm between {low:.3g} and {high:.3g} S meets "
                          f"{settle_limit * 1e9:g} ns at {tail * 1e6:.4g} uA")
    for _ in range(BISECTIONS):
        if high - low < BISECTION_TOLERANCE * high:
            break
        middle = (low + high) / 2
        if late(middle):
            low = middle
        else:
            high = middle
    return high


def closed_form(loaded, candidate, rows, corner):
    """Tail ratio of a corner to tt by the two textbook laws, beside the operating points' ratio.

    Weak inversion: I ~ T/R. Square law: I ~ 1/(mu R^2) with mu ~ T^-1.5.
    """
    kelvin = {name: loaded[name]["temp"] + 273.15 for name in (corner, "tt")}
    temperature = kelvin[corner] / kelvin["tt"]
    resistance = rows["tt"]["element_ohm"] / rows[corner]["element_ohm"]
    return {"corner": corner, "operating_point": rows[corner]["tail_a"] / rows["tt"]["tail_a"],
            "weak_inversion": temperature * resistance, "square_law": temperature ** 1.5 * resistance ** 2,
            "mobility": "mu ~ T^-1.5"}


def budget_candidate(kit, candidate, loaded, predict, disagreement, settle_limit, supply_limit):
    factors = [point["n"] for point in loaded["tt"]["candidates"][candidate]["points"]]
    evaluated = {}

    def gap(n):
        if n not in evaluated:
            rows, worst, highest, margins = evaluate(kit, candidate, loaded, predict, n, settle_limit, supply_limit)
            evaluated[n] = (margins["settling"] - margins["supply"], (rows, worst, highest, margins))
        return evaluated[n]

    # Settling margin rises with the tail and supply margin falls: find the grid interval where
    # they cross, then take the integer factor in it where they are closest.
    gaps = [gap(n)[0] for n in factors]
    crossing = [index for index in range(len(factors) - 1) if gaps[index] <= 0 <= gaps[index + 1]]
    if crossing:
        low, high = factors[crossing[0]], factors[crossing[0] + 1]
        edge = False
    else:
        low = high = factors[0] if abs(gaps[0]) < abs(gaps[-1]) else factors[-1]
        edge = True
    trials = {n: gap(n) for n in range(low, high + 1)}
    n = min(trials, key=lambda key: (abs(trials[key][0]), -min(trials[key][1][3].values())))
    rows, worst, highest, margins = trials[n][1]

    lowest = min(rows, key=lambda corner: rows[corner]["gm_s"])
    row = rows[lowest]
    tt = loaded["tt"]["candidates"][candidate]
    core = {corner: result["candidates"][candidate]["gm5_s"] * result["candidates"][candidate]["element_ohm"]
            for corner, result in loaded.items()}
    return {
        "candidate": candidate,
        "label": LABELS[candidate],
        "nominal_ohm": tt["element_ohm"],
        "element_v_tt": tt["element_v"],
        "gm5_r": core,
        "element": tt["element"],
        "n": n,
        "n_at_grid_edge": edge,
        "n_rule": "integer tail factor where the two margins are closest; tail and gm linear in the factor "
                  "between the two grid points around it",
        "corners": {corner: {key: value for key, value in entry.items() if key != "terms"}
                    for corner, entry in rows.items()},
        "worst_settling": {"corner": worst, "settling_s": rows[worst]["settling_s"]},
        "lowest_gm": {"corner": lowest, "gm_s": row["gm_s"],
                      "needed_s": needed_gm(predict, lowest, row["tail_a"], row["gm_s"], settle_limit)},
        "highest_supply": {"corner": highest, "supply_a": rows[highest]["supply_a"], "terms": rows[highest]["terms"]},
        "margins": margins,
        "closes": margins["settling"] > disagreement and margins["supply"] > disagreement,
        "closed_form": closed_form(loaded, candidate, rows, highest),
    }


def budget(kit, runs, predict, disagreement):
    """Both budgets for every candidate reference from the biasop runs of every corner.

    predict(corner, tail_a, gm_s) gives the settling time in s. disagreement is the cross-check's
    measured relative disagreement, which both margins must exceed for a candidate to close.
    """
    kit = resolve(kit)
    disagreement = finite(disagreement, "disagreement")
    if disagreement < 0:
        raise SizingError(f"disagreement = {disagreement!r}; a relative disagreement of 0 or more expected")
    settle_limit = settling_limit_s(kit)
    supply_limit = supply_limit_a(kit)
    loaded = load_runs(kit, runs)
    candidates = [budget_candidate(kit, candidate, loaded, predict, disagreement, settle_limit, supply_limit)
                  for candidate in CANDIDATES]
    chosen = next((entry["candidate"] for entry in candidates if entry["closes"]), None)
    closest = None
    if chosen is None:
        # Least margins within the cross-check's disagreement of the best cannot be told apart,
        # so the candidates' order decides among them.
        best = max(min(entry["margins"].values()) for entry in candidates)
        closest = next(entry["candidate"] for entry in candidates
                       if min(entry["margins"].values()) >= best - disagreement)
    return {"kit": kit.name, "ratio": loaded["tt"]["bench"]["ratio"], "disagreement": disagreement,
            "limits": {"settling_s": settle_limit, "supply_a": supply_limit}, "runs": str(runs),
            "candidates": candidates, "chosen": chosen, "closest": closest}


def report(result):
    """Lines for the console: both margins of every candidate, and the closed-form check."""
    lines = []
    for entry in result["candidates"]:
        margins = entry["margins"]
        lowest, highest, law = entry["lowest_gm"], entry["highest_supply"], entry["closed_form"]
        ohms = [row["element_ohm"] for row in entry["corners"].values()]
        core = entry["gm5_r"].values()
        lines += [
            f"{result['kit']} {entry['candidate']}: R nominal {entry['nominal_ohm'] / 1e3:.3f} kohm, "
            f"{min(ohms) / 1e3:.3f} to {max(ohms) / 1e3:.3f} kohm over the corners",
            f"  K = {result['ratio']}: V_R {entry['element_v_tt'] * 1e3:.1f} mV at tt, gm5 R {min(core):.3f} to "
            f"{max(core):.3f} over the corners",
            f"{result['kit']} {entry['candidate']}: N = {entry['n']}, settling margin {margins['settling']:.1%} "
            f"({entry['worst_settling']['corner']}), supply margin {margins['supply']:.1%} ({highest['corner']}, "
            f"{highest['supply_a'] * 1e6:.1f} uA), {'closes' if entry['closes'] else 'does not close'}",
            f"  lowest gm {lowest['gm_s'] * 1e3:.3f} mS at {lowest['corner']}, "
            f"needed {lowest['needed_s'] * 1e3:.3f} mS",
            f"  tail {law['corner']}/tt: operating point {law['operating_point']:.3f}, weak inversion "
            f"{law['weak_inversion']:.3f}, square law {law['square_law']:.3f} ({law['mobility']})",
        ]
        element = entry["element"]
        if "capacitance_f" in element:
            lines.append(f"  switched {element['capacitance_f'] * 1e12:.2f} pF ({element['area_um2']:.0f} um2 of MIM), "
                         f"hold {element['hold_f'] * 1e12:.1f} pF ({element['hold_area_um2']:.0f} um2)")
    if result["chosen"]:
        lines.append(f"{result['kit']}: chosen reference {result['chosen']}")
    else:
        lines.append(f"{result['kit']}: no candidate closes; closest {result['closest']}")
    return lines


# COMMAND

def op_command(kit, ratio=RATIO):
    """Operating points of every candidate at the corner that signoff sim hands over."""
    ratio = check_ratio(ratio)
    header, corner_name = header_from_env()
    netlist = os.environ.get("SIGNOFF_NETLIST")
    folder = os.environ.get("SIGNOFF_DIR")
    if not netlist or not Path(netlist).is_file():
        raise SizingError(f"SIGNOFF_NETLIST: {netlist!r} is not a file")
    if not folder or not Path(folder).is_dir():
        raise SizingError(f"SIGNOFF_DIR: {folder!r} is not a folder")
    result, lines = operating_points(kit, header, Path(netlist), Path(folder), corner_name, ratio)
    print("\n".join(lines))
    return result


def operating_points(kit, header, netlist, folder, corner_name, ratio=RATIO):
    """Every candidate at one corner and ratio K into folder: the result and its figure lines."""
    ratio = check_ratio(ratio)
    known = spec.corners(kit)
    if corner_name not in known:
        raise SizingError(f"SIGNOFF_CORNER: {corner_name!r} is not a corner of {kit.name}; allowed: {', '.join(known)}")
    corner = known[corner_name]
    for table, name in ((NOMINAL_OHM, "NOMINAL_OHM"), (POLY, "POLY"), (SC_SIDE_UM, "SC_SIDE_UM")):
        stored(table, name, kit, ratio)
    chosen = design(kit)
    result = {
        "kit": kit.name, "corner": corner_name, **corner,
        "bench": {"core_design_a": CORE_A, "ratio": ratio, "grid": list(GRID), "core_device": list(core_device(kit)),
                  "mirror": list(chosen["mirror"]), "tail": list(chosen["tail"]), "tail_vds_v": chosen["tail_vds"],
                  "pair_vds_v": chosen["pair_vds"], "servo_gain": SERVO_GAIN, "clock_hz": data.CLOCK_HZ},
        "candidates": {},
    }
    lines = []
    if corner_name == "tt":
        derived = derive(kit, header, folder / "derive", ratio)
        result["derivation"] = derived
        compare_constants(kit, derived)
        mix = mix_tc(kit, header, folder / "derive", stored(POLY, "POLY", kit, ratio), "poly_stored")
        result["poly_mix"] = mix
        lines += [f"nominal_derived_ohm = {derived['nominal_ohm']:.6g}",
                  f"poly_tc_ppm = {mix['tc_per_k'] * 1e6:.4g}"]
    for candidate in CANDIDATES:
        point = operating_point(kit, candidate, header, netlist, folder / candidate, corner_name, corner, ratio)
        result["candidates"][candidate] = point
        lines += [f"{candidate}_element_ohm = {point['element_ohm']:.6g}",
                  f"{candidate}_core_ua = {point['core_a'][0] * 1e6:.5g}"]
    (folder / OUTPUT).write_text(json.dumps(result, indent=1) + "\n")
    count = sum(len(point["points"]) for point in result["candidates"].values())
    return result, [f"points = {count}", *lines]


def derive_command(kit, header, folder, ratio=RATIO):
    ratio = check_ratio(ratio)
    if header is None:
        header = os.environ.get("SIGNOFF_HEADER")
    if not header or not Path(header).is_file():
        raise SizingError(f"header: {header!r} is not a file; give --header, the header.spice of a tt run folder")
    derived = derive(kit, Path(header).resolve(), folder, ratio)
    print(constants_text(kit, derived))
    return derived


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m satin_loom.sizing.reference")
    commands = parser.add_subparsers(dest="command", required=True)
    op = commands.add_parser("op", help="operating points at the corner of signoff sim (bench biasop)")
    op.add_argument("--kit", required=True)
    op.add_argument("--ratio", default=str(RATIO), help=f"K = (W/L)10/(W/L)5 (default {RATIO})")
    derive_parser = commands.add_parser("derive", help="element constants from the tt models")
    derive_parser.add_argument("--kit", required=True)
    derive_parser.add_argument("--ratio", default=str(RATIO), help=f"K = (W/L)10/(W/L)5 (default {RATIO})")
    derive_parser.add_argument("--header", help="tt model header (default: $SIGNOFF_HEADER)")
    derive_parser.add_argument("--out", required=True, help="run folder")
    arguments = parser.parse_args(argv)
    try:
        kit = get_kit(arguments.kit)
        design(kit)
        if arguments.command == "op":
            op_command(kit, arguments.ratio)
        else:
            derive_command(kit, arguments.header, arguments.out, arguments.ratio)
    except (SizingError, KitError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
