import copy
import json
import math
import types

import pytest

from satin_loom.kits import get_kit
from satin_loom.sizing import SizingError, cmfb, spec, stack
from satin_loom.sizing.data import CLOCK_HZ

SKY130 = get_kit("sky130")
NOKIT = types.SimpleNamespace(name="nokit")
CORNERS = list(spec.corners(SKY130))


def device(current, margin):
    return {"id": current, "vds": 0.1 + margin, "vdsat": 0.1}


def synthetic(vcm=1.0, vload=0.75, tail=200e-6, margin=0.4):
    """A stack run with only the figures the CMFB reads; margins of the four cascodes."""
    devices = {name: device(tail / 2, margin) for name in ("CNA", "CNB", "CPA", "CPB")}
    devices.update({"LA": device(-tail / 2, 0.15), "LB": device(-tail / 2, 0.15)})
    return {"target": {"vcm": vcm}, "tail_a": tail,
            "mid": {"vload_v": vload, "outp_v": vcm, "outn_v": vcm, "devices": devices}}


def synthetic_corners(**by_corner):
    """Every sky130 corner: the default run, with a corner's changes given as a dict."""
    return {corner: synthetic(**by_corner.get(corner, {})) for corner in CORNERS}


def refresh_cycles(head, ratio, target, low, high):
    return cmfb.cycles(cmfb.errors(head, ratio, target), low, high, "test")


# REFRESH BY HAND

def test_half_share_from_uncharged_takes_ten_cycles():
    # 2^-10 < 1e-3 < 2^-9
    target = 0.2
    by_hand = math.ceil(math.log2(1 / cmfb.SETTLED))
    assert by_hand == 10
    tolerance = cmfb.SETTLED * target
    assert refresh_cycles([0.0], 0.5, target, -tolerance, tolerance) == by_hand


def test_unclamped_start_takes_about_four_cycles_more():
    # SKY130-like: VDD 1.6 V and Cc holding -0.1 V in operation, so the unclamped start is
    # 1.5 V off against 0.1 V from an uncharged start (DR16: log2(1.6 / 0.1) = 4)
    vdd, target = 1.6, -0.1
    tolerance = cmfb.SETTLED * abs(target)
    uncharged = math.ceil(math.log2(abs(target) / tolerance))
    unclamped = math.ceil(math.log2(abs(-vdd - target) / tolerance))
    assert (uncharged, unclamped) == (10, 14)
    heads = cmfb.start_voltages(0.5, 0.9, vdd)
    extra = (refresh_cycles(heads["unclamped"], 0.5, target, -tolerance, tolerance)
             - refresh_cycles(heads["uncharged"], 0.5, target, -tolerance, tolerance))
    assert extra == unclamped - uncharged == round(math.log2(1.6 / 0.1))


@pytest.mark.parametrize("target, expected", [
    pytest.param(0.299, 0, id="down-inside"), pytest.param(0.301, 1, id="down-past"),
    pytest.param(-0.199, 0, id="up-inside"), pytest.param(-0.201, 1, id="up-past"),
])
def test_linear_range_edge_from_uncharged(target, expected):
    # the uncharged start's error is -T, against 0.3 V down and 0.2 V up
    assert refresh_cycles([0.0], 0.5, target, -0.3, 0.2) == expected


def test_clamped_start_counts_until_it_stays_inside():
    # VCM 1.0, VDD 1.8, T 0.25: e0 = -0.25 is inside, the first share gives
    # e1 = 0.5 (1.0 - 1.8) - 0.25 = -0.65, then -0.325
    head = cmfb.start_voltages(0.5, 1.0, 1.8)["clamped"]
    assert head == pytest.approx([0.0, -0.4])
    assert refresh_cycles(head, 0.5, 0.25, -0.5, 0.5) == 2


@pytest.mark.parametrize("ratio", [1.0, 0.0, 1.5, -0.5])
def test_ratio_outside_zero_to_one_fails(ratio):
    with pytest.raises(SizingError, match="never converges"):
        cmfb.errors([0.0], ratio, 0.1)


def test_cycle_cap_reached_fails():
    # 0.99^n <= 1e-3 needs 688 cycles
    with pytest.raises(SizingError, match=f"after {cmfb.CYCLE_CAP} cycles"):
        refresh_cycles([0.0], 0.99, 0.1, -1e-4, 1e-4)


# REAL RUN AT TT
# build/sky130/runs/stack_tt (make sizing on 2026-12-21): VCM, tail, load gate and the mid-swing
# figures of the loads and cascodes

def tt_run():
    return {"target": {"vcm": 1.0080000000000002}, "tail_a": 0.0002107,
            "mid": {"vload_v": 0.75238990521, "outp_v": 0.99323899052, "outn_v": 0.99323899052, "devices": {
                "LA": {"id": 0.000104943, "vds": 0.24686, "vdsat": 0.100059},
                "LB": {"id": 0.000104943, "vds": 0.24686, "vdsat": 0.100059},
                "CNA": {"id": 0.000104943, "vds": 0.613745, "vdsat": 0.0784638},
                "CNB": {"id": 0.000104943, "vds": 0.613745, "vdsat": 0.0784638},
                "CPA": {"id": 0.000104943, "vds": 0.559571, "vdsat": 0.0972219},
                "CPB": {"id": 0.000104943, "vds": 0.559571, "vdsat": 0.0972219}}}}


def test_real_tt_by_hand():
    row = cmfb.corner_point(SKY130, "tt", tt_run())
    vcm, vdd, ref = 1.008, 1.8, 0.75238990521
    target = vcm - ref  # 0.2556 V
    offset = 0.99323899052 - vcm  # the outputs 14.8 mV under VCM in the bench
    down = 0.613745 - 0.0784638 - offset - stack.MID_MARGIN_V  # 0.5401 V
    up = 0.559571 - 0.0972219 + offset - stack.MID_MARGIN_V  # 0.4375 V
    assert row["vcmfb_ref_v"] == pytest.approx(ref, abs=1e-12)
    assert row["target_v"] == pytest.approx(target, abs=1e-12)
    assert (row["linear_v"]["down"], row["linear_v"]["up"]) == pytest.approx((down, up), abs=1e-12)
    assert row["window_v"] == pytest.approx([ref - up, ref + down], abs=1e-12)
    assert row["load_a"] == pytest.approx(104.943e-6)

    # uncharged: -T is inside at once, |T| 2^-n under 1e-3 |T| after ten cycles
    # clamped: e1 = 0.5 (VCM - VDD) - T = -0.652 V, past the 0.525 V down, halving from there
    # unclamped: e0 = -VDD - T = -2.056 V
    tolerance = 1e-3 * target
    clamped = 0.5 * (vcm - vdd) - target
    unclamped = -vdd - target
    expected = {
        "uncharged": (0, 10),
        "clamped": (1 + math.ceil(math.log2(-clamped / down)), 1 + math.ceil(math.log2(-clamped / tolerance))),
        "unclamped": (math.ceil(math.log2(-unclamped / down)), math.ceil(math.log2(-unclamped / tolerance))),
    }
    assert expected == {"uncharged": (0, 10), "clamped": (2, 13), "unclamped": (2, 13)}
    for name, (linear, settled) in expected.items():
        start = row["starts"][name]
        assert (start["cycles_linear"], start["cycles_settled"]) == (linear, settled), name
        assert start["linear_ns"] == pytest.approx(linear / 12e6 * 1e9)
        assert start["settled_ns"] == pytest.approx(settled / 12e6 * 1e9)
    assert row["release_ns"] == pytest.approx(2 / CLOCK_HZ * 1e9)
    assert row["starts"]["unclamped"]["initial_v"] == -vdd


# OVER THE CORNERS

@pytest.mark.parametrize("low, high", [("tt", "ff_cold"), ("ff_cold", "tt")])
def test_gate_range_picks_both_ends_in_both_orders(low, high):
    loaded = synthetic_corners(**{low: {"vload": 0.60}, high: {"vload": 0.90}})
    result = cmfb.analyse(SKY130, loaded)
    gates = result["gates"]
    assert gates["least"] == {"corner": low, "v": 0.60}
    assert gates["greatest"] == {"corner": high, "v": 0.90}
    assert gates["spread_v"] == pytest.approx(0.30)
    assert gates["fixed_v"] == pytest.approx(0.75)
    assert result["corners"][low]["fixed_error_v"] == pytest.approx(-0.15)
    assert result["corners"][high]["fixed_error_v"] == pytest.approx(0.15)
    # windows of 0.39 V each side
    assert result["common_window_v"] == pytest.approx([0.51, 0.99])


@pytest.mark.parametrize("slow", ["tt", "ff_cold"])
def test_release_picks_the_slowest_corner_in_both_orders(slow):
    # T = 0.25 V; a 0.19 V down range at one corner needs a third halving of the clamped start
    loaded = synthetic_corners()
    for name in ("CNA", "CNB"):
        loaded[slow]["mid"]["devices"][name] = device(100e-6, 0.2)
    result = cmfb.analyse(SKY130, loaded)
    assert result["corners"][slow]["starts"]["clamped"]["cycles_linear"] == 3
    assert all(row["release_ns"] == pytest.approx(2 / CLOCK_HZ * 1e9)
               for corner, row in result["corners"].items() if corner != slow)
    assert result["release"] == {"corner": slow, "ns": pytest.approx(3 / CLOCK_HZ * 1e9)}


def test_gates_apart_leave_no_common_window():
    loaded = synthetic_corners(tt={"vload": 0.30}, ff_cold={"vload": 1.20})
    result = cmfb.analyse(SKY130, loaded)
    assert result["common_window_v"] is None
    assert result["gates"]["fixed_v"] == pytest.approx(0.75)
    for corner in ("tt", "ff_cold"):
        row = result["corners"][corner]
        assert not row["fixed_inside"]
        assert not row["window_v"][0] <= result["gates"]["fixed_v"] <= row["window_v"][1]
    assert result["corners"]["ss_hot"]["fixed_inside"]


def test_result_is_json_and_reports_every_corner():
    result = cmfb.analyse(SKY130, synthetic_corners())
    assert json.loads(json.dumps(result)) == result
    assert result["ratio"] == {"tt": 0.5, "ss": 0.5, "ff": 0.5}
    lines = cmfb.report("sky130", result)
    assert len(lines) == len(CORNERS) + 3
    for corner, line in zip(CORNERS, lines):
        assert line.startswith(f"sky130 CMFB {corner}:")


# BAD INPUT

def broken(change):
    loaded = synthetic_corners()
    change(loaded["ss_hot"])
    return loaded


def set_vload(value):
    def change(run):
        run["mid"]["vload_v"] = value
    return change


@pytest.mark.parametrize("change, message", [
    pytest.param(lambda run: run["mid"].pop("vload_v"), "ss_hot: the stack run has no mid/vload_v", id="missing"),
    pytest.param(set_vload("0.75"), "ss_hot: mid/vload_v .* is '0.75'", id="string"),
    pytest.param(set_vload(math.nan), "ss_hot: mid/vload_v .* is nan", id="nan"),
    pytest.param(set_vload(None), "ss_hot: mid/vload_v .* is None", id="none"),
    pytest.param(lambda run: run.pop("target"), "ss_hot: the stack run has no target/vcm", id="no-target"),
    pytest.param(lambda run: run["mid"]["devices"]["CPB"].pop("vdsat"), "ss_hot: .* mid/devices/CPB/vdsat",
                 id="no-vdsat"),
    pytest.param(lambda run: run.update(tail_a=True), "ss_hot: tail_a .* is True", id="bool"),
])
def test_missing_or_garbled_input_fails(change, message):
    with pytest.raises(SizingError, match=message):
        cmfb.analyse(SKY130, broken(change))


@pytest.mark.parametrize("ratio", [1.03, 0.97, -1.03])
def test_load_three_percent_off_half_the_tail_fails(ratio):
    def change(run):
        run["mid"]["devices"]["LB"]["id"] = ratio * run["tail_a"] / 2
    with pytest.raises(SizingError, match="ss_hot: load LB carries .* within 2%"):
        cmfb.analyse(SKY130, broken(change))


@pytest.mark.parametrize("ratio", [1.019, 0.981, -1.019])
def test_load_within_two_percent_passes(ratio):
    cmfb.check_loads("ss_hot", 200e-6, {"LA": ratio * 100e-6, "LB": -100e-6})


@pytest.mark.parametrize("name, side", [("CNB", "down"), ("CPA", "up")])
def test_margin_under_the_mid_margin_fails(name, side):
    def change(run):
        run["mid"]["devices"][name] = device(100e-6, stack.MID_MARGIN_V - 1e-3)
    with pytest.raises(SizingError, match=f"ss_hot: .* linear range {side}"):
        cmfb.analyse(SKY130, broken(change))


def test_margin_just_over_the_mid_margin_passes():
    margins = {name: stack.MID_MARGIN_V + 1e-3 for name in ("CNA", "CNB", "CPA", "CPB")}
    assert cmfb.linear_range("ss_hot", margins) == pytest.approx((1e-3, 1e-3))


def test_missing_corner_fails():
    loaded = synthetic_corners()
    del loaded["ff_hot"]
    with pytest.raises(SizingError, match="no stack run at ff_hot"):
        cmfb.analyse(SKY130, loaded)


def test_nokit_fails():
    with pytest.raises(SizingError, match="nokit"):
        cmfb.analyse(NOKIT, synthetic_corners())
    with pytest.raises(SizingError, match="nokit"):
        cmfb.capacitors(NOKIT, "tt")


def test_runs_are_left_alone():
    loaded = synthetic_corners()
    kept = copy.deepcopy(loaded)
    cmfb.analyse(SKY130, loaded)
    assert loaded == kept


@pytest.mark.parametrize("offset", [0.02, -0.02])
def test_linear_range_is_taken_at_vcm(offset):
    # outputs 20 mV over VCM leave the NMOS cascodes 20 mV less at VCM and the PMOS 20 mV more
    run = synthetic(margin=0.3)
    run["mid"]["outp_v"] = run["mid"]["outn_v"] = 1.0 + offset
    row = cmfb.corner_point(SKY130, "tt", run)
    assert row["linear_v"]["down"] == pytest.approx(0.3 - offset - stack.MID_MARGIN_V, abs=1e-12)
    assert row["linear_v"]["up"] == pytest.approx(0.3 + offset - stack.MID_MARGIN_V, abs=1e-12)
