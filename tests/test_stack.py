import copy
import json
import math
import re
import subprocess
import types
from dataclasses import replace
from pathlib import Path

import pytest

from satin_loom.kits import KitError, get_kit
from satin_loom.netlist.ota_core import render_ota_core
from satin_loom.sizing import SizingError, spec, stack
from satin_loom.sizing.settling import worst
from satin_loom.sizing.stack_bench import read_devices

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "stack"
KITS = ["sky130", "sg13g2"]
NOKIT = types.SimpleNamespace(name="nokit")


def refuses(check, *arguments):
    with pytest.raises(SizingError):
        check(*arguments)


# CHECKS AT THEIR BOUNDS

def test_mid_margin_just_under_fails():
    refuses(stack.check_mid_margin, "tt", "CNA", stack.MID_MARGIN_V - 1e-4)


def test_mid_margin_just_over_passes():
    stack.check_mid_margin("tt", "CNA", stack.MID_MARGIN_V + 1e-4)


@pytest.mark.parametrize("drop", [stack.END_GAIN_DB - stack.END_GAIN_MARGIN_DB + 0.01, stack.END_GAIN_DB + 0.01])
def test_end_drop_over_its_bound_fails(drop):
    refuses(stack.check_end_drop, "ss_cold", drop)


def test_end_drop_just_under_passes():
    stack.check_end_drop("ss_cold", stack.END_GAIN_DB - stack.END_GAIN_MARGIN_DB - 0.01)


@pytest.mark.parametrize("kit", KITS)
def test_gain_short_of_the_row_plus_room_fails(kit):
    kit = get_kit(kit)
    _, row_db = spec.limit(kit, "gain")
    refuses(stack.check_gain, kit, "ss_hot", row_db + stack.GAIN_ROOM_DB - 0.1)


@pytest.mark.parametrize("kit", KITS)
def test_gain_over_the_row_plus_room_passes(kit):
    kit = get_kit(kit)
    _, row_db = spec.limit(kit, "gain")
    stack.check_gain(kit, "ss_hot", row_db + stack.GAIN_ROOM_DB + 0.1)


@pytest.mark.parametrize("budget, ac", [(61.01, 60.0), (60.0, 61.01)])
def test_budget_and_ac_apart_fail(budget, ac):
    refuses(stack.check_agreement, "tt", budget, ac)


@pytest.mark.parametrize("budget, ac", [(60.99, 60.0), (60.0, 60.99)])
def test_budget_and_ac_close_pass(budget, ac):
    stack.check_agreement("tt", budget, ac)


@pytest.mark.parametrize("ratio", [1.021, 0.979])
def test_tail_off_fails(ratio):
    refuses(stack.check_tail, "tt", 200e-6 * ratio, 200e-6)


@pytest.mark.parametrize("ratio", [1.019, 0.981])
def test_tail_close_passes(ratio):
    stack.check_tail("tt", 200e-6 * ratio, 200e-6)


@pytest.mark.parametrize("unity", [19e6, 410e6])
def test_booster_outside_its_window_fails(unity):
    refuses(stack.check_booster, "tt", "n", unity, 20e6, 400e6)


def test_booster_inside_its_window_passes():
    stack.check_booster("tt", "n", 100e6, 20e6, 400e6)


@pytest.mark.parametrize("check, arguments", [
    pytest.param(stack.check_tail, ("tt", math.nan, 200e-6), id="tail"),
    pytest.param(stack.check_mid_margin, ("tt", "CNA", math.nan), id="mid_margin"),
    pytest.param(stack.check_end_drop, ("tt", math.nan), id="end_drop"),
    pytest.param(stack.check_gain, (get_kit("sky130"), "tt", math.nan), id="gain"),
    pytest.param(stack.check_agreement, ("tt", math.nan, 60.0), id="agreement"),
    pytest.param(stack.check_booster, ("tt", "n", math.nan, 20e6, 400e6), id="booster"),
])
def test_nan_fails_every_check(check, arguments):
    refuses(check, *arguments)


# LEAST AND WORST

@pytest.mark.parametrize("values", [{"CNA": 0.05, "LA": 0.07}, {"LA": 0.07, "CNA": 0.05}])
def test_least_picks_the_least_in_both_orders(values):
    assert stack.least(values) == ("CNA", 0.05)


@pytest.mark.parametrize("values", [{"tt": 30e-9, "ss_hot": 38e-9}, {"ss_hot": 38e-9, "tt": 30e-9}])
def test_worst_picks_both_ends_in_both_orders(values):
    assert worst(values) == ("ss_hot", 38e-9)
    assert worst(values, largest=False) == ("tt", 30e-9)


@pytest.mark.parametrize("pick", [stack.least, worst])
@pytest.mark.parametrize("values", [{}, {"tt": 1.0, "ss_hot": math.nan}, {"tt": math.inf}, {"tt": None}])
def test_pick_refuses_empty_or_non_finite(pick, values):
    refuses(pick, values)


@pytest.mark.parametrize("high, low", [(68.0, 66.0), (66.0, 68.0)])
def test_end_drop_takes_the_worse_end(high, low):
    run = {"phase2": {"incremental_db": 70.0}, "high": {"gain_db": high}, "low": {"gain_db": low}}
    assert stack.end_drop(run) == pytest.approx(4.0)


def test_margins_are_magnitudes():
    devices = {"CPA": {"vds": -0.30, "vdsat": -0.10}, "CNA": {"vds": 0.25, "vdsat": 0.08}}
    margins = stack.margins(devices, ("CPA", "CNA"))
    assert margins == pytest.approx({"CPA": 0.20, "CNA": 0.17})
    assert stack.least(margins) == ("CNA", pytest.approx(0.17))


# GAIN BUDGET BY HAND
# A plain stack of made-up figures:
# Rn = 25k (1 + (2m + 0.4m) 50k) + 50k = 3.075 Mohm, Rp = 20k (1 + (1.5m + 0.3m) 40k) + 40k = 1.5 Mohm

PAIR = {"gm": 2e-3, "gds": 20e-6, "gmb": 0.3e-3}  # ro 50 kohm
CASCODE_N = {"gm": 2e-3, "gds": 40e-6, "gmb": 0.4e-3}  # ro 25 kohm
CASCODE_P = {"gm": 1.5e-3, "gds": 50e-6, "gmb": 0.3e-3}  # ro 20 kohm
LOAD = {"gm": 1.2e-3, "gds": 25e-6, "gmb": 0.2e-3}  # ro 40 kohm
RN = 3.075e6
RP = 1.5e6
PLAIN_DB = 20 * math.log10(2e-3 * RN * RP / (RN + RP))

# Folded booster: PMOS inputs 1 and 2, sinks 3 and 4, folding cascodes 5 and 6, mirror 7 and 8
# (8 at 1.1 times the diode)
INPUT = {"gm": 40e-6, "gds": 1e-6, "gmb": 5e-6}
SINK = {"gm": 20e-6, "gds": 0.5e-6, "gmb": 0.0}
FOLD = {"gm": 30e-6, "gds": 0.5e-6, "gmb": 5e-6}  # ro 2 Mohm
DIODE = {"gm": 20e-6, "gds": 0.4e-6, "gmb": 0.0}
MIRROR = {"gm": 22e-6, "gds": 0.4e-6, "gmb": 0.0}


def plain():
    return copy.deepcopy({"PA": PAIR, "CNA": CASCODE_N, "CPA": CASCODE_P, "LA": LOAD})


def booster(prefix):
    parts = (INPUT, INPUT, SINK, SINK, FOLD, FOLD, DIODE, MIRROR)
    return {f"{prefix}{index}": dict(part) for index, part in enumerate(parts, start=1)}


def booster_by_hand():
    """Norton current with the output shorted over the output node's conductance. The folding
    cascode's output resistance ro (1 + (gm + gmb) Rs) + Rs is 49.3 Mohm with Rs = 1 / 1.5 uS."""
    split = (30 + 5 + 0.5) / (30 + 5 + 0.5 + 0.5 + 1)
    current = (40e-6 * split + 40e-6 * split * 22 / 20) / 2
    rs = 1 / 1.5e-6
    folded = 2e6 * (1 + 35e-6 * rs) + rs
    return current / (0.4e-6 + 1 / folded)


def test_side_resistance_by_hand():
    assert stack.side_resistance(CASCODE_N, PAIR, 0.0) == pytest.approx(RN, rel=1e-12)
    assert stack.side_resistance(CASCODE_P, LOAD, 0.0) == pytest.approx(RP, rel=1e-12)
    # gm (1 + A) with A = 100: 25k (1 + (0.202 + 0.0004) 50k) + 50k
    assert stack.side_resistance(CASCODE_N, PAIR, 100.0) == pytest.approx(253.075e6, rel=1e-12)


def test_plain_budget_by_hand():
    budget = stack.gain_budget(get_kit("sky130"), plain())
    assert budget["gain_db"] == pytest.approx(PLAIN_DB, abs=1e-9)
    assert (budget["rn_ohm"], budget["rp_ohm"]) == pytest.approx((RN, RP), rel=1e-12)
    assert budget["booster_n_db"] is None and budget["booster_p_db"] is None


def test_booster_gain_by_hand():
    # booster_gain leaves the folding cascode's lone ro term out of its output resistance (4 % of
    # that term, 0.2 % of the output conductance here)
    assert stack.booster_gain(booster("BNA"), "BNA") == pytest.approx(booster_by_hand(), rel=5e-3)


def test_boosted_budget_by_hand():
    devices = {**plain(), **booster("BNA"), **booster("BPA")}
    gain = booster_by_hand()
    rn = 25e3 * (1 + (2e-3 * (1 + gain) + 0.4e-3) * 50e3) + 50e3
    rp = 20e3 * (1 + (1.5e-3 * (1 + gain) + 0.3e-3) * 40e3) + 40e3
    budget = stack.gain_budget(get_kit("sg13g2"), devices)
    assert budget["gain_db"] == pytest.approx(20 * math.log10(2e-3 * rn * rp / (rn + rp)), abs=0.05)
    assert budget["booster_n_db"] == pytest.approx(20 * math.log10(gain), abs=0.05)
    assert budget["booster_p_db"] == pytest.approx(20 * math.log10(gain), abs=0.05)


@pytest.mark.parametrize("factor", [2.0, 0.5])
@pytest.mark.parametrize("name, key", [("PA", "gm"), ("PA", "gds"), ("CNA", "gds"), ("CPA", "gds"), ("LA", "gds")])
def test_factor_of_two_breaks_agreement(name, key, factor):
    kit = get_kit("sky130")
    changed = plain()
    changed[name][key] *= factor
    refuses(stack.check_agreement, "tt", stack.gain_budget(kit, changed)["gain_db"],
            stack.gain_budget(kit, plain())["gain_db"])


# RUNS OF THE STACK BENCH
# Every corner's folder holds the trimmed tt run of SKY130 under its own corner name.

def write_runs(folder, kit, change=None):
    for corner in spec.corners(kit):
        result = json.loads((CASES / "stack_sky130_tt.json").read_text())
        result["corner"] = corner
        if change:
            change(corner, result)
        path = stack.run_file(folder, corner)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(result))
    return folder


def naming(folder, corner):
    return re.escape(str(stack.run_file(folder, corner)))


def test_load_runs_reads_every_corner(tmp_path):
    kit = get_kit("sky130")
    loaded = stack.load_runs(kit, write_runs(tmp_path, kit))
    assert list(loaded) == list(spec.corners(kit))
    assert loaded["ss_hot"]["phase2"]["dc_gain_db"] == 71.90661
    assert stack.headroom(loaded["tt"])["mid"][0] == "TAIL"


def test_load_runs_missing_file_fails(tmp_path):
    kit = get_kit("sky130")
    write_runs(tmp_path, kit)
    stack.run_file(tmp_path, "ss_cold").unlink()
    with pytest.raises(SizingError, match=naming(tmp_path, "ss_cold") + ": no such file"):
        stack.load_runs(kit, tmp_path)


def test_load_runs_garbled_json_fails(tmp_path):
    kit = get_kit("sky130")
    write_runs(tmp_path, kit)
    path = stack.run_file(tmp_path, "ff_hot")
    path.write_text(path.read_text()[:300])
    with pytest.raises(SizingError, match=naming(tmp_path, "ff_hot")):
        stack.load_runs(kit, tmp_path)


def test_load_runs_missing_device_fails(tmp_path):
    kit = get_kit("sky130")

    def drop(corner, result):
        if corner == "ff_cold":
            del result["mid"]["devices"]["CNA"]

    write_runs(tmp_path, kit, drop)
    with pytest.raises(SizingError, match=naming(tmp_path, "ff_cold") + ": mid lacks CNA"):
        stack.load_runs(kit, tmp_path)


@pytest.mark.parametrize("state, names, value", [
    ("high", ("devices", "LA", "gds"), math.nan),
    ("mid", ("devices", "PA", "gm"), "0.002"),
    ("phase2", ("dc_gain_db",), math.inf),
    ("low", ("gain_db",), None),
])
def test_load_runs_non_finite_figure_fails(tmp_path, state, names, value):
    kit = get_kit("sky130")

    def spoil(corner, result):
        if corner == "ss_hot":
            entry = result[state]
            for name in names[:-1]:
                entry = entry[name]
            entry[names[-1]] = value

    write_runs(tmp_path, kit, spoil)
    with pytest.raises(SizingError, match=naming(tmp_path, "ss_hot")):
        stack.load_runs(kit, tmp_path)


def test_load_runs_wrong_corner_fails(tmp_path):
    kit = get_kit("sky130")
    write_runs(tmp_path, kit, lambda corner, result: result.update(corner="tt"))
    with pytest.raises(SizingError, match=naming(tmp_path, "ss_hot") + ": corner 'tt'"):
        stack.load_runs(kit, tmp_path)


def test_load_runs_boosted_without_boosters_fails(tmp_path):
    kit = get_kit("sg13g2")
    write_runs(tmp_path, kit)
    with pytest.raises(SizingError, match=naming(tmp_path, "tt") + ".*boosters"):
        stack.load_runs(kit, tmp_path)


# DEVICE LINES OF THE BENCH

LINE = "device CNA 0.000104943 0.613745 0.0784638 0.00197771 1.60731e-05 0.000371002"


def test_read_devices_parses_a_line():
    devices = read_devices(f"Circuit: stack bench\n{LINE}\ngain_db = 71.9\n", "mid.out")
    assert devices == {"CNA": {"id": 0.000104943, "vds": 0.613745, "vdsat": 0.0784638, "gm": 0.00197771,
                               "gds": 1.60731e-05, "gmb": 0.000371002}}


@pytest.mark.parametrize("text, message", [
    (LINE.rsplit(" ", 1)[0], "garbled device line"),
    (LINE + " 0.1", "garbled device line"),
    (f"{LINE}\n{LINE}", "device CNA printed twice"),
    (LINE.replace("0.613745", "abc"), "CNA vds = 'abc' is not a number"),
    (LINE.replace("0.613745", "nan"), "CNA vds = 'nan' is not a finite number"),
    ("gain_db = 71.9\n", "no device lines"),
    ("", "no device lines"),
])
def test_read_devices_refuses_bad_output(text, message):
    with pytest.raises(SizingError, match=f"mid.out: .*{message}"):
        read_devices(text, "mid.out")


# SCHEMATIC OF THE CORE

def render(kit, devices, breaks=()):
    return render_ota_core(kit, devices, stack.rules(kit)["boosted"], stack.BOOSTER.get(kit.name),
                           stack.BUFFER[kit.name], breaks)


def instances(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


@pytest.mark.parametrize("kit", KITS)
def test_core_renders_every_part(kit):
    kit = get_kit(kit)
    text = render(kit, stack.sized_design(kit)["devices"])
    names = {fields[0] for fields in instances(text)}
    assert text.splitlines()[2].startswith(f".subckt ota_core_{kit.name} ") and text.rstrip().endswith(".ends")
    assert {"XPAIR", "XTAIL", "XCNA", "XCNB", "XCPA", "XCPB", "XLA", "XLB", "XRT", "XRP", "XRC", "XBO", "XBU",
            "XCM"} <= names
    boosters = [name for name in names if name.startswith(("XBN", "XBP"))]
    assert len(boosters) == (36 if stack.rules(kit)["boosted"] else 0)


@pytest.mark.parametrize("kit", KITS)
def test_core_models_are_the_kits(kit):
    kit = get_kit(kit)
    for fields in instances(stack.render_core(kit)):
        if fields[0] == "XPAIR":
            assert fields[-1] == f"pair_input_{kit.name}"
        elif fields[0] == "XCM":
            assert fields[3] == kit.mim_stack()["model"]
        else:
            assert fields[5] in kit.devices.values(), fields[0]


@pytest.mark.parametrize("kit", KITS)
def test_core_refuses_a_tail_off_the_replica_ratio(kit):
    kit = get_kit(kit)
    devices = dict(stack.sized_design(kit)["devices"])
    devices["tail"] = replace(devices["tail"], fingers=48)
    with pytest.raises(SizingError, match="tail of 48 and pair of 2 x [0-9]+ fingers; multiples of 32"):
        render(kit, devices)


def test_plain_core_refuses_a_break():
    kit = get_kit("sky130")
    with pytest.raises(SizingError, match="no booster loop to break"):
        render(kit, stack.sized_design(kit)["devices"], breaks=("XA",))


def test_break_moves_one_booster_gate():
    kit = get_kit("sg13g2")
    whole = stack.render_core(kit).splitlines()
    broken = stack.render_core(kit, breaks=("XA",)).splitlines()
    assert len(whole) == len(broken)
    changed = [(before.split(), after.split()) for before, after in zip(whole, broken) if before != after]
    assert len(changed) == 1
    before, after = changed[0]
    assert before[0] == "XBNA2" and before[2] == "XA"
    assert after == before[:2] + ["XA_IN"] + before[3:]


def test_break_of_an_unknown_net_fails():
    kit = get_kit("sg13g2")
    with pytest.raises(SizingError, match="booster input ZZ found 0 times"):
        stack.render_core(kit, breaks=("ZZ",))


# REPRODUCIBLE DESIGN

@pytest.mark.parametrize("kit", KITS)
def test_design_is_reproducible(kit):
    kit = get_kit(kit)
    first = stack.design(kit, stack.sized_tails(kit))["devices"]
    second = stack.design(kit, stack.sized_tails(kit))["devices"]
    assert first == second


@pytest.mark.parametrize("kit", KITS)
def test_committed_core_matches_the_sizing(kit):
    path = ROOT / "netlist" / kit / f"ota_core_{kit}.spice"
    assert path.is_file(), f"{path}: not committed"
    assert path.read_text() == stack.render_core(get_kit(kit))


# NOKIT

@pytest.mark.parametrize("call", [stack.rules, stack.sized_tails, stack.render_core])
def test_nokit_fails(call):
    with pytest.raises(SizingError, match="nokit"):
        call(NOKIT)


def test_get_kit_refuses_nokit():
    with pytest.raises(KitError, match="nokit"):
        get_kit("nokit")


# STACK BENCH AT TT
# signoff sim runs the bench on the pair's schematic; without signoff this test fails.

def stack_run(kit, tmp_path_factory):
    out = tmp_path_factory.mktemp(f"stack_{kit}")
    result = subprocess.run(["signoff", "sim", f"signoff/ota_{kit}.toml", "stack", "--corner", "tt", "--schematic",
                             "--out", str(out)], cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr
    return json.loads((out / "spec" / "stack" / "tt" / "stack.json").read_text())


@pytest.fixture(scope="module")
def tt_run(tmp_path_factory):
    return stack_run("sky130", tmp_path_factory)


def test_budget_agrees_with_the_ac_run(tt_run):
    budget = stack.gain_budget(get_kit("sky130"), tt_run["mid"]["devices"])["gain_db"]
    stack.check_agreement("tt", budget, tt_run["phase2"]["dc_gain_db"])


def test_budget_with_doubled_pair_gm_disagrees(tt_run):
    devices = copy.deepcopy(tt_run["mid"]["devices"])
    devices["PA"]["gm"] *= 2
    refuses(stack.check_agreement, "tt", stack.gain_budget(get_kit("sky130"), devices)["gain_db"],
            tt_run["phase2"]["dc_gain_db"])


# Rp is about 4.6 times Rn at tt, so twice the ro of a PMOS device moves the budget up 0.8 dB
# only. Those two cases leave the AC run because the budget already sits 0.24 dB over it.
@pytest.mark.parametrize("factor", [2.0, 0.5])
@pytest.mark.parametrize("name", ["PA", "CNA", "CPA", "LA"])
def test_budget_with_one_ro_off_by_two_disagrees(tt_run, name, factor):
    devices = copy.deepcopy(tt_run["mid"]["devices"])
    devices[name]["gds"] *= factor
    refuses(stack.check_agreement, "tt", stack.gain_budget(get_kit("sky130"), devices)["gain_db"],
            tt_run["phase2"]["dc_gain_db"])


# SECOND COMPUTATIONS OF THE AC FIGURES
# The unity-gain frequency against gm1 / (2 pi C) with C the bench's load and the cascodes'
# drains from the tables, and each IHP booster's crossing against its sensing input's gm over
# its cascode's gate capacitance from the tables. The bands hold the runs of 2026-12-21 (0.97
# and 0.85 for the unity gain, 1.30 and 1.34 for the boosters) and refuse a factor of 2.

UNITY_BAND = (0.75, 1.25)
BOOSTER_BAND = (0.7, 1.6)


@pytest.fixture(scope="module")
def ihp_tt_run(tmp_path_factory):
    return stack_run("sg13g2", tmp_path_factory)


def unity_by_hand(kit, run):
    from satin_loom.sizing.stack_bench import load_capacitance

    load, _ = load_capacitance(kit, run["corner"], 2)
    devices = stack.sized_design(kit)["devices"]
    target = stack.targets(kit, run["corner"])
    drains = sum(stack.point(kit, devices[role], run["corner"], run["tail_a"] / 2, target["vds"][role])["cdd_f"]
                 for role in ("cascode_n", "cascode_p"))
    return run["mid"]["devices"]["PA"]["gm"] / (2 * math.pi * (load + drains))


def booster_crossing_by_hand(kit, run, role, sense):
    from satin_loom.sizing import tables

    device = stack.sized_design(kit)["devices"][role]
    width = device.width * device.fingers
    row = tables.load(kit, kit.device(device.polarity, device.flavour)).point(
        run["corner"], device.length, run["tail_a"] / 2 * 1e6 / width)
    return run["mid"]["devices"][sense]["gm"] / (2 * math.pi * row["cgg_per_um_ff"] * width * 1e-15)


def within(value, band):
    return band[0] < value < band[1]


@pytest.mark.parametrize("kit", KITS)
def test_unity_gain_against_gm_over_c(kit, tt_run, ihp_tt_run):
    run = tt_run if kit == "sky130" else ihp_tt_run
    ratio = run["phase2"]["unity_hz"] / unity_by_hand(get_kit(kit), run)
    assert within(ratio, UNITY_BAND)
    assert not within(2 * ratio, UNITY_BAND) and not within(ratio / 2, UNITY_BAND)


@pytest.mark.parametrize("kind, role, sense", [("n", "cascode_n", "BNA2"), ("p", "cascode_p", "BPA2")])
def test_booster_crossing_against_gm_over_c(ihp_tt_run, kind, role, sense):
    ratio = ihp_tt_run["boosters"][kind]["loop_unity_hz"] / booster_crossing_by_hand(get_kit("sg13g2"), ihp_tt_run,
                                                                                      role, sense)
    assert within(ratio, BOOSTER_BAND)
    assert not within(2 * ratio, BOOSTER_BAND) and not within(ratio / 2, BOOSTER_BAND)
