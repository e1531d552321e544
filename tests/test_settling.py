import math

import pytest

from satin_loom.kits import get_kit
from satin_loom.sizing import SizingError
from satin_loom.sizing.settling import (Integrator, feedback_factor, final_output, load_per_side, margin,
                                        pair_current, requirement, settling_limit_s, settling_margin,
                                        settling_time, supply_limit_a, supply_margin, worst)
from satin_loom.sizing.spice import figures, run

INF = math.inf

# The plan's SKY130 integrator: Cs = Ci = 0.6 pF, 0.229 pF on the summing node, 2 pF across the
# outputs and 0.5 pF on each output node, for a feedback factor near 0.42 and 4.85 pF a side.
PLAN = dict(clock_hz=12e6, phase_s=40e-9, cs=0.6e-12, ci=0.6e-12, cin=0.229e-12, load_diff=2e-12, cout=0.5e-12,
            accuracy=1e-3, step=0.3, slew_share=0.2)


def plan(**changes):
    return Integrator(**{**PLAN, **changes})


def initial_error(integ):
    """Differential error right after the plate step, from the charge-sharing jump by hand.

    Half circuit, nodes x (summing node) and out, load C = 2 load_diff + cout, total = Cs + Cin + Ci:
        total dx - Ci dout = Cs du        (charge onto x through Cs)
        -Ci dx + (Ci + C) dout = 0        (no OTA charge in zero time)
    so dx = Cs du (Ci + C) / det with det = total (Ci + C) - Ci^2. The step du = step Ci / (2 Cs)
    moves the output by step / 2 a side through an ideal OTA. The charge on x is held afterwards,
    so x = (Ci / total) (out - final) at every instant and the error a side is dx total / Ci:
        e0 = step total (Ci + C) / det    (differential)
    """
    total = integ.cs + integ.cin + integ.ci
    load = 2 * integ.load_diff + integ.cout
    det = total * (integ.ci + load) - integ.ci ** 2
    return integ.step * total * (integ.ci + load) / det


# INVERSE AGAINST HAND VALUES

@pytest.mark.parametrize("sign", [1, -1])
def test_ideal_ota_settles_as_one_time_constant_from_the_jump(sign):
    integ = plan()
    gm = 2.3e-3
    tau = load_per_side(integ) / (feedback_factor(integ) * gm)
    hand = tau * math.log(initial_error(integ) / (integ.accuracy * integ.step))
    # 0.3 V x 1.429 pF x 5.1 pF / (1.429 pF x 5.1 pF - (0.6 pF)^2)
    assert initial_error(integ) == pytest.approx(0.31559, rel=1e-4)
    assert hand == pytest.approx(34.93e-9, rel=1e-3)
    assert settling_time(integ, gm, INF, INF, INF, sign=sign) == pytest.approx(hand, rel=0.005)


@pytest.mark.parametrize("sign", [1, -1])
def test_slew_limited_settling_follows_the_pairs_tanh(sign):
    # Each side puts (tail / 2) tanh(gm beta e / tail) into the load for a differential error e,
    # so with u = gm beta e / tail, du/dt = -tanh(u) / tau and ln sinh(u) falls by 1 / tau.
    integ = plan()
    gm, tail = 2.5e-3, 100e-6
    beta, load = feedback_factor(integ), load_per_side(integ)
    tau = load / (beta * gm)
    start = gm * beta * initial_error(integ) / tail
    end = gm * beta * integ.accuracy * integ.step / tail
    assert start > 3  # the pair starts within 0.5 % of half the tail
    hand = tau * math.log(math.sinh(start) / math.sinh(end))

    # Slewing at tail / load until the error reaches tail / (gm beta), then one time constant:
    # the textbook figure of a hard clip, 3.8 % faster than the tanh.
    slew = tail / load
    linear = tail / (gm * beta)
    clipped = (initial_error(integ) - linear) / slew + tau * math.log(linear / (integ.accuracy * integ.step))
    assert hand / clipped - 1 == pytest.approx(0.038, abs=0.001)

    assert settling_time(integ, gm, INF, INF, tail, sign=sign) == pytest.approx(hand, rel=0.002)


def test_pair_current_has_slope_gm_and_tends_to_half_the_tail():
    pair = pair_current(2e-3, 200e-6)
    assert pair(1e-6) == pytest.approx(2e-9, rel=1e-6)
    assert pair(0.5) == pytest.approx(100e-6, rel=1e-6)
    assert pair(-0.5) == pytest.approx(-100e-6, rel=1e-6)
    assert pair_current(2e-3, INF)(0.5) == pytest.approx(1e-3)


def test_final_value_with_a_low_rout_sits_on_the_tanh():
    # A loop gain of 1.15: the pair carries near 3/4 of its half tail at DC, where the tanh has
    # bent well away from its slope.
    integ = plan()
    gm, tail, rout = 2.3e-3, 230e-6, 500.0
    total = integ.cs + integ.cin + integ.ci
    charge = integ.cs * -integ.step * integ.ci / (2 * integ.cs)
    pair = pair_current(gm, tail)
    final = final_output(charge, total, integ.ci, pair, 1 / rout)
    assert pair((charge + integ.ci * final) / total) + final / rout == pytest.approx(0, abs=1e-15)
    linear = -charge / (integ.ci + total / (gm * rout))
    assert final / linear < 0.9


def test_both_step_signs_settle_alike():
    integ = plan()
    rising = settling_time(integ, 2.3e-3, 4e5, 400e6, 150e-6, sign=1)
    falling = settling_time(integ, 2.3e-3, 4e5, 400e6, 150e-6, sign=-1)
    assert rising == pytest.approx(falling, rel=1e-9)


def test_static_gain_error_does_not_count():
    # A loop gain of 100 leaves about 1/(beta 100), 2.4 %, of the step unsettled, far outside
    # 0.1 %. The band sits on the final value, so the figure is a settling time all the same.
    integ = plan()
    gm = 2.3e-3
    time = settling_time(integ, gm, 100 / gm, INF, INF)
    ideal = settling_time(integ, gm, INF, INF, INF)
    assert time == pytest.approx(ideal, rel=0.05)


def test_phase_length_does_not_cap_the_figure():
    integ = plan()
    gm = 1.2e-3
    tau = load_per_side(integ) / (feedback_factor(integ) * gm)
    hand = tau * math.log(initial_error(integ) / (integ.accuracy * integ.step))
    assert hand > 1.5 * integ.phase_s
    assert settling_time(integ, gm, INF, INF, INF) == pytest.approx(hand, rel=0.005)


# SECOND SIMULATION: THE SAME HALF CIRCUIT IN NGSPICE
# Loop gain 920, second pole at 400 MHz (about five times the unity-gain frequency) and a pair
# that starts on the flat of its tanh, so a factor of 2 in gm, pole or tail moves the figure by
# more than 3 %, and the final value shows rout.

HALF_CIRCUIT = """* phase-2 half circuit of the integrator, ideal OTA parts
Vplate u 0 PWL(0 0 1p {plate:.9g})
Cs u x {cs:.9g}
Cin x 0 {cin:.9g}
Ci x out {ci:.9g}
Cload out 0 {load:.9g}
Bpair 0 p I = {limit:.9g} * tanh({scale:.9g} * v(x))
Rpole p 0 1
Cpole p 0 {pole:.9g}
Gota out 0 p 0 1
Rout out 0 {rout:.9g}
Berror error 0 V = abs(v(out) - ({final:.9g}))
.option reltol=1e-7 abstol=1e-15 vntol=1e-10 chgtol=1e-22
.control
tran 5p {stop:.9g} 0 5p uic
meas tran tset when v(error)={band:.9g} cross=last
meas tran vend find v(out) at={end:.9g}
echo "t_settle = $&tset"
echo "v_final = $&vend"
.endc
.end
"""


@pytest.mark.parametrize("sign", [1, -1])
def test_settling_agrees_with_ngspice_on_the_same_half_circuit(tmp_path, sign):
    integ = plan()
    gm, rout, pole2, tail = 2.3e-3, 4e5, 400e6, 150e-6
    total = integ.cs + integ.cin + integ.ci
    plate = -sign * integ.step * integ.ci / (2 * integ.cs)
    final = -integ.cs * plate / (integ.ci + total / (gm * rout))
    deck = HALF_CIRCUIT.format(plate=plate, cs=integ.cs, cin=integ.cin, ci=integ.ci,
                               load=2 * integ.load_diff + integ.cout, scale=2 * gm / tail, limit=tail / 2,
                               pole=1 / (2 * math.pi * pole2), rout=rout, final=final, stop=10 * integ.phase_s,
                               band=integ.accuracy * integ.step / 2, end=9.9 * integ.phase_s)
    measured = figures(run(get_kit("sky130"), deck, tmp_path, "half_circuit"), ["t_settle", "v_final"])
    assert measured["v_final"] == pytest.approx(final, rel=1e-5)
    predicted = settling_time(integ, gm, rout, pole2, tail, sign=sign)
    assert predicted == pytest.approx(measured["t_settle"], rel=0.005)


# LIMITS AND MARGINS

def gm_for(integ, time):
    """gm at which the ideal OTA settles in exactly that time."""
    steps = math.log(initial_error(integ) / (integ.accuracy * integ.step))
    return load_per_side(integ) * steps / (feedback_factor(integ) * time)


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_limits_come_from_the_limits_file(kit):
    assert settling_limit_s(get_kit(kit)) == pytest.approx(40e-9)
    assert supply_limit_a(get_kit(kit)) == pytest.approx(300e-6)


@pytest.mark.parametrize("time, holds", [(40.1e-9, False), (39.9e-9, True)])
def test_prediction_just_past_the_settling_limit_fails(time, holds):
    integ = plan()
    predicted = settling_time(integ, gm_for(integ, time), INF, INF, INF)
    assert predicted == pytest.approx(time, rel=5e-4)
    assert (settling_margin(predicted, settling_limit_s(get_kit("sky130"))) > 0) is holds


@pytest.mark.parametrize("current, holds", [(300.1e-6, False), (299.9e-6, True)])
def test_supply_just_past_the_limit_fails(current, holds):
    assert (supply_margin(current, supply_limit_a(get_kit("sky130"))) > 0) is holds


def test_margin_is_the_share_left_under_the_bound():
    assert margin(30e-9, 40e-9) == pytest.approx(0.25)
    assert margin(50e-9, 40e-9) == pytest.approx(-0.25)


@pytest.mark.parametrize("value, bound", [(1.0, 0.0), (1.0, -1.0), (math.nan, 1.0), (1.0, INF), (INF, 1.0)])
def test_margin_refuses_bad_numbers(value, bound):
    with pytest.raises(SizingError):
        margin(value, bound)


# WORST CORNER

@pytest.mark.parametrize("values", [{"tt": 31e-9, "ss_hot": 38e-9}, {"ss_hot": 38e-9, "tt": 31e-9}])
def test_worst_picks_the_greatest_in_either_order(values):
    assert worst(values) == ("ss_hot", 38e-9)


@pytest.mark.parametrize("values", [{"ss_hot": 2.1e-3, "ff_cold": 2.6e-3}, {"ff_cold": 2.6e-3, "ss_hot": 2.1e-3}])
def test_worst_picks_the_least_in_either_order(values):
    assert worst(values, largest=False) == ("ss_hot", 2.1e-3)


def test_worst_tie_goes_to_the_first_corner():
    assert worst({"tt": 1.0, "ss_hot": 1.0}) == ("tt", 1.0)
    assert worst({"ss_hot": 1.0, "tt": 1.0}, largest=False) == ("ss_hot", 1.0)


@pytest.mark.parametrize("values", [{}, {"tt": math.nan}, {"tt": 1.0, "ss_hot": None}])
def test_worst_refuses_empty_or_bad_values(values):
    with pytest.raises(SizingError):
        worst(values)


# BAD INPUT

@pytest.mark.parametrize("field, value", [
    ("cs", 0.0), ("ci", -0.6e-12), ("cin", -1e-15), ("load_diff", 0), ("cout", math.nan), ("step", INF),
    ("accuracy", 1.0), ("accuracy", 1.5), ("slew_share", 1.0), ("clock_hz", True), ("phase_s", "40n"),
    ("phase_s", 50e-9),
])
def test_integrator_refuses_bad_fields(field, value):
    with pytest.raises(SizingError, match=field):
        plan(**{field: value})


@pytest.mark.parametrize("name, value", [
    ("gm", 0.0), ("gm", INF), ("rout", -1.0), ("pole2_hz", 0.0), ("slew_current", math.nan), ("sign", 0),
])
def test_settling_time_refuses_bad_arguments(name, value):
    arguments = {"gm": 2.3e-3, "rout": INF, "pole2_hz": INF, "slew_current": INF, "sign": 1}
    arguments[name] = value
    with pytest.raises(SizingError, match=name):
        settling_time(plan(), **arguments)


def test_output_that_has_not_settled_by_the_horizon_fails():
    with pytest.raises(SizingError, match="bands from its final value"):
        settling_time(plan(), 50e-6, INF, INF, INF)


def test_ringing_loop_fails():
    # A second pole at 2 MHz, far below the 32 MHz crossover, leaves a damping ratio near 0.13:
    # the ringing decays over about 1 us and is still far out of the band at the horizon.
    with pytest.raises(SizingError, match="bands from its final value"):
        settling_time(plan(), 2.3e-3, INF, 2e6, 230e-6)


def test_rout_that_cannot_hold_the_final_value_fails():
    with pytest.raises(SizingError, match="rout"):
        settling_time(plan(), 2.3e-3, 100.0, INF, 230e-6)


# FORWARD BUDGET

def test_requirement_on_the_plan_numbers():
    need = requirement(plan(), gm_id=20)
    assert need["load_f"] == pytest.approx(4.85e-12, rel=0.005)
    assert need["beta"] == pytest.approx(0.42, rel=0.005)

    # 32 ns of linear settling hold ln(1000) = 6.91 time constants of 4.63 ns.
    assert need["tau_s"] == pytest.approx(32e-9 / math.log(1000))
    assert need["gm_s"] == pytest.approx(need["load_f"] / (need["beta"] * need["tau_s"]))
    assert need["gm_s"] == pytest.approx(2.49e-3, rel=0.005)
    assert need["f_unity_hz"] == pytest.approx(need["f_closed_hz"] / need["beta"])
    assert need["slew_v_per_s"] == pytest.approx(0.3 / 8e-9)
    assert need["tail_a"] == pytest.approx(max(2 * need["gm_s"] / 20, need["slew_a"]))

    # With the whole phase for linear settling, the gm is the plan's 2.3 mS less the 6.9 time
    # constants' share of slewing.
    whole = requirement(plan(slew_share=1e-9))
    assert whole["gm_s"] == pytest.approx(1.99e-3, rel=0.005)
    assert whole["tail_a"] is None


def test_requirement_refuses_a_bad_gm_id():
    with pytest.raises(SizingError, match="gm_id"):
        requirement(plan(), gm_id=-20)
