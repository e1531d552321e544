import math

from . import SizingError, spec
from .data import CLOCK_HZ, GROUP_F
from .settling import worst
from .stack import MID_MARGIN_V, margins

LOAD_TOLERANCE = 0.02  # each load against half the tail
SETTLED = 1e-3  # of the error from an uncharged start
CYCLE_CAP = 200
STARTS = ("uncharged", "clamped", "unclamped")
CASCODES = {"down": ("CNA", "CNB"), "up": ("CPA", "CPB")}
LOADS = ("LA", "LB")


# INPUTS

def reading(corner, run, *keys, source="the stack run"):
    """A finite number from a corner's stack run (or another source), found by its keys."""
    item = run
    for key in keys:
        try:
            item = item[key]
        except (KeyError, TypeError, IndexError):
            raise SizingError(f"{corner}: {source} has no {'/'.join(keys)}") from None
    if isinstance(item, bool) or not isinstance(item, (int, float)) or not math.isfinite(item):
        raise SizingError(f"{corner}: {'/'.join(keys)} in {source} is {item!r}; a finite number expected")
    return float(item)


def capacitors(kit, process):
    """Cc and Cr (F) at a process corner: both are groups of cap_cmfb."""
    try:
        value = GROUP_F[kit.name]["cmfb"][process]
    except KeyError:
        raise SizingError(f"{kit.name}: no cap_cmfb group at process {process!r} in GROUP_F") from None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise SizingError(f"{kit.name}: GROUP_F cmfb {process} is {value!r}; a positive capacitance expected")
    return float(value), float(value)


def share(cc, cr):
    """r = Cc / (Cc + Cr): the share of its voltage that Cc keeps at each refresh."""
    return cc / (cc + cr)


# OPERATING POINT

def check_loads(corner, tail_a, loads_a, bound=LOAD_TOLERANCE):
    """Each load's |id| against half the tail."""
    if not tail_a > 0:
        raise SizingError(f"{corner}: tail_a is {tail_a!r} A; a positive current expected")
    half = tail_a / 2
    for name, current in loads_a.items():
        if not abs(abs(current) / half - 1) <= bound:
            raise SizingError(f"{corner}: load {name} carries {abs(current) * 1e6:.2f} uA against half the tail, "
                              f"{half * 1e6:.2f} uA; within {bound:.0%} expected")


def linear_range(corner, cascode_margins, offset=0.0, bound=MID_MARGIN_V):
    """(down, up): how far (V) the output common mode may move from VCM before a cascode comes
    within bound of its saturation voltage. The margins are taken with the outputs offset (V)
    above VCM, where the bench's common-mode control leaves them."""
    down = min(cascode_margins[name] for name in CASCODES["down"]) - offset - bound
    up = min(cascode_margins[name] for name in CASCODES["up"]) + offset - bound
    for side, value in (("down", down), ("up", up)):
        if not value > 0:
            names = " and ".join(CASCODES[side])
            raise SizingError(f"{corner}: the output common mode has {value * 1e3:.1f} mV of linear range {side} "
                              f"({names} less {bound * 1e3:.0f} mV); a positive range expected")
    return down, up


def window(vcmfb_ref, down, up):
    """The supplied VCMFB_REF that keeps the output common mode in its linear range.

    A supplied value off the load gates' own moves the output common mode by the difference, in
    the opposite sense: the refresh sets Cc to VCM less the supplied value, and the OTA's loop
    holds the control node at the load gate voltage.
    """
    return [vcmfb_ref - up, vcmfb_ref + down]


def inside(error, down, up):
    return -down <= error <= up


def common_window(windows):
    """Intersection of the corners' windows, or None when they do not overlap."""
    low = max(low for low, _ in windows)
    high = min(high for _, high in windows)
    return [low, high] if low <= high else None


# REFRESH

def start_voltages(ratio, vcm, vdd):
    """Voltage on Cc at release for each start, then after any share before the first normal cycle.

    uncharged: nothing stored, phase 1 first.
    clamped: the outputs were clamped to the control node's off rail, so Cc is empty, but with
    the clocks running in power-down Cr was refreshed against that rail (VDD) and may be placed
    across Cc first. That share counts as cycle 1.
    unclamped: the outputs leaked to VSS under a control node at VDD (DR16), phase 1 first.
    """
    return {"uncharged": [0.0], "clamped": [0.0, (1 - ratio) * (vcm - vdd)], "unclamped": [-vdd]}


def errors(head, ratio, target, count=CYCLE_CAP):
    """Output common-mode error e_n = V_n - T (V) for n = 0 .. count.

    V is the voltage across Cc, head its values before the normal refresh takes over, and each
    cycle gives V <- r V + (1 - r) T: phase 1 charges Cr to T, phase 2 places it across Cc.
    Two assumptions hold the model. The control node carries only gates, so its charge is
    conserved when Cr meets Cc. The OTA's common-mode loop returns the control node to VCMFB_REF
    within phase 2, so the outputs sit at VCMFB_REF + V.
    """
    if not 0 < ratio < 1:
        raise SizingError(f"refresh ratio Cc / (Cc + Cr) = {ratio!r}; between 0 and 1 expected, or the refresh "
                          "never converges")
    voltages = list(head)
    while len(voltages) <= count:
        voltages.append(ratio * voltages[-1] + (1 - ratio) * target)
    return [voltage - target for voltage in voltages]


def cycles(errors_v, low, high, what):
    """The least n from which every error stays within [low, high].

    The first error alone would not do: a clamped start is often inside at release and is thrown
    out by the first share of Cr.
    """
    if not low <= errors_v[-1] <= high:
        raise SizingError(f"{what}: the error is still {errors_v[-1] * 1e3:.3f} mV after {len(errors_v) - 1} "
                          f"cycles; within {low * 1e3:.3f} to {high * 1e3:.3f} mV expected")
    count = len(errors_v) - 1
    while count > 0 and low <= errors_v[count - 1] <= high:
        count -= 1
    return count


def convergence(corner, head, ratio, target, down, up, name):
    """Cycles and ns of one start to the linear range and to SETTLED."""
    errors_v = errors(head, ratio, target)
    tolerance = SETTLED * abs(target)
    linear = cycles(errors_v, -down, up, f"{corner} {name} start, linear range")
    settled = cycles(errors_v, -tolerance, tolerance, f"{corner} {name} start, {SETTLED * 100:g} %")
    return {"initial_v": head[0], "cycles_linear": linear, "cycles_settled": settled,
            "linear_ns": linear / CLOCK_HZ * 1e9, "settled_ns": settled / CLOCK_HZ * 1e9}


# ONE CORNER

def corner_point(kit, corner, run):
    """Every figure of a corner but the fixed reference's error."""
    try:
        values = spec.corners(kit)[corner]
    except KeyError:
        raise SizingError(f"{kit.name}: no corner {corner} in the limits file") from None
    vdd = reading(corner, values, "vdd", source="the limits file")
    cc, cr = capacitors(kit, values["process"])
    ratio = share(cc, cr)

    vcm = reading(corner, run, "target", "vcm")
    tail = reading(corner, run, "tail_a")
    vcmfb_ref = reading(corner, run, "mid", "vload_v")
    loads = {name: reading(corner, run, "mid", "devices", name, "id") for name in LOADS}
    check_loads(corner, tail, loads)

    names = CASCODES["down"] + CASCODES["up"]
    devices = {name: {key: reading(corner, run, "mid", "devices", name, key) for key in ("vds", "vdsat")}
               for name in names}
    outputs = (reading(corner, run, "mid", "outp_v") + reading(corner, run, "mid", "outn_v")) / 2
    down, up = linear_range(corner, margins(devices, names), outputs - vcm)

    target = vcm - vcmfb_ref
    heads = start_voltages(ratio, vcm, vdd)
    starts = {name: convergence(corner, heads[name], ratio, target, down, up, name) for name in STARTS}
    return {"vcmfb_ref_v": vcmfb_ref, "load_a": sum(abs(current) for current in loads.values()) / len(loads),
            "tail_a": tail, "vcm_v": vcm, "outputs_v": outputs, "target_v": target, "linear_v": {"down": down, "up": up},
            "window_v": window(vcmfb_ref, down, up), "starts": starts,
            "release_ns": max(starts["uncharged"]["linear_ns"], starts["clamped"]["linear_ns"])}


# OVER THE CORNERS

def analyse(kit, loaded):
    """VCMFB_REF, its windows and the refresh's convergence at every corner of the stack runs."""
    corners = spec.corners(kit)
    missing = [corner for corner in corners if corner not in loaded]
    if missing:
        raise SizingError(f"{kit.name}: no stack run at {', '.join(missing)}")
    rows = {corner: corner_point(kit, corner, loaded[corner]) for corner in corners}

    references = {corner: row["vcmfb_ref_v"] for corner, row in rows.items()}
    least = worst(references, largest=False)
    greatest = worst(references)
    fixed = (least[1] + greatest[1]) / 2
    for row in rows.values():
        row["fixed_error_v"] = row["vcmfb_ref_v"] - fixed
        row["fixed_inside"] = inside(row["fixed_error_v"], row["linear_v"]["down"], row["linear_v"]["up"])
    release = worst({corner: row["release_ns"] for corner, row in rows.items()})

    processes = dict.fromkeys(values["process"] for values in corners.values())
    parts = {process: capacitors(kit, process) for process in processes}
    return {"cc_f": {process: cc for process, (cc, _) in parts.items()},
            "cr_f": {process: cr for process, (_, cr) in parts.items()},
            "ratio": {process: share(cc, cr) for process, (cc, cr) in parts.items()},
            "clock_hz": CLOCK_HZ, "corners": rows,
            "gates": {"least": {"corner": least[0], "v": least[1]},
                      "greatest": {"corner": greatest[0], "v": greatest[1]},
                      "spread_v": greatest[1] - least[1], "fixed_v": fixed},
            "common_window_v": common_window([row["window_v"] for row in rows.values()]),
            "release": {"corner": release[0], "ns": release[1]}}


def report(kit_name, result):
    lines = []
    for corner, row in result["corners"].items():
        starts = row["starts"]
        linear = ", ".join(f"{name} {starts[name]['cycles_linear']}" for name in STARTS)
        settled = ", ".join(f"{name} {starts[name]['cycles_settled']}" for name in STARTS)
        lines.append(f"{kit_name} CMFB {corner}: VCMFB_REF {row['vcmfb_ref_v']:.3f} V (loads "
                     f"{row['load_a'] * 1e6:.1f} uA of {row['tail_a'] * 1e6:.1f} uA), Cc holds "
                     f"{row['target_v']:+.3f} V, linear -{row['linear_v']['down'] * 1e3:.0f}/"
                     f"+{row['linear_v']['up'] * 1e3:.0f} mV, window {row['window_v'][0]:.3f} to "
                     f"{row['window_v'][1]:.3f} V; fixed reference {row['fixed_error_v'] * 1e3:+.0f} mV "
                     f"{'inside' if row['fixed_inside'] else 'OUTSIDE'}; cycles to the linear range {linear}; "
                     f"to {SETTLED * 100:g} % {settled}; release {row['release_ns']:.0f} ns")
    gates = result["gates"]
    lines.append(f"{kit_name} CMFB load gates: {gates['least']['v']:.3f} V at {gates['least']['corner']} to "
                 f"{gates['greatest']['v']:.3f} V at {gates['greatest']['corner']}, spread "
                 f"{gates['spread_v'] * 1e3:.0f} mV, fixed reference {gates['fixed_v']:.3f} V")
    common = result["common_window_v"]
    if common is None:
        lines.append(f"{kit_name} CMFB: no fixed VCMFB_REF serves every corner; the load replica must track the gates")
    else:
        lines.append(f"{kit_name} CMFB: a fixed VCMFB_REF from {common[0]:.3f} to {common[1]:.3f} V serves every "
                     "corner")
    lines.append(f"{kit_name} CMFB release: {result['release']['ns']:.0f} ns at {result['release']['corner']} "
                 f"({result['clock_hz'] / 1e6:g} MHz clock)")
    return lines
