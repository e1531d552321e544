"""The settling budget fed from the gm/Id tables and the extracted capacitances of each kit."""

import math

from ..kits import get_kit
from . import SizingError, data, spec, tables
from .data import input_pair
from .settling import Integrator, settling_time


def resolve(kit):
    return get_kit(kit) if isinstance(kit, str) else kit


def process_of(kit, corner):
    known = spec.corners(kit)
    if corner not in known:
        raise SizingError(f"corner: {corner!r} is not a corner of {kit.name}; allowed: {', '.join(known)}")
    return known[corner]["process"]


def model_of(kit, name):
    """The kit's model for a full or short device name (nfet_01v8 for sky130_fd_pr__nfet_01v8)."""
    found = [model for model in kit.devices.values() if name in (model, model.split("__")[-1])]
    if len(found) != 1:
        raise SizingError(f"{kit.name}: device {name!r} names {len(found)} models; one expected")
    return found[0]


def current(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise SizingError(f"{name}: {value!r}; a positive finite number expected")
    return float(value)


# OTA FROM THE TABLES

def ota(kit, corner, tail_a, gm_s=None, width_scale=1.0):
    """Small-signal figures of the input pair and its cascode at a tail current (A).

    gm_s, when given (an operating point's gm), replaces the table's gm of the pair. width_scale
    widens the pair (more fingers of the same finger) for studies of its size. Returns a
    dict of gm_s and slew_a (the pair's gm and tail), share (the part of the pair's current that
    reaches the output), output_gm_s and output_slew_a (both times share), rout_ohm, pole2_hz,
    cin_f (pair gate, per side), cout_f (cascode drain, per side), gm_id_per_v and the current
    densities used (uA/um).
    """
    kit = resolve(kit)
    process_of(kit, corner)
    tail_a = current("tail_a", tail_a)
    if gm_s is not None:
        gm_s = current("gm_s", gm_s)
    pair = input_pair(kit)
    side = tail_a / 2
    width_scale = current("width_scale", width_scale)

    # The tables hold every device at one |Vds| (0.3 V on SKY130, 0.25 V on IHP), so gm ro and
    # the drain capacitances are read there, not at the stack's own drain voltages.
    pair_model = kit.device(pair.polarity, pair.flavour)
    pair_width = pair.width * pair.fingers * width_scale
    pair_density = side * 1e6 / pair_width
    pair_point = tables.load(kit, pair_model).point(corner, pair.length, pair_density)
    pair_gm = pair_point["gm_id_per_v"] * side
    pair_ro = pair_point["gm_ro"] / pair_gm
    if gm_s is None:
        gm_s = pair_gm

    cascode_name, finger_width, cascode_length, fingers = data.CASCODE[kit.name]
    cascode_width = finger_width * fingers
    cascode_density = side * 1e6 / cascode_width
    cascode_point = tables.load(kit, model_of(kit, cascode_name)).point(corner, cascode_length, cascode_density)
    cascode_gm = cascode_point["gm_id_per_v"] * side
    cascode_ro = cascode_point["gm_ro"] / cascode_gm

    # Output resistance of the NMOS side alone: the loads count as ideal until part two sizes
    # them, and the cascode's body effect is left out.
    rout = cascode_ro * (1 + cascode_gm * pair_ro) + pair_ro

    # Current division at the cascode's source, with the output held by the loop: the pair's own
    # output conductance takes its share. The tables have no gmb, so the cascode's source
    # conductance lacks its body effect and the loss is a little overstated.
    # The same split scales the pair's whole curve, its half tail included, and the node's pole
    # sits on the sum of both conductances.
    into_cascode = cascode_gm + 1 / cascode_ro
    node_conductance = into_cascode + 1 / pair_ro
    share = into_cascode / node_conductance

    node = (pair_point["cdd_per_um_ff"] * pair_width + cascode_point["css_per_um_ff"] * cascode_width) * 1e-15
    return {
        "gm_s": gm_s,
        "share": share,
        "output_gm_s": share * gm_s,
        "output_slew_a": share * tail_a,
        "rout_ohm": rout,
        "pole2_hz": node_conductance / (2 * math.pi * node),
        "slew_a": tail_a,
        "cin_f": pair_point["cgg_per_um_ff"] * pair_width * 1e-15,
        "cout_f": cascode_point["cdd_per_um_ff"] * cascode_width * 1e-15,
        "gm_id_per_v": pair_point["gm_id_per_v"],
        "pair_density_ua_per_um": pair_density,
        "cascode_density_ua_per_um": cascode_density,
    }


# INTEGRATOR OF A CORNER

def integrator(kit, corner, cin_extra=None, tail_a=None):
    """The phase-2 integrator at a locked corner, capacitors at that corner's process.

    cin_extra (F) adds to the summing node of each side. The pair's gate and the cascode's drain
    are read at tail_a, or at the cross-check's tail when it is not given.
    """
    kit = resolve(kit)
    if tail_a is None:
        tail_a = data.SETTLE_CHECK[kit.name]["itail"]
    return assemble(kit, corner, ota(kit, corner, tail_a), cin_extra)


def assemble(kit, corner, figures, cin_extra=None):
    process = process_of(kit, corner)
    extra = 0.0
    if cin_extra is not None:
        if isinstance(cin_extra, bool) or not isinstance(cin_extra, (int, float)) or not math.isfinite(cin_extra) \
                or cin_extra < 0:
            raise SizingError(f"cin_extra: {cin_extra!r}; a finite capacitance of 0 F or more expected")
        extra = float(cin_extra)
    group = data.GROUP_F[kit.name]
    try:
        capacitor = group["integrator"][process]
        cmfb = group["cmfb"][process]
    except KeyError:
        raise SizingError(f"{kit.name}: no extracted capacitor groups for process {process!r}") from None

    # A capacitance between the two sides counts twice to ground for a differential signal.
    coupling = {}
    for name in ("SUMMING_COUPLING_F", "OUTPUT_COUPLING_F"):
        value = getattr(data, name, {}).get(kit.name)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise SizingError(f"satin_loom/sizing/data.py: {name} has {value!r} for {kit.name}; "
                              "a capacitance of 0 F or more expected")
        coupling[name] = float(value)

    # Cr sits across Cc in phase 2, so each output carries both.
    cout = (figures["cout_f"] + 2 * cmfb + data.OUTPUT_PARASITIC_F[kit.name] + data.OUTPUT_WIRING_F
            + 2 * coupling["OUTPUT_COUPLING_F"])
    cin = figures["cin_f"] + data.SUMMING_PARASITIC_F[kit.name] + 2 * coupling["SUMMING_COUPLING_F"] + extra
    return Integrator(clock_hz=data.CLOCK_HZ, phase_s=data.PHASE_S, cs=capacitor, ci=capacitor, cin=cin,
                      load_diff=data.LOAD_DIFF_F, cout=cout, accuracy=data.ACCURACY, step=data.STEP_V[kit.name],
                      slew_share=data.SLEW_SHARE)


def predict(kit, corner, tail_a, gm_s=None, width_scale=1.0):
    """Settling time (s) of the integrator at a corner and tail current. The half circuit is
    symmetric, so one step direction stands for both."""
    kit = resolve(kit)
    figures = ota(kit, corner, tail_a, gm_s, width_scale)
    integ = assemble(kit, corner, figures)
    return settling_time(integ, figures["output_gm_s"], figures["rout_ohm"], figures["pole2_hz"],
                         figures["output_slew_a"])
