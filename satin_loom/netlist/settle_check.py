"""Transient bench of the integrator in phase 2, for the cross-check of the settling budget."""

from . import _env, device_size
from ..cells import ARRAYS
from ..sizing import SizingError
from ..sizing.data import (ACCURACY, CASCODE, CLOCK_HZ, LOAD_DIFF_F, OUTPUT_WIRING_F, PHASE_S, SETTLE_CHECK,
                           STEP_V)

# TIMING
# Phase 2 is stretched so that the final value is reached well before it ends, and the band is
# centred on that value (DR15). The non-overlap gaps are those of the 12 MHz clock.
STRETCHED_PHASE_S = 200e-9
RESET_S = 40e-9
GAP_S = (1 / CLOCK_HZ - 2 * PHASE_S) / 2
EDGE_S = 100e-12  # clock edges, centred on the switching instant
MAXSTEP_S = 10e-12  # the settling time resolves to one step
LEVEL_RAMP_S = 1e-9

# IDEAL PARTS
SWITCH_ON_OHM = 10
SWITCH_OFF_OHM = 1e12
# The loads' common-mode correction acts on the mean of the outputs alone, so any value leaves
# the differential response untouched. 1 mS holds the common mode within 1 mV of VCM for each
# microampere of imbalance, with a time constant near 1 ns on the output capacitance.
COMMON_MODE_S = 1e-3

# PORTS AND NETS
# GA is the summing node of the P side, and DA drives OUTP through its cascode. Top plates sit on
# the summing side, Ci bottoms on the outputs, and Cc and Cr between each output and the control node.
PAIR_PORTS = ("GA", "GB", "DA", "DB", "S", "B")
PAIR_NETS = {"GA": "sump", "GB": "sumn", "DA": "da", "DB": "db", "S": "s", "B": "0"}
INTEGRATOR_NETS = {"CSP_TOP": "csp_top", "CSP_BOT": "csp_bot", "CIP_TOP": "sump", "CIP_BOT": "outp",
                   "CIN_TOP": "sumn", "CIN_BOT": "outn", "CSN_TOP": "csn_top", "CSN_BOT": "csn_bot",
                   "B": "0", "SUB": "0"}
CMFB_NETS = {"CCP_TOP": "control", "CCP_BOT": "outp", "CRP_TOP": "control", "CRP_BOT": "outp",
             "CRN_TOP": "control", "CRN_BOT": "outn", "CCN_TOP": "control", "CCN_BOT": "outn",
             "B": "0", "SUB": "0"}


def schedule():
    """(start, end) windows in seconds of the reset, both phase-1 and both phase-2 clocks, and the stop time."""
    first_phase1 = (0.0, RESET_S + PHASE_S)  # closed through the reset, so Cs is charged
    rise = (first_phase1[1] + GAP_S, first_phase1[1] + GAP_S + STRETCHED_PHASE_S)
    second_phase1 = (rise[1] + GAP_S, rise[1] + GAP_S + PHASE_S)
    fall = (second_phase1[1] + GAP_S, second_phase1[1] + GAP_S + STRETCHED_PHASE_S)
    return {"reset": (0.0, RESET_S), "phase1": [first_phase1, second_phase1], "phase2": [rise, fall],
            "stop": fall[1] + GAP_S}


def clock(windows):
    """PWL points of a 0/1 V clock that is high in each (start, end) window."""
    points = []
    for start, end in windows:
        if start == 0:
            points += [(0.0, 1)]
        else:
            points += [(start - EDGE_S / 2, 0), (start + EDGE_S / 2, 1)]
        points += [(end - EDGE_S / 2, 1), (end + EDGE_S / 2, 0)]
    if points[0][0] > 0:
        points.insert(0, (0.0, 0))
    return pwl(points)


def level(first, second, change):
    """PWL points of a level that moves from first to second at the time change."""
    return pwl([(0.0, first), (change, first), (change + LEVEL_RAMP_S, second)])


def pwl(points):
    return "pwl(" + " ".join(f"{nanoseconds(time)} {value}" for time, value in points) + ")"


def nanoseconds(time):
    return "0" if time == 0 else f"{time * 1e9:.6g}n"


def seconds(time):
    """A time for the control section, where SI prefixes are not read."""
    return f"{time * 1e9:.6g}e-9"


def si(value):
    """A value with its SI prefix, as ngspice reads it (230u, 2p)."""
    for prefix, scale in (("", 1), ("m", 1e-3), ("u", 1e-6), ("n", 1e-9), ("p", 1e-12), ("f", 1e-15)):
        if abs(value) >= scale * 0.999:
            return f"{value / scale:.6g}{prefix}"
    return f"{value:g}"


def instance(name, cell, ports, nets):
    missing = [port for port in ports if port not in nets]
    if missing:
        raise SizingError(f"{cell}: no bench net for port {', '.join(missing)}")
    return f"{name} {' '.join(nets[port] for port in ports)} {cell}"


def cascode_model(kit):
    """The kit's model of the cascode, its instance parameters, and the ngspice path and saturation
    voltage parameter of the device inside the model's subcircuit."""
    model, width, length, fingers = CASCODE[kit.name]
    names = [name for name in kit.devices.values() if name == model or name.endswith(f"__{model}")]
    if len(names) != 1:
        raise SizingError(f"CASCODE {kit.name}: model {model!r} is not one of the kit's devices")
    # IHP's PSP device is an OSDI instance, and it names its saturation voltage vdss
    prefix, vdsat = ("m", "vdsat") if kit.name == "sky130" else ("n", "vdss")
    size = f"{device_size(kit, width, length)} m={fingers}"
    return names[0], size, f"@{prefix}.xcasp.{prefix}{names[0]}", vdsat


def render_settle_check(kit):
    """Deck of the phase-2 integrator with the extracted pair and arrays, stepped up then down."""
    if kit.name not in SETTLE_CHECK:
        raise SizingError(f"SETTLE_CHECK: no entry for {kit.name}")
    values = SETTLE_CHECK[kit.name]
    arrays = {params.cell_name(): params for params in ARRAYS[kit.name]}
    integrator = f"cap_integrator_{kit.name}"
    cmfb = f"cap_cmfb_{kit.name}"
    for cell in (integrator, cmfb):
        if cell not in arrays:
            raise SizingError(f"{cell}: not in the cell list of {kit.name}")
    model, size, device, vdsat = cascode_model(kit)

    times = schedule()
    rise, fall = times["phase2"]
    return _env.get_template("settle_check.sp.j2").render(
        kit=kit.name,
        pair=instance("xpair", f"pair_input_{kit.name}", PAIR_PORTS, PAIR_NETS),
        itail=si(values["itail"]),
        vcmi=f"{values['vcmi']:g}",
        vcm=f"{values['vcm']:g}",
        vcasn=f"{values['vcasn']:g}",
        input_cm=f"{values['input_cm']:g}",
        step=f"{STEP_V[kit.name]:g}",
        gcm=si(COMMON_MODE_S),
        load=si(LOAD_DIFF_F),
        wiring=si(OUTPUT_WIRING_F),
        ron=f"{SWITCH_ON_OHM:g}",
        roff=f"{SWITCH_OFF_OHM:g}",
        cascode_model=model,
        cascode_size=size,
        cascode_device=device,
        vdsat=vdsat,
        integrator=instance("xintegrator", integrator, arrays[integrator].ports(), INTEGRATOR_NETS),
        cmfb=instance("xcmfb", cmfb, arrays[cmfb].ports(), CMFB_NETS),
        reset=clock([times["reset"]]),
        phase1=clock(times["phase1"]),
        phase2=clock(times["phase2"]),
        # inputs change while their switch is open: in the first phase 2, DAC levels in the second phase 1
        input_p=level("{high}", "{low}", sum(rise) / 2),
        input_n=level("{low}", "{high}", sum(rise) / 2),
        dac_p=level("{low}", "{high}", sum(times["phase1"][1]) / 2),
        dac_n=level("{high}", "{low}", sum(times["phase1"][1]) / 2),
        windows=[{"name": name, "start": seconds(start), "end": seconds(end - EDGE_S)}
                 for name, (start, end) in (("rise", rise), ("fall", fall))],
        accuracy=f"{ACCURACY:g}",
        edge=seconds(EDGE_S),
        maxstep=si(MAXSTEP_S),
        stop=nanoseconds(times["stop"]),
        reset_ns=f"{RESET_S * 1e9:g}",
        phase1_ns=f"{PHASE_S * 1e9:g}",
        phase2_ns=f"{STRETCHED_PHASE_S * 1e9:g}",
        gap_ns=f"{GAP_S * 1e9:.3g}",
    )
