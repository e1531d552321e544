"""Schematic netlist of the OTA core, rendered from the stack sizing."""

from . import _env
from ..sizing import SizingError
from ..sizing.stack import REPLICA_RATIO

# Contacted diffusion between two gates, um, as in the gm/Id tables: every finger carries the
# junctions of a finger inside a shared-diffusion row.
DIFFUSION_SPACING = {"sky130": 0.28, "sg13g2": 0.38}

BIAS_PORTS = {
    "sky130": ("VTAIL", "VLOAD", "VCASN", "VCASP", "VSREF", "VBR", "VBO"),
    "sg13g2": ("VTAIL", "VLOAD", "VCASN", "VREFN", "VREFP", "VBPT", "VBNS", "VBNC", "VBNT", "VBPS", "VBPC",
               "VSREF", "VBR", "VBO"),
}


def instance(kit, name, drain, gate, source, body, model, width, length, fingers):
    """One device line: fingers of the given width as m, with shared-diffusion junctions."""
    if fingers < 1 or width <= 0 or length <= 0:
        raise SizingError(f"{name}: {fingers} fingers of {width:g} x {length:g} um")
    spacing = DIFFUSION_SPACING[kit.name]
    area = width * spacing / 2
    perimeter = width + spacing
    if kit.name == "sky130":
        size = (f"W={width:g} L={length:g} m={fingers} ad={area:.5g} as={area:.5g} pd={perimeter:.5g} "
                f"ps={perimeter:.5g}")
    else:
        size = (f"w={width:g}u l={length:g}u ng=1 m={fingers} ad={area:.5g}p as={area:.5g}p pd={perimeter:.5g}u "
                f"ps={perimeter:.5g}u")
    return f"X{name} {drain} {gate} {source} {body} {model} {size}"


def capacitor(kit, name, top, bottom, side):
    model = kit.mim_stack()["model"]
    size = f"W={side:g} L={side:g}" if kit.name == "sky130" else f"w={side:g}u l={side:g}u"
    return f"X{name} {top} {bottom} {model} {size}"


def rails(polarity):
    return ("VDD", "VDD") if polarity == "pmos" else ("VSS", "VSS")


def sections(kit, design, boosted, booster, buffer):
    """(title, device lines) of every part of the core. design maps each role to a Device."""
    devices = design
    model = {role: kit.device(device.polarity, device.flavour) for role, device in devices.items()}

    def line(name, drain, gate, source, role, fingers=None, length=None):
        device = devices[role]
        return instance(kit, name, drain, gate, source, rails(device.polarity)[1], model[role], device.width,
                        length or device.length, fingers or device.fingers)

    def part(name, drain, gate, source, spec):
        polarity, flavour, width, length, fingers = spec
        return instance(kit, name, drain, gate, source, rails(polarity)[1], kit.device(polarity, flavour), width,
                        length, fingers)

    gate_n = {"A": "GNA", "B": "GNB"} if boosted else {"A": "VCASN", "B": "VCASN"}
    gate_p = {"A": "GPA", "B": "GPB"} if boosted else {"A": "VCASP", "B": "VCASP"}
    result = [
        ("INPUT PAIR AND TAIL", [f"XPAIR INP INN XA XB S VSS pair_input_{kit.name}",
                                 line("TAIL", "S", "VTAIL", "VSS", "tail")]),
        ("NMOS CASCODES", [line("CNA", "OUTN", gate_n["A"], "XA", "cascode_n"),
                           line("CNB", "OUTP", gate_n["B"], "XB", "cascode_n")]),
        ("PMOS CASCODES AND LOADS", [line("CPA", "OUTN", gate_p["A"], "YA", "cascode_p"),
                                     line("CPB", "OUTP", gate_p["B"], "YB", "cascode_p"),
                                     line("LA", "YA", "VLOAD", "VDD", "load"),
                                     line("LB", "YB", "VLOAD", "VDD", "load")]),
    ]
    if boosted:
        lines = []
        for side in "AB":
            lines += booster_lines(kit, side, booster, "n")
        result.append(("BOOSTERS OF THE NMOS CASCODES, PMOS INPUT, FOLDED", lines))
        lines = []
        for side in "AB":
            lines += booster_lines(kit, side, booster, "p")
        result.append(("BOOSTERS OF THE PMOS CASCODES, NMOS INPUT, FOLDED", lines))

    # 1/32 of the tail under the same share of the pair, its drain held near X by a cascode copy
    tail = devices["tail"]
    pair = devices["pair"]
    cascode = devices["cascode_n"]
    if tail.fingers % REPLICA_RATIO or (2 * pair.fingers) % REPLICA_RATIO:
        raise SizingError(f"replica: tail of {tail.fingers} and pair of 2 x {pair.fingers} fingers; multiples of "
                          f"{REPLICA_RATIO} expected for the 1:{REPLICA_RATIO} replica")
    replica_pair = 2 * pair.fingers // REPLICA_RATIO
    replica_cascode = max(1, round(cascode.fingers * replica_pair / pair.fingers))
    result.append(("VCMI REPLICA", [
        line("RT", "SR", "VTAIL", "VSS", "tail", fingers=tail.fingers // REPLICA_RATIO),
        line("RP", "XR", "VCMI", "SR", "pair", fingers=replica_pair),
        line("RC", "VDD", "VCASN", "XR", "cascode_n", fingers=replica_cascode),
    ]))
    result.append(("VCMI BUFFER", [
        part("EAT", "ET", "VBR", "VDD", buffer["amp_tail"]),
        part("EA1", "EM", "SR", "ET", buffer["amp_input"]),
        part("EA2", "EO", "VSREF", "ET", buffer["amp_input"]),
        part("EM1", "EM", "EM", "VSS", buffer["amp_mirror"]),
        part("EM2", "EO", "EM", "VSS", buffer["amp_mirror"]),
        part("BO", "VCMI", "EO", "VSS", buffer["output"]),
        part("BU", "VCMI", "VBO", "VDD", buffer["pullup"]),
        capacitor(kit, "CM", "EO", "VCMI", buffer["miller_side_um"]),
    ]))
    return [{"title": title, "lines": lines} for title, lines in result]


def booster_lines(kit, side, booster, kind):
    """A folded booster: kind n senses XA or XB and drives GNA or GNB, kind p senses YA or YB and drives GPA or GPB."""
    tag = f"{kind.upper()}{side}"
    if kind == "n":
        top, bottom, sense, out, ref = "pmos", "nmos", f"X{side}", f"GN{side}", "VREFN"
        tail_bias, sink_bias, fold_bias = "VBPT", "VBNS", "VBNC"
    else:
        top, bottom, sense, out, ref = "nmos", "pmos", f"Y{side}", f"GP{side}", "VREFP"
        tail_bias, sink_bias, fold_bias = "VBNT", "VBPS", "VBPC"
    tail_rail = "VDD" if top == "pmos" else "VSS"
    sink_rail = "VSS" if top == "pmos" else "VDD"

    def device(name, drain, gate, source, polarity, size):
        width, length, fingers = size
        return instance(kit, f"B{tag}{name}", drain, gate, source, rails(polarity)[1], kit.device(polarity),
                        width, length, fingers)

    t, f1, f2, o = f"BT{tag}", f"BF1{tag}", f"BF2{tag}", f"BO{tag}"
    return [
        device("T", t, tail_bias, tail_rail, top, booster["tail"]),
        device("1", f1, ref, t, top, booster["input"]),
        device("2", f2, sense, t, top, booster["input"]),
        device("3", f1, sink_bias, sink_rail, bottom, booster["sink"]),
        device("4", f2, sink_bias, sink_rail, bottom, booster["sink"]),
        device("5", o, fold_bias, f1, bottom, booster["fold"]),
        device("6", out, fold_bias, f2, bottom, booster["fold"]),
        device("7", o, o, tail_rail, top, booster["mirror"]),
        device("8", out, o, tail_rail, top, booster["mirror"]),
    ]


def render_ota_core(kit, design, boosted, booster=None, buffer=None, breaks=()):
    """The core's netlist. breaks names booster inputs (XA, YA, ...) whose gate is moved to a net
    of its own, X + "_IN", for a bench that injects into the booster loop there."""
    if boosted and not booster:
        raise SizingError(f"{kit.name}: boosted cascodes without booster sizes")
    if breaks and not boosted:
        raise SizingError(f"{kit.name}: no booster loop to break")
    parts = sections(kit, design, boosted, booster, buffer)
    for net in breaks:
        found = 0
        for section in parts:
            for index, line in enumerate(section["lines"]):
                fields = line.split()
                if fields[0].endswith("2") and fields[0].startswith("XB") and fields[2] == net:
                    fields[2] = f"{net}_IN"
                    section["lines"][index] = " ".join(fields)
                    found += 1
        if found != 1:
            raise SizingError(f"{kit.name}: booster input {net} found {found} times; once expected")
    return _env.get_template("ota_core.spice.j2").render(
        kit=kit.name, boosted=boosted, bias_ports=BIAS_PORTS[kit.name], sections=parts)
