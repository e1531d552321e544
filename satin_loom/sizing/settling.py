"""Settling budget of a fully differential switched-capacitor integrator in phase 2."""

import math
from dataclasses import dataclass, fields

from . import SizingError
from . import spec

# The inverse runs a fixed number of RK4 steps, so its figure does not depend on the OTA. The
# step (20 ps for 40 ns phases) holds closed-loop time constants of a few ns to 1e-6 and
# resolves a second pole up to 8 GHz.
STEPS_PER_PHASE = 2000
HORIZON_PHASES = 10
FINAL_HALVINGS = 80


@dataclass(frozen=True)
class Integrator:
    """The phase-2 integrator in SI units. Capacitances are per side unless named otherwise."""
    clock_hz: float
    phase_s: float  # length of phase 2
    cs: float  # sampling capacitor
    ci: float  # integrating capacitor
    cin: float  # OTA input: gate and summing-node parasitics
    load_diff: float  # across the outputs
    cout: float  # on each output node: drains, Cc + Cr, plate parasitics, wiring
    accuracy: float  # relative, of the step
    step: float  # largest differential output step, V
    slew_share: float  # share of phase 2 given to slewing

    def __post_init__(self):
        for field in fields(self):
            value = getattr(self, field.name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
                    or value <= 0:
                raise SizingError(f"Integrator {field.name}: {value!r}; a positive finite number expected")
        for name in ("accuracy", "slew_share"):
            if not getattr(self, name) < 1:
                raise SizingError(f"Integrator {name}: {getattr(self, name)!r}; a fraction between 0 and 1 expected")
        if self.phase_s > 0.5 / self.clock_hz:
            raise SizingError(f"Integrator phase_s: {self.phase_s!r} s is longer than half the clock period "
                              f"of {self.clock_hz!r} Hz")


def feedback_factor(integ):
    """Ci / (Ci + Cs + Cin): the share of the output that reaches the summing node."""
    return integ.ci / (integ.ci + integ.cs + integ.cin)


def load_per_side(integ):
    """Capacitance that one OTA output drives in phase 2.

    The differential load counts twice in the half circuit, and Ci reaches ground through Cs
    and Cin in series. This is also the exact effective capacitance of the two-node half circuit
    once the summing node's charge is held.
    """
    series = integ.ci * (integ.cs + integ.cin) / (integ.ci + integ.cs + integ.cin)
    return 2 * integ.load_diff + integ.cout + series


# FORWARD BUDGET

def requirement(integ, gm_id=None):
    """What the OTA must deliver for the integrator to settle within phase 2.

    Single-pole settling: the error falls as exp(-t / tau) with tau = C / (beta gm), C the load
    per side, so the linear part of the phase, (1 - slew_share) of it, must hold ln(1 / accuracy)
    time constants. Then f_closed = 1 / (2 pi tau), f_unity = f_closed / beta and gm = 2 pi
    f_unity C. Slewing moves the step in slew_share of the phase. Each side can swing half the
    tail into C, so the differential slew rate is I_tail / C and the tail must reach slew rate
    times C. With gm_id given (1/V), the tail is also at least 2 gm / gm_id, and the larger
    figure is taken.

    Returns a dict of beta, load_f, tau_s, f_closed_hz, f_unity_hz, slew_v_per_s (differential),
    gm_s, slew_a and tail_a (None without gm_id).
    """
    beta = feedback_factor(integ)
    load = load_per_side(integ)
    tau = (1 - integ.slew_share) * integ.phase_s / math.log(1 / integ.accuracy)
    f_closed = 1 / (2 * math.pi * tau)
    f_unity = f_closed / beta
    gm = 2 * math.pi * f_unity * load
    slew = integ.step / (integ.slew_share * integ.phase_s)
    slew_current = slew * load
    tail = None
    if gm_id is not None:
        if isinstance(gm_id, bool) or not isinstance(gm_id, (int, float)) or not math.isfinite(gm_id) \
                or gm_id <= 0:
            raise SizingError(f"gm_id: {gm_id!r}; a positive finite number in 1/V expected")
        tail = max(2 * gm / gm_id, slew_current)
    return {"beta": beta, "load_f": load, "tau_s": tau, "f_closed_hz": f_closed, "f_unity_hz": f_unity,
            "slew_v_per_s": slew, "gm_s": gm, "slew_a": slew_current, "tail_a": tail}


# INVERSE: SETTLING TIME OF A GIVEN OTA

def positive(name, value, infinite=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or math.isnan(value) or value <= 0 \
            or (math.isinf(value) and not infinite):
        allowed = "a positive number or math.inf" if infinite else "a positive finite number"
        raise SizingError(f"{name}: {value!r}; {allowed} expected")
    return float(value)


def settling_time(integ, gm, rout, pole2_hz, slew_current, sign=1):
    """Seconds from the start of phase 2 to the last exit of the differential output from the
    band of accuracy * step around its final value.

    Half circuit: Cs from the driven plate to the summing node x, Cin from x to ground, Ci from x
    to the output, 2 load_diff + cout from the output to ground. The driven plate steps at t = 0
    by the amount that would move the differential output by sign * step through an OTA of
    infinite gain. The OTA puts (slew_current / 2) tanh(2 gm v_x / slew_current) into each
    output, which is gm v_x for a small v_x = v_id / 2 and tends to half of slew_current, delays
    it by one pole at pole2_hz, and rout loads the output. The final value is the DC solution on
    that characteristic, so a static gain error does not count, and the phase length does not cap
    the figure. rout, pole2_hz and slew_current take math.inf for an ideal part, and an infinite
    slew_current leaves the OTA linear. Raises SizingError when the output has not settled into
    the band by the horizon.
    """
    gm = positive("gm", gm)
    rout = positive("rout", rout, infinite=True)
    pole2_hz = positive("pole2_hz", pole2_hz, infinite=True)
    slew_current = positive("slew_current", slew_current, infinite=True)
    if sign not in (1, -1):
        raise SizingError(f"sign: {sign!r}; 1 or -1 expected")

    total = integ.cs + integ.cin + integ.ci
    load = 2 * integ.load_diff + integ.cout
    conductance = 0.0 if math.isinf(rout) else 1 / rout
    limit = slew_current / 2

    # Capacitance matrix [[total, -ci], [-ci, ci + load]] of (x, out): the OTA current i into the
    # output moves out by i * total / det and x by i * ci / det, so the charge on x,
    # q = total v_x - ci v_out, holds after the step and v_x follows from v_out.
    det = total * (integ.ci + load) - integ.ci ** 2
    rate = total / det

    # Charge sharing at t = 0: the plate step drives both nodes through the capacitors alone.
    plate = -sign * integ.step * integ.ci / (2 * integ.cs)
    charge = integ.cs * plate
    x0 = charge * (integ.ci + load) / det
    out0 = x0 * integ.ci / (integ.ci + load)

    # The small-signal final value must need less than half the tail, or rout has opened the loop.
    linear_final = -charge / (integ.ci + total * conductance / gm)
    if abs(linear_final) * conductance >= limit:
        raise SizingError(f"rout: {rout!r} ohm needs more than half of slew_current {slew_current!r} A "
                          "to hold the final value")
    pair = pair_current(gm, slew_current)
    out_final = final_output(charge, total, integ.ci, pair, conductance)

    steps = STEPS_PER_PHASE * HORIZON_PHASES
    dt = integ.phase_s / STEPS_PER_PHASE
    closed = (feedback_factor(integ) * gm + conductance) / load_per_side(integ)
    if closed * dt > 0.5:
        raise SizingError(f"gm: {gm!r} S closes the loop in {1 / closed:.3g} s, under the fixed step of {dt:.3g} s")

    # A pole that the fixed step cannot resolve is taken as ideal: it acts within one step.
    omega = 2 * math.pi * pole2_hz
    if omega * dt > 1:
        omega = math.inf

    if math.isinf(omega):
        trace = ideal_pole(out0, charge, total, integ.ci, pair, conductance, rate, dt, steps)
    else:
        trace = one_pole(out0, charge, total, integ.ci, pair, conductance, rate, omega, dt, steps)

    return last_exit(trace, out_final, integ.accuracy * integ.step / 2, dt)


def pair_current(gm, slew_current):
    """Current of one side into its output against v_x, with slope gm at v_x = 0.

    A pair in weak inversion follows the tanh exactly, and in moderate inversion the tanh is a fair
    fit. There the real curve stays linear a little longer before it bends to half the tail, so
    the tanh errs slow, where a hard clip at half the tail errs fast.
    """
    if math.isinf(slew_current):
        return lambda v: gm * v
    half = slew_current / 2
    scale = gm / half
    return lambda v: half * math.tanh(scale * v)


def final_output(charge, total, ci, pair, conductance):
    """v_out at DC on the held charge, where pair(v_x) + v_out / rout = 0.

    The left side rises with v_out and changes sign between 0 and the ideal value -charge / ci,
    so a fixed number of halvings reaches double precision.
    """
    ideal = -charge / ci
    low, high = sorted((0.0, ideal))
    for _ in range(FINAL_HALVINGS):
        middle = (low + high) / 2
        if pair((charge + ci * middle) / total) + middle * conductance > 0:
            high = middle
        else:
            low = middle
    return (low + high) / 2


def ideal_pole(out, charge, total, ci, pair, conductance, rate, dt, steps):
    """v_out at every step, OTA current following pair(v_x) at once."""
    def slope(v):
        return -rate * (pair((charge + ci * v) / total) + v * conductance)

    trace = [out]
    half = dt / 2
    for _ in range(steps):
        k1 = slope(out)
        k2 = slope(out + half * k1)
        k3 = slope(out + half * k2)
        k4 = slope(out + dt * k3)
        out += dt / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
        trace.append(out)
    return trace


def one_pole(out, charge, total, ci, pair, conductance, rate, omega, dt, steps):
    """v_out at every step, OTA current lagging pair(v_x) by one pole at omega (rad/s)."""
    def slopes(v, current):
        drive = pair((charge + ci * v) / total)
        return -rate * (current + v * conductance), omega * (drive - current)

    current = 0.0
    trace = [out]
    half = dt / 2
    for _ in range(steps):
        a1, b1 = slopes(out, current)
        a2, b2 = slopes(out + half * a1, current + half * b1)
        a3, b3 = slopes(out + half * a2, current + half * b2)
        a4, b4 = slopes(out + dt * a3, current + dt * b3)
        out += dt / 6 * (a1 + 2 * a2 + 2 * a3 + a4)
        current += dt / 6 * (b1 + 2 * b2 + 2 * b3 + b4)
        trace.append(out)
    return trace


def last_exit(trace, final, band, dt):
    """Time of the last exit of trace from final +/- band, linear between samples."""
    last = None
    for index in range(len(trace) - 1, -1, -1):
        if abs(trace[index] - final) > band:
            last = index
            break
    if last is None:
        return 0.0
    if last == len(trace) - 1:
        raise SizingError(f"the output is still {abs(trace[-1] - final) / band:.3g} bands from its final value "
                          f"after {HORIZON_PHASES} phases")
    error = trace[last] - final
    edge = math.copysign(band, error)
    fraction = (error - edge) / (error - (trace[last + 1] - final))
    return (last + fraction) * dt


# MARGINS

def margin(value, bound):
    """1 - value / bound for an upper bound: above 0 when the value holds it."""
    bound = positive("bound", bound)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SizingError(f"value: {value!r}; a finite number expected")
    return 1 - value / bound


def settling_margin(t_s, limit_s):
    return margin(t_s, limit_s)


def supply_margin(i_a, limit_a):
    return margin(i_a, limit_a)


UNITS = {"ns": 1e-9, "us": 1e-6, "uA": 1e-6, "mA": 1e-3}


def upper_limit(kit, name):
    """The row's maximum in SI units, from the kit's limits file."""
    key, value = spec.limit(kit, name)
    if key != "max":
        raise SizingError(f"{kit}: row {name} has a {key}; a max expected")
    unit = spec.row(kit, name).get("unit")
    if unit not in UNITS:
        raise SizingError(f"{kit}: row {name} has unit {unit!r}; allowed: {', '.join(UNITS)}")
    return value * UNITS[unit]


def settling_limit_s(kit):
    return upper_limit(kit, "settling")


def supply_limit_a(kit):
    return upper_limit(kit, "supply")


def worst(values_by_corner, largest=True):
    """(corner, value) of the greatest value, or the least with largest=False. The first corner
    in the dict's order wins a tie."""
    if not values_by_corner:
        raise SizingError("worst: no corners given")
    pick = None
    for corner, value in values_by_corner.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SizingError(f"worst: corner {corner} has {value!r}; a finite number expected")
        if pick is None or (value > pick[1] if largest else value < pick[1]):
            pick = (corner, value)
    return pick
