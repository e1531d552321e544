import math
import shutil
import subprocess
from pathlib import Path

import pytest

from satin_loom.kits import get_kit
from satin_loom.netlist.settle_check import render_settle_check
from satin_loom.sizing import SizingError
from satin_loom.sizing.crosscheck import BOUND, compare, measure, run_log, within
from satin_loom.sizing.data import ACCURACY, LOAD_DIFF_F, SETTLE_CHECK, STEP_V
from satin_loom.sizing.spice import figures

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FIGURES = ("t_rise_ns", "t_fall_ns", "step_rise_v", "step_fall_v")

# STAND-INS
# A linear transconductor for the pair (the source settles at the mean of the gates, each drain
# carries half the tail), ideal capacitors for the arrays, and a level-1 cascode without
# capacitances or output conductance. The integrator is then a single pole. At 1 mS the first
# swing of the summing node stays under half the tail, so the cascode never cuts off.
GM = 1e-3
CS = 0.6e-12
CI = 0.5e-12
CC = 0.2e-12
CR = 0.25e-12

STAND_INS = """
.subckt pair_input_{kit} GA GB DA DB S B
Ga DA S GA S {gm}
Gb DB S GB S {gm}
Ia DA S {half}
Ib DB S {half}
.ends

.subckt cap_integrator_{kit} CSP_TOP CSP_BOT CIP_TOP CIP_BOT CIN_TOP CIN_BOT CSN_TOP CSN_BOT B SUB
Csp CSP_TOP CSP_BOT {cs}
Cip CIP_TOP CIP_BOT {ci}
Cin CIN_TOP CIN_BOT {ci}
Csn CSN_TOP CSN_BOT {cs}
.ends

.subckt cap_cmfb_{kit} CCP_TOP CCP_BOT CRP_TOP CRP_BOT CRN_TOP CRN_BOT CCN_TOP CCN_BOT B SUB
Ccp CCP_TOP CCP_BOT {cc}
Crp CRP_TOP CRP_BOT {cr}
Crn CRN_TOP CRN_BOT {cr}
Ccn CCN_TOP CCN_BOT {cc}
.ends

.subckt {cascode} d g s b {parameters}
m{cascode} d g s b cascode_stand_in W=6u L=1u
.ends
.model cascode_stand_in nmos level=1 vto=0.6 kp=1m
"""

CASCODES = {"sky130": ("sky130_fd_pr__nfet_01v8", "W=1 L=1"), "sg13g2": ("sg13_lv_nmos", "w=1u l=1u ng=1")}


def stand_in_deck(kit, maxstep=None):
    deck = render_settle_check(get_kit(kit))
    cascode, parameters = CASCODES[kit]
    if kit == "sg13g2":
        # the PSP device is an OSDI instance; the stand-in is a plain MOSFET
        deck = deck.replace("@n.xcasp.nsg13_lv_nmos[vdss]", "@m.xcasp.msg13_lv_nmos[vdsat]")
        deck = deck.replace("@n.xcasp.nsg13_lv_nmos", "@m.xcasp.msg13_lv_nmos")
    if maxstep:
        deck = deck.replace("tran 10p ", f"tran {maxstep} ").replace(" 0 10p\n", f" 0 {maxstep}\n")
    stand_ins = STAND_INS.format(kit=kit, gm=GM, half=SETTLE_CHECK[kit]["itail"] / 2, cs=CS, ci=CI, cc=CC, cr=CR,
                                 cascode=cascode, parameters=parameters)
    header = "\n.param vdd=1.8\n"
    title, rest = deck.split("\n", 1)
    return title + header + rest.replace(".end\n", stand_ins + ".end\n")


def run_deck(deck, folder):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice: not found on PATH")
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "bench.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    return figures(result.stdout, FIGURES, where="stand-in bench")


def single_pole(step):
    """Settling time (ns) of the stand-in integrator and its output increment.

    Half circuit: Cs from the driven plate to the summing node x, Ci from x to the output, and
    2 LOAD_DIFF_F + Cc + Cr from the output to ground. The plate moves by step / 2 against the
    output. At the switching instant the capacitors alone share the charge, then the error decays
    with tau = (C_load + Cs Ci / (Cs + Ci)) / (beta gm), beta = Ci / (Cs + Ci).
    """
    load = 2 * LOAD_DIFF_F + CC + CR
    beta = CI / (CS + CI)
    tau = (load + CS * CI / (CS + CI)) / (beta * GM)
    plate = -step / 2
    x = CS * plate / (CS + CI * load / (CI + load))
    jump = x * CI / (CI + load)
    final = -CS / CI * plate
    error = 2 * (final - jump)  # differential
    return tau * math.log(error / (ACCURACY * step)) * 1e9, 2 * final


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_stand_in_settles_as_a_single_pole(kit, tmp_path):
    measured = run_deck(stand_in_deck(kit), tmp_path)
    time_ns, increment = single_pole(STEP_V[kit])
    assert measured["t_rise_ns"] == pytest.approx(time_ns, rel=0.01)
    assert measured["t_fall_ns"] == pytest.approx(time_ns, rel=0.01)
    assert measured["step_rise_v"] == pytest.approx(increment, rel=1e-3)
    assert measured["step_fall_v"] == pytest.approx(-increment, rel=1e-3)


def test_band_is_resolved_by_the_time_step(tmp_path):
    (tmp_path / "full").mkdir()
    (tmp_path / "half").mkdir()
    full = run_deck(stand_in_deck("sky130"), tmp_path / "full")
    half = run_deck(stand_in_deck("sky130", maxstep="5p"), tmp_path / "half")
    assert half["t_rise_ns"] == pytest.approx(full["t_rise_ns"], abs=0.02)
    assert half["t_fall_ns"] == pytest.approx(full["t_fall_ns"], abs=0.02)


def test_rendered_decks_are_committed():
    for kit in ("sky130", "sg13g2"):
        committed = (ROOT / "benches" / kit / "settle_check.sp").read_text()
        assert committed == render_settle_check(get_kit(kit))


# MEASURED FIGURES
# settle_sky130 holds the run logs of the sky130 bench at tt and ss_hot.
SKY130 = get_kit("sky130")


def copy_runs(tmp_path):
    runs = tmp_path / "runs"
    shutil.copytree(CASES / "settle_sky130", runs)
    return runs


def edit_log(runs, corner, old, new):
    path = run_log(runs, corner)
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def test_measure_reads_both_corners():
    measured = measure(SKY130, CASES / "settle_sky130")
    assert list(measured) == ["tt", "ss_hot"]
    assert measured["tt"]["rise_s"] == pytest.approx(38.585e-9)
    assert measured["ss_hot"]["fall_s"] == pytest.approx(43.345e-9)
    assert measured["ss_hot"]["step_fall_v"] == pytest.approx(-0.341813)


def test_garbled_figure_fails():
    with pytest.raises(SizingError, match=r"ss_hot/run.log: t_fall_ns = '43.3.45' is not a number"):
        measure(SKY130, CASES / "settle_garbled")


def test_missing_log_fails(tmp_path):
    runs = copy_runs(tmp_path)
    run_log(runs, "ss_hot").unlink()
    with pytest.raises(SizingError, match="ss_hot/run.log: no such file"):
        measure(SKY130, runs)


def test_repeated_figure_fails(tmp_path):
    runs = copy_runs(tmp_path)
    edit_log(runs, "tt", "t_rise_ns = 38.585\n", "t_rise_ns = 38.585\nt_rise_ns = 30\n")
    with pytest.raises(SizingError, match="t_rise_ns printed 2 times"):
        measure(SKY130, runs)


def test_missing_figure_fails(tmp_path):
    runs = copy_runs(tmp_path)
    edit_log(runs, "tt", "step_rise_v = 0.341725\n", "")
    with pytest.raises(SizingError, match="step_rise_v printed 0 times"):
        measure(SKY130, runs)


def test_step_of_the_wrong_sign_fails(tmp_path):
    runs = copy_runs(tmp_path)
    edit_log(runs, "ss_hot", "step_fall_v = -0.341813", "step_fall_v = 0.341813")
    with pytest.raises(SizingError, match="step_fall_v = 0.341813 V; -0.342 V within 5%"):
        measure(SKY130, runs)


def test_another_kits_runs_fail():
    with pytest.raises(SizingError, match="step_rise_v = 0.341725 V; \\+0.204 V"):
        measure(get_kit("sg13g2"), CASES / "settle_sky130")


def test_settling_late_in_the_window_fails(tmp_path):
    runs = copy_runs(tmp_path)
    edit_log(runs, "tt", "t_fall_ns = 38.585", "t_fall_ns = 100.5")
    with pytest.raises(SizingError, match="t_fall_ns = 100.5 ns"):
        measure(SKY130, runs)


# COMPARISON
MEASURED_S = {"tt": 38.585e-9, "ss_hot": 43.345e-9}


def predictor(disagreements):
    return lambda corner: MEASURED_S[corner] * (1 + disagreements[corner])


@pytest.mark.parametrize("disagreements, worst", [({"tt": 0.03, "ss_hot": -0.04}, "ss_hot"),
                                                  ({"tt": -0.04, "ss_hot": 0.03}, "tt")])
def test_compare_picks_the_larger_disagreement(disagreements, worst):
    result = compare(SKY130, CASES / "settle_sky130", predictor(disagreements))
    assert result["worst_corner"] == worst
    assert result["largest"] == pytest.approx(0.04)
    for corner, row in result["corners"].items():
        assert row["measured_s"] == pytest.approx(MEASURED_S[corner])
        assert row["disagreement"] == pytest.approx(disagreements[corner])
    assert within(result["largest"])


def test_compare_takes_the_later_direction(tmp_path):
    runs = copy_runs(tmp_path)
    edit_log(runs, "tt", "t_fall_ns = 38.585", "t_fall_ns = 39.5")
    row = compare(SKY130, runs, predictor({"tt": 0, "ss_hot": 0}))["corners"]["tt"]
    assert row["measured_s"] == pytest.approx(39.5e-9)
    assert row["disagreement"] == pytest.approx(38.585 / 39.5 - 1)


def test_just_past_the_bound_fails():
    result = compare(SKY130, CASES / "settle_sky130", predictor({"tt": 0.0501, "ss_hot": 0.01}))
    assert not within(result["largest"])
    assert within(0.0499) and not within(-0.0501) and within(-BOUND)


@pytest.mark.parametrize("predicted", [0.0, -1e-9, math.nan, math.inf, "40n", True])
def test_bad_prediction_fails(predicted):
    with pytest.raises(SizingError, match="predicted settling time"):
        compare(SKY130, CASES / "settle_sky130", lambda corner: predicted)
