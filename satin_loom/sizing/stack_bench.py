"""Operating points and AC runs of the sized OTA core at one corner, the stack bench of signoff sim."""

import argparse
import json
import os
import sys
from dataclasses import replace
from pathlib import Path

from ..kits import KitError, get_kit
from ..netlist.ota_core import BIAS_PORTS
from . import SizingError, integrator, stack
from .settling import feedback_factor, load_per_side
from .spice import figures, header_from_env, number, run

ROOT = Path(__file__).resolve().parents[2]

# BENCH ELEMENTS
# The loads' gate follows the outputs' mean alone (DR3), 10 V/V about a start value.
COMMON_MODE_GAIN = 10
# The differential servo of the DC runs: a 1e12 s integrator holds the output difference at its
# target in an operating point and is open above 1e-12 Hz, so every AC figure is the open loop.
SERVO_TAU_S = 1e12
SERVO_GAIN = 1.0  # V/V on the output difference, so that the operating point is unique
TAIL_SERVO = 100  # V/V; the tail copy's drain sits VTAIL / 100 over its target
FOLD_V = 0.2  # folded boosters: the folding nodes this far from their rail
AC_POINTS = "dec 40 1 20g"
GAIN_FREQUENCY_HZ = 10

# NODES PRINTED
NODES = {"s_v": "v(xota.s)", "x_v": "v(xota.xa)", "y_v": "v(xota.ya)", "vcmi_v": "v(vcmi)", "outp_v": "v(outp)",
         "outn_v": "v(outn)", "vload_v": "v(vload)", "vtail_v": "v(vtail)", "replica_v": "v(xota.sr)",
         "supply_a": "-i(vdd)"}
# The cascode gates: bias lines on SKY130, the side-A booster outputs on IHP
GATES = {"sky130": {"gate_n_v": "v(vcasn)", "gate_p_v": "v(vcasp)"},
         "sg13g2": {"gate_n_v": "v(xota.gna)", "gate_p_v": "v(xota.gpa)"}}


PROBES = {
    "sky130": ("@m.{path}.m{model}[{name}]", {"id": "id", "vds": "vds", "vdsat": "vdsat", "gm": "gm", "gds": "gds",
                                             "gmb": "gmbs"}),
    "sg13g2": ("@n.{path}.n{model}[{name}]", {"id": "ids", "vds": "vds", "vdsat": "vdss", "gm": "gm", "gds": "gds",
                                             "gmb": "gmb"}),
}


def nodes(kit):
    return {**NODES, **GATES[kit.name]}


def corner_tail(kit, corner):
    try:
        return stack.sized_tails(kit)[corner]
    except KeyError:
        raise SizingError(f"{kit.name}: no sized tail at {corner}") from None


# DEVICES OF THE CORE

def core_devices(kit, text):
    """(name, path, model) of every device line of the rendered core, the pair's two included."""
    devices = []
    for line in text.splitlines():
        if not line.startswith("X") or line.startswith("XPAIR") or line.startswith("XCM "):
            continue
        fields = line.split()
        devices.append((fields[0][1:], f"xota.{fields[0].lower()}", fields[5]))
    pair = stack.input_pair(kit)
    model = kit.device(pair.polarity, pair.flavour)
    devices += [("PA", "xota.xpair.xa", model), ("PB", "xota.xpair.xb", model)]
    return devices


def probe(kit, path, model, name):
    template, names = PROBES[kit.name]
    return template.format(path=path, model=model, name=names[name])


def device_prints(kit, devices):
    lines = []
    for name, path, model in devices:
        values = " ".join(f"$&{probe(kit, path, model, key)}" for key in ("id", "vds", "vdsat", "gm", "gds", "gmb"))
        lines.append(f"echo device {name} {values}")
    return lines


# BIAS VOLTAGES
# Ideal sources stand for the bias generator here: each gate voltage is that of a device copy at
# its design current, with its drain or source held where the stack holds the device's own.

def bias_lines(kit, design, corner, target):
    devices = design["devices"]
    side = corner_tail(kit, corner) / 2
    lines = ["* BIAS"]

    def model(device):
        return kit.device(device.polarity, device.flavour)

    def copy(name, drain, gate, source, device, fingers):
        from ..netlist.ota_core import instance

        body = "vdd" if device.polarity == "pmos" else "0"
        return instance(kit, name, drain, gate, source, body, model(device), device.width, device.length, fingers)

    # tail gate: a replica-size copy at its share of the tail, its drain held near the tail's
    # drain target by a gain of TAIL_SERVO from its drain to its gate. The gate is kept between
    # the rails, because at some volts below VSS the kit's gate current alone carries the share.
    tail = devices["tail"]
    copies = tail.fingers // stack.REPLICA_RATIO
    share = corner_tail(kit, corner) * copies / tail.fingers
    lines += [f"Vtaild taild 0 {target['s']:.6g}", f"Itail vdd tailc {share:.6g}",
              copy("BTAIL", "tailc", "vtail", "0", tail, copies),
              f"Btail vtail 0 V = max(0, min({target['vdd']:.6g}, {TAIL_SERVO:g} * (v(tailc) - v(taild))))"]

    # cascode gates: a copy of the cascode at its density with its source at the X or Y target
    cascode = devices["cascode_n"]
    lines += [f"Vxref xref 0 {target['x']:.6g}", f"Icasn vdd vcasn {side / cascode.fingers * 2:.6g}",
              copy("BCASN", "vcasn", "vcasn", "xref", cascode, 2)]
    if not stack.rules(kit)["boosted"]:
        cascode = devices["cascode_p"]
        lines += [f"Vyref yref 0 {target['y']:.6g}", f"Icasp vcasp 0 {side / cascode.fingers * 2:.6g}",
                  copy("BCASP", "vcasp", "vcasp", "yref", cascode, 2)]
    else:
        booster = stack.BOOSTER[kit.name]
        lines += [f"Vrefn vrefn 0 {target['x']:.6g}", f"Vrefp vrefp 0 {target['y']:.6g}"]
        fold = booster["sink_a"] - booster["tail_a"] / 2
        lines += diode(kit, "BPT", "vbpt", "pmos", booster["tail"], booster["tail_a"])
        lines += diode(kit, "BNS", "vbns", "nmos", booster["sink"], booster["sink_a"])
        lines += diode(kit, "BNT", "vbnt", "nmos", booster["tail"], booster["tail_a"])
        lines += diode(kit, "BPS", "vbps", "pmos", booster["sink"], booster["sink_a"])
        lines += diode(kit, "BNC", "vbnc", "nmos", booster["fold"], fold, source=f"{FOLD_V:.6g}")
        lines += diode(kit, "BPC", "vbpc", "pmos", booster["fold"], fold, source=f"{target['vdd'] - FOLD_V:.6g}")

    buffer = stack.BUFFER[kit.name]
    lines += [f"Vsref vsref 0 {target['s']:.6g}"]
    lines += diode(kit, "BR", "vbr", "pmos", buffer["amp_tail"][2:], buffer["amp_a"], flavour=buffer["amp_tail"][1])
    lines += diode(kit, "BO", "vbo", "pmos", buffer["pullup"][2:], buffer["pullup_a"], flavour=buffer["pullup"][1])

    # loads' gate from the outputs' mean (DR3)
    lines.append(f"Bload vload 0 V = {0.5 * target['vdd']:.6g} + {COMMON_MODE_GAIN} * ((v(outp) + v(outn)) / 2 - "
                 f"{target['vcm']:.6g})")
    return lines


def diode(kit, name, node, polarity, size, current, source=None, flavour="standard"):
    """A diode-connected copy fed by an ideal current; its source on its rail or on a held node."""
    from ..netlist.ota_core import instance

    width, length, fingers = size
    rail = "vdd" if polarity == "pmos" else "0"
    lines = []
    if source is None:
        source_node = rail
    else:
        source_node = f"{node}_s"
        lines.append(f"V{name}s {source_node} 0 {source}")
    feed = f"I{name} vdd {node} {current:.6g}" if polarity == "nmos" else f"I{name} {node} 0 {current:.6g}"
    lines += [feed, instance(kit, name, node, node, source_node, rail, kit.device(polarity, flavour), width, length,
                             fingers)]
    return lines


# DECKS

def pair_netlist(kit):
    """The input pair's netlist from signoff sim, which make sizing runs with --schematic: the core
    is a schematic, and every device of it, the pair's too, is probed by name."""
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not netlist:
        raise SizingError("SIGNOFF_NETLIST is not set; run this through signoff sim")
    path = Path(netlist)
    if not path.is_file():
        raise SizingError(f"{netlist}: no such file")
    return path.resolve()


def load_capacitance(kit, corner, phase):
    """Per-side load of the AC runs without the stack's own drains, and the feedback factor:
    phase 2 carries Ci in series with Cs and the summing node, phase 1 Ci with the summing node alone."""
    figures_ = integrator.ota(kit, corner, corner_tail(kit, corner))
    figures_ = dict(figures_, cout_f=1e-18)
    integ = integrator.assemble(kit, corner, figures_)
    if phase == 1:
        integ = replace(integ, cs=1e-18)
    return load_per_side(integ) - 1e-18, feedback_factor(integ)


def deck(kit, header, core, design, corner, target, swing_v=0.0, phase=2, extra=(), analyses=()):
    load, _ = load_capacitance(kit, corner, phase)
    ports = " ".join(port.lower() for port in BIAS_PORTS[kit.name])
    lines = [f"* stack bench of ota_core_{kit.name} at {corner}", f".include {header}",
             f".include {pair_netlist(kit)}", core, "",
             f"Vdd vdd 0 {target['vdd']:.6g}",
             f"Xota inp inn outp outn vcmi {ports} vdd 0 ota_core_{kit.name}", ""]
    lines += bias_lines(kit, design, corner, target)
    lines += ["* DIFFERENTIAL SERVO AND AC INPUT",
              f"Vtarget target 0 {swing_v:.6g}",
              "Bservo 0 servo I = (v(target) - v(outp) + v(outn))",
              f"Cservo servo 0 {SERVO_TAU_S / SERVO_GAIN:g}", f"Rservo servo 0 {SERVO_GAIN:g}",
              "Einp inp_dc vcmi servo 0 0.5", "Einn inn_dc vcmi servo 0 -0.5",
              "Vacp inp inp_dc dc 0 ac 0.5", "Vacn inn inn_dc dc 0 ac -0.5",
              "* LOAD", f"Cloadp outp 0 {load:.6g}", f"Cloadn outn 0 {load:.6g}"]
    lines += list(extra)
    printed = nodes(kit)
    lines += ["", ".control", "op", *[f"let {name} = {value}" for name, value in printed.items()],
              *[f"print {name}" for name in printed], *analyses, ".endc", ".end", ""]
    return "\n".join(lines)


def ac_analyses(beta):
    return [f"ac {AC_POINTS}", "let gain = abs(v(outp) - v(outn))", "let gain_level = db(gain)",
            f"meas ac dc_gain_db find gain_level at={GAIN_FREQUENCY_HZ}",
            "meas ac unity_hz when gain=1 fall=1",
            f"let loop = gain * {beta:.8g}", "meas ac closed_hz when loop=1 fall=1",
            "let phase = 180 / pi * cph(v(outp) - v(outn))",
            "meas ac phase_deg find phase when loop=1 fall=1", "print dc_gain_db unity_hz closed_hz phase_deg"]


def incremental():
    return [f"ac lin 1 {GAIN_FREQUENCY_HZ} {GAIN_FREQUENCY_HZ}", "let gain_db = db(abs(v(outp) - v(outn)))",
            "print gain_db"]


def read_devices(text, where):
    """Per device: id, vds, vdsat, gm, gds, gmb, each finite."""
    result = {}
    for line in text.splitlines():
        if not line.startswith("device "):
            continue
        fields = line.split()
        if len(fields) != 8:
            raise SizingError(f"{where}: garbled device line {line!r}")
        name = fields[1]
        if name in result:
            raise SizingError(f"{where}: device {name} printed twice")
        result[name] = {key: number(value, f"{where}: {name} {key}")
                        for key, value in zip(("id", "vds", "vdsat", "gm", "gds", "gmb"), fields[2:])}
    if not result:
        raise SizingError(f"{where}: no device lines")
    return result


# RUNS OF ONE CORNER

# The outputs at AC ground, as the integrator's feedback holds them near the booster loops'
# crossing; with both outputs open, the cascode's gate moves its drain instead of its source.
HELD_OUTPUTS = ("Choldp outp 0 1", "Choldn outn 0 1")


def booster_loops(kit, header, design, corner, target, folder):
    """Loop gain of the side-A boosters by a voltage injected at each booster's sensing gate:
    T = -v(node) / v(node_IN), whose source side (the cascode's source) is the low impedance."""
    result = {}
    for kind, net in (("n", "XA"), ("p", "YA")):
        core = stack.render_core(kit, design["devices"], breaks=(net,))
        node = f"xota.{net.lower()}"
        core = core.replace(".ends", f"Vinject {net}_IN {net} dc 0 ac 1\n.ends", 1)
        text = deck(kit, header, core, design, corner, target, extra=HELD_OUTPUTS,
                       analyses=[f"ac {AC_POINTS}", f"let loop = abs(v({node}) / v({node}_in))",
                                 f"let loop_level = db(loop)",
                                 f"meas ac loop_db find loop_level at={GAIN_FREQUENCY_HZ}",
                                 "meas ac loop_unity_hz when loop=1 fall=1", "print loop_db loop_unity_hz"])
        text = text.replace("Vacp inp inp_dc dc 0 ac 0.5", "Vacp inp inp_dc dc 0").replace(
            "Vacn inn inn_dc dc 0 ac -0.5", "Vacn inn inn_dc dc 0")
        output = run(kit, text, folder / f"booster_{kind}", "loop")
        result[kind] = figures(output, ["loop_db", "loop_unity_hz"], f"{folder}/booster_{kind}/loop.out")
    return result


def run_corner(kit, header, corner, folder):
    design = stack.sized_design(kit)
    core = stack.render_core(kit, design["devices"])
    devices = core_devices(kit, core)
    target = stack.targets(kit, corner)
    amplitude = stack.swing_amplitude(kit)
    prints = device_prints(kit, devices)
    result = {"corner": corner, "target": target, "amplitude_v": amplitude, "tail_a": corner_tail(kit, corner)}

    # mid-swing: devices, the incremental gain, and the AC run in both phase configurations
    for phase in (2, 1):
        _, beta = load_capacitance(kit, corner, phase)
        text = deck(kit, header, core, design, corner, target, phase=phase,
                       analyses=prints + incremental() + ac_analyses(beta))
        output = run(kit, text, folder / f"phase{phase}", "mid")
        where = f"{folder}/phase{phase}/mid.out"
        entry = figures(output, ["gain_db", "dc_gain_db", "unity_hz", "closed_hz", "phase_deg"], where)
        entry["beta"] = beta
        entry["phase_margin_deg"] = 180 + entry.pop("phase_deg")
        entry["incremental_db"] = entry.pop("gain_db")
        result[f"phase{phase}"] = entry
        if phase == 2:
            result["mid"] = {"devices": read_devices(output, where), **figures(output, list(nodes(kit)), where)}

    # swing ends
    for name, sign in (("high", 1), ("low", -1)):
        text = deck(kit, header, core, design, corner, target, swing_v=2 * sign * amplitude,
                       analyses=prints + incremental())
        output = run(kit, text, folder / name, "end")
        where = f"{folder}/{name}/end.out"
        result[name] = {"devices": read_devices(output, where), **figures(output, ["gain_db", *nodes(kit)], where)}

    if stack.rules(kit)["boosted"]:
        result["boosters"] = booster_loops(kit, header, design, corner, target, folder)

    # VCMI sourcing the switches' bootstrap charge
    text = deck(kit, header, core, design, corner, target, extra=[f"Ibootstrap vcmi 0 {stack.BUFFER_LOAD_A:g}"],
                   analyses=prints)
    output = run(kit, text, folder / "vcmi_load", "load")
    where = f"{folder}/vcmi_load/load.out"
    result["vcmi_load"] = {"devices": read_devices(output, where), **figures(output, list(nodes(kit)), where)}

    # faults: NMOS cascodes at the kit's least length, and the tail at half its width
    cascode = design["devices"]["cascode_n"]
    least = kit.min_length(kit.device(cascode.polarity, cascode.flavour))
    cut = dict(design["devices"], cascode_n=replace(cascode, length=least))
    cut_core = stack.render_core(kit, cut)
    _, beta = load_capacitance(kit, corner, 2)
    text = deck(kit, header, cut_core, design, corner, target, analyses=device_prints(kit, core_devices(kit, cut_core))
                   + incremental() + ac_analyses(beta))
    output = run(kit, text, folder / "cascode_cut", "mid")
    where = f"{folder}/cascode_cut/mid.out"
    result["cascode_cut"] = {"length_um": least, "devices": read_devices(output, where),
                             **figures(output, ["gain_db", "dc_gain_db"], where)}

    tail = design["devices"]["tail"]
    halved = core.replace(tail_line(kit, tail), tail_line(kit, replace(tail, width=tail.width / 2)), 1)
    if halved == core:
        raise SizingError(f"{kit.name}: the tail line was not found in the core")
    text = deck(kit, header, halved, design, corner, target, analyses=prints)
    output = run(kit, text, folder / "tail_halved", "op")
    where = f"{folder}/tail_halved/op.out"
    result["tail_halved"] = {"devices": read_devices(output, where), **figures(output, list(nodes(kit)), where)}
    return result


def tail_line(kit, tail):
    from ..netlist.ota_core import instance

    return instance(kit, "TAIL", "S", "VTAIL", "VSS", "VSS", kit.device(tail.polarity, tail.flavour), tail.width,
                    tail.length, tail.fingers)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m satin_loom.sizing.stack_bench")
    parser.add_argument("--kit", required=True)
    args = parser.parse_args(argv)
    try:
        kit = get_kit(args.kit)
        header, corner = header_from_env()
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise SizingError("SIGNOFF_DIR is not set; run this through signoff sim")
        result = run_corner(kit, header.resolve(), corner, Path(folder))
        (Path(folder) / "stack.json").write_text(json.dumps(result, indent=1) + "\n")
        print(f"gain_db = {result['phase2']['incremental_db']:.6g}")
        print(f"phase_margin_deg = {result['phase2']['phase_margin_deg']:.6g}")
    except (KitError, SizingError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
