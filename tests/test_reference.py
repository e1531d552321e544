import json
import math

import pytest

from satin_loom.kits import get_kit
from satin_loom.sizing import SizingError, reference, spec
from tests.cases import reference_cases as cases
from tests.cases.switch_cases import model_header

KITS = ["sky130", "sg13g2"]
STORED = sorted(reference.NOMINAL_OHM)  # (kit, ratio) pairs with element constants

# Known miss: on IHP at K = 2 the hand law reads 11 % under the deck's core current at tt (the
# drain term is a quarter of V_R there), past the 10 % the test allows.
LOOP_LAW = [pytest.param(*pair, marks=pytest.mark.xfail(strict=True, reason="hand law 11 % low on IHP at K = 2"))
            if pair == ("sg13g2", 2) else pair for pair in STORED]


def budget(tmp_path, values, predict, disagreement=0.0, kit="sky130"):
    cases.write_runs(tmp_path, kit, values)
    return reference.budget(kit, tmp_path, predict, disagreement)


def only(result, candidate):
    return next(entry for entry in result["candidates"] if entry["candidate"] == candidate)


# LIMITS

@pytest.mark.parametrize("late, closes", [(40.1e-9, False), (39.9e-9, True)])
def test_settling_just_past_the_limit(tmp_path, late, closes):
    values = cases.uniform("sky130", tail=100e-6, gm=2e-3, scaled=False)
    result = budget(tmp_path, values, cases.fixed_predict({"ss_cold": late}))
    for entry in result["candidates"]:
        assert entry["worst_settling"] == {"corner": "ss_cold", "settling_s": late}
        assert entry["margins"]["settling"] == pytest.approx(1 - late / 40e-9)
        assert entry["margins"]["supply"] > 0.4
        assert entry["closes"] is closes
    assert result["chosen"] == ("poly" if closes else None)


@pytest.mark.parametrize("supply, closes", [(300.1e-6, False), (299.9e-6, True)])
def test_supply_just_past_the_limit(tmp_path, supply, closes):
    values = cases.uniform("sky130", tail=cases.tail_for_supply(supply), gm=2e-3, scaled=False)
    result = budget(tmp_path, values, cases.fixed_predict({}))
    for entry in result["candidates"]:
        assert entry["highest_supply"]["supply_a"] == pytest.approx(supply, rel=1e-9)
        assert entry["margins"]["supply"] == pytest.approx(1 - supply / 300e-6, rel=1e-6)
        assert entry["closes"] is closes


def test_margins_must_exceed_the_disagreement(tmp_path):
    values = cases.uniform("sky130", tail=100e-6, gm=2e-3, scaled=False)
    predict = cases.fixed_predict({"tt": 38e-9})  # settling margin 5 %
    assert budget(tmp_path, values, predict, disagreement=0.049)["chosen"] == "poly"
    assert budget(tmp_path, values, predict, disagreement=0.051)["chosen"] is None


# WORST CORNERS, BOTH ORDERS

@pytest.mark.parametrize("slow, fast", [("ss_cold", "ss_hot"), ("ss_hot", "ss_cold")])
def test_worst_settling_corner(tmp_path, slow, fast):
    predict = cases.fixed_predict({slow: 39e-9, fast: 38e-9})
    entry = only(budget(tmp_path, cases.uniform("sky130", 100e-6, 2e-3, scaled=False), predict), "sc")
    assert entry["worst_settling"] == {"corner": slow, "settling_s": 39e-9}


@pytest.mark.parametrize("low, other", [("ss_hot", "ff_cold"), ("ff_cold", "ss_hot")])
def test_lowest_gm_corner_and_the_gm_it_needs(tmp_path, low, other):
    values = cases.uniform("sky130", 200e-6, 2.2e-3)
    for candidate in reference.CANDIDATES:
        values[candidate][low] = cases.entry(200e-6, 1.8e-3)
        values[candidate][other] = cases.entry(200e-6, 1.9e-3)
    entry = only(budget(tmp_path, values, cases.gm_predict), "poly")
    share = entry["n"] / cases.SCALE_AT
    assert entry["lowest_gm"]["corner"] == low
    assert entry["lowest_gm"]["gm_s"] == pytest.approx(1.8e-3 * share)
    assert entry["worst_settling"]["corner"] == low
    # 40 ns at 2 mS by construction
    assert entry["lowest_gm"]["needed_s"] == pytest.approx(2e-3, rel=1e-5)


@pytest.mark.parametrize("high, other", [("ff_hot", "ss_hot"), ("ss_hot", "ff_hot")])
def test_highest_supply_corner_and_its_terms(tmp_path, high, other):
    values = cases.uniform("sky130", 200e-6, 2e-3, scaled=False)
    for candidate in reference.CANDIDATES:
        values[candidate][high] = cases.entry(240e-6, 2e-3, scaled=False)
        values[candidate][other] = cases.entry(230e-6, 2e-3, scaled=False)
    entry = only(budget(tmp_path, values, cases.fixed_predict({})), "rbias")
    highest = entry["highest_supply"]
    assert highest["corner"] == high
    terms = {term["name"]: term["current_a"] for term in highest["terms"]}
    assert terms["tail"] == pytest.approx(240e-6)
    assert terms["VCMI replica and buffer"] == pytest.approx(240e-6 / 32 + 10e-6)
    assert terms["VCMFB_REF load replica"] == pytest.approx(240e-6 / 64)
    assert "cascode boosters and their bias" not in terms
    assert all(term["source"] for term in highest["terms"])
    assert highest["supply_a"] == pytest.approx(240e-6 * cases.TAIL_SHARE + cases.SKY130_FIXED_A)


def test_ihp_counts_the_boosters(tmp_path):
    values = cases.uniform("sg13g2", 200e-6, 2e-3, scaled=False)
    entry = only(budget(tmp_path, values, cases.fixed_predict({}), kit="sg13g2"), "poly")
    terms = {term["name"]: term["current_a"] for term in entry["highest_supply"]["terms"]}
    assert terms["cascode boosters and their bias"] == pytest.approx(18.6e-6)
    assert terms["switch charge times fs"] == pytest.approx(15e-6)


# TAIL FACTOR

def test_tail_factor_brings_the_margins_closest(tmp_path):
    tail, gm = 220e-6, 2.0e-3  # at factor 44
    entry = only(budget(tmp_path, cases.uniform("sky130", tail, gm), cases.gm_predict), "sc")

    def gap(n):
        settling = 1 - cases.SETTLE_K / (gm * n / cases.SCALE_AT) / 40e-9
        supply = 1 - (tail * n / cases.SCALE_AT * cases.TAIL_SHARE + cases.SKY130_FIXED_A) / 300e-6
        return abs(settling - supply)

    assert entry["n"] == min(range(reference.GRID[0], reference.GRID[-1] + 1), key=gap)
    assert entry["n"] not in reference.GRID  # taken between grid points
    assert not entry["n_at_grid_edge"]
    assert entry["corners"]["tt"]["tail_a"] == pytest.approx(tail * entry["n"] / cases.SCALE_AT)


# CHOICE

def choose(tmp_path, settling_times, disagreement=0.0):
    """Candidates that differ only in their gm at tt, which gives each its settling time there."""
    values = cases.uniform("sky130", 100e-6, 3e-3, scaled=False)
    for candidate, time in settling_times.items():
        values[candidate]["tt"] = cases.entry(100e-6, cases.SETTLE_K / time, scaled=False)
    return budget(tmp_path, values, cases.gm_predict, disagreement)


def test_first_closing_candidate_in_order(tmp_path):
    result = choose(tmp_path, {"poly": 41e-9, "sc": 39e-9, "rbias": 35e-9})
    assert [entry["closes"] for entry in result["candidates"]] == [False, True, True]
    assert result["chosen"] == "sc"
    assert result["closest"] is None
    assert reference.report(result)[-1] == "sky130: chosen reference sc"


def test_none_closes_names_the_closest(tmp_path):
    result = choose(tmp_path, {"poly": 44e-9, "sc": 41e-9, "rbias": 42e-9})
    assert result["chosen"] is None
    assert result["closest"] == "sc"
    assert reference.report(result)[-1] == "sky130: no candidate closes; closest sc"
    result = choose(tmp_path, {"poly": 40.5e-9, "sc": 41e-9, "rbias": 42e-9})
    assert result["closest"] == "poly"


@pytest.mark.parametrize("sc_s, rbias_s, closest", [(41.0e-9, 40.8e-9, "sc"), (40.8e-9, 41.0e-9, "sc"),
                                                   (41.0e-9, 40.4e-9, "rbias"), (40.4e-9, 41.0e-9, "sc")])
def test_closest_within_the_disagreement_keeps_the_order(tmp_path, sc_s, rbias_s, closest):
    # settling margins of -2.5, -2.0 and -1.0 % against 40 ns; 0.5 % apart is within the 1 %
    # disagreement and 1.5 % is not
    result = choose(tmp_path, {"poly": 44e-9, "sc": sc_s, "rbias": rbias_s}, disagreement=0.01)
    assert result["chosen"] is None
    assert result["closest"] == closest


# RATIO AND CORE FIGURES

@pytest.mark.parametrize("low, high", [("ss_cold", "ff_hot"), ("ff_hot", "ss_cold")])
def test_budget_reports_the_ratio_and_the_core(tmp_path, low, high):
    values = cases.uniform("sky130", 200e-6, 2e-3, ohms=9e3)
    for candidate in reference.CANDIDATES:
        values[candidate][low] = cases.entry(200e-6, 2e-3, ohms=9e3, gm5_r=0.8)
        values[candidate][high] = cases.entry(200e-6, 2e-3, ohms=9e3, gm5_r=1.3)
    cases.write_runs(tmp_path, "sky130", values, ratios=dict.fromkeys(spec.corners("sky130"), 3))
    result = reference.budget("sky130", tmp_path, cases.gm_predict, 0.0)
    assert result["ratio"] == 3
    entry = only(result, "sc")
    assert entry["element_v_tt"] == pytest.approx(5e-6 * 9e3)
    assert entry["gm5_r"][low] == pytest.approx(0.8)
    assert entry["gm5_r"][high] == pytest.approx(1.3)
    assert entry["gm5_r"]["tt"] == pytest.approx(cases.GM5_R)
    assert "  K = 3: V_R 45.0 mV at tt, gm5 R 0.800 to 1.300 over the corners" in reference.report(result)


@pytest.mark.parametrize("ratios, odd, others", [({"ss_hot": 3}, 3, 4), ({"tt": 3}, 4, 3)])
def test_runs_at_mixed_ratios_fail(tmp_path, ratios, odd, others):
    cases.write_runs(tmp_path, "sky130", cases.uniform("sky130", 200e-6, 2e-3), ratios=ratios)
    with pytest.raises(SizingError, match=f"bench ratio {odd}; the other corners were run at {others}"):
        reference.budget("sky130", tmp_path, cases.gm_predict, 0.0)


@pytest.mark.parametrize("ratio", [1, 0, -2, 2.5, True, "1", "x", "2.0", None])
def test_bad_ratio_fails(ratio):
    with pytest.raises(SizingError, match="ratio: .*an integer of 2 or more"):
        reference.check_ratio(ratio)


def test_least_ratio_passes():
    assert reference.check_ratio(2) == 2
    assert reference.check_ratio("2") == 2


@pytest.mark.parametrize("ratio", ["1", "0"])
def test_bad_ratio_fails_on_the_command_line(ratio, capsys):
    assert reference.main(["op", "--kit", "sky130", "--ratio", ratio]) == 1
    assert f"ratio: {ratio!r}" in capsys.readouterr().err
    assert reference.main(["derive", "--kit", "sky130", "--ratio", ratio, "--out", "unused"]) == 1
    assert f"ratio: {ratio!r}" in capsys.readouterr().err


def test_bad_ratio_fails_before_any_deck(tmp_path):
    kit = get_kit("sky130")
    with pytest.raises(SizingError, match="ratio: 1"):
        reference.derive(kit, tmp_path / "header.spice", tmp_path / "derive", ratio=1)
    with pytest.raises(SizingError, match="ratio: 0"):
        reference.core_deck(kit, "header.spice", ["Rref r 0 10k"], kit.vdd, 0)
    assert not (tmp_path / "derive").exists()


def test_ratio_without_constants_fails(tmp_path):
    kit = get_kit("sky130")
    with pytest.raises(SizingError, match="NOMINAL_OHM: no entry for sky130 at ratio 5 .* --ratio 5"):
        reference.operating_points(kit, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path, "tt", 5)
    assert not list(tmp_path.iterdir())


# CLOSED-FORM CHECK

def test_closed_form_ratios(tmp_path):
    values = cases.uniform("sky130", 200e-6, 2e-3, ohms=10e3, scaled=False)
    for candidate in reference.CANDIDATES:
        values[candidate]["ff_hot"] = cases.entry(260e-6, 2e-3, ohms=8e3, scaled=False)
    entry = only(budget(tmp_path, values, cases.gm_predict), "poly")
    law = entry["closed_form"]
    temperature = (85 + 273.15) / (27 + 273.15)
    assert law["corner"] == "ff_hot"
    assert law["operating_point"] == pytest.approx(1.3)
    assert law["weak_inversion"] == pytest.approx(temperature * 1.25)
    assert law["square_law"] == pytest.approx(temperature ** 1.5 * 1.25 ** 2)


# BAD INPUT

def test_missing_corner_fails(tmp_path):
    cases.write_runs(tmp_path, "sky130", cases.uniform("sky130", 200e-6, 2e-3))
    path = reference.run_file(tmp_path, "ff_cold")
    path.unlink()
    with pytest.raises(SizingError, match=f"{path}: no such file"):
        reference.budget("sky130", tmp_path, cases.gm_predict, 0.0)


def test_garbled_json_fails(tmp_path):
    cases.write_runs(tmp_path, "sky130", cases.uniform("sky130", 200e-6, 2e-3))
    path = reference.run_file(tmp_path, "ss_hot")
    path.write_text(path.read_text()[:200])
    with pytest.raises(SizingError, match=f"{path}: line \\d+"):
        reference.budget("sky130", tmp_path, cases.gm_predict, 0.0)


@pytest.mark.parametrize("field", ["bias_a", "gm5_s", "element_v"])
def test_missing_field_fails(tmp_path, field):
    values = cases.uniform("sky130", 200e-6, 2e-3)
    del values["sc"]["tt"][field]
    with pytest.raises(SizingError, match=field):
        budget(tmp_path, values, cases.gm_predict)


def test_garbled_ratio_fails(tmp_path):
    cases.write_runs(tmp_path, "sky130", cases.uniform("sky130", 200e-6, 2e-3),
                     ratios=dict.fromkeys(spec.corners("sky130"), 1))
    path = reference.run_file(tmp_path, "tt")
    with pytest.raises(SizingError, match=f"{path}: bench ratio: 1; .* integer of 2 or more"):
        reference.budget("sky130", tmp_path, cases.gm_predict, 0.0)


def test_missing_ratio_fails(tmp_path):
    cases.write_runs(tmp_path, "sky130", cases.uniform("sky130", 200e-6, 2e-3))
    path = reference.run_file(tmp_path, "ff_hot")
    result = json.loads(path.read_text())
    del result["bench"]
    path.write_text(json.dumps(result))
    with pytest.raises(SizingError, match=f"{path}: missing or malformed entry 'bench'"):
        reference.budget("sky130", tmp_path, cases.gm_predict, 0.0)


def test_point_at_zero_current_fails(tmp_path):
    values = cases.uniform("sky130", 200e-6, 2e-3)
    values["rbias"]["ss_cold"]["points"][3]["tail_a"] = 0.0
    with pytest.raises(SizingError, match="rbias tail 36 carries 0 A, the zero state"):
        budget(tmp_path, values, cases.gm_predict)


def test_core_at_zero_current_fails(tmp_path):
    values = cases.uniform("sky130", 200e-6, 2e-3)
    values["poly"]["ff_hot"]["core_a"] = [3e-12, 3e-12]
    with pytest.raises(SizingError, match="core branch 1 carries 3e-12 A, the zero state"):
        budget(tmp_path, values, cases.gm_predict)


def test_nokit_fails(tmp_path):
    with pytest.raises(SizingError, match="unknown kit 'nokit'"):
        reference.budget("nokit", tmp_path, cases.gm_predict, 0.0)
    assert reference.main(["op", "--kit", "nokit"]) == 1


def test_op_outside_signoff_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert reference.main(["op", "--kit", "sky130"]) == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().err


def test_poly_shares_cancel_or_take_the_flatter_piece():
    def feasible(shares):
        return [1.0 for _ in shares]

    def too_short(shares):
        return [-1.0 if share < 0.1 else 1.0 for share in shares]

    assert reference.poly_shares([500e-6, -1500e-6], feasible) == pytest.approx([0.75, 0.25])
    assert reference.poly_shares([500e-6, 100e-6], feasible) == [0.0, 1.0]
    assert reference.poly_shares([100e-6, 500e-6], feasible) == [1.0, 0.0]
    assert reference.poly_shares([500e-6, -8e-6], too_short) == [0.0, 1.0]
    assert reference.poly_shares([-8e-6, 500e-6], too_short) == [1.0, 0.0]
    assert reference.poly_shares([170e-6], feasible) == [1.0]


def test_resistor_tolerance_follows_the_corner():
    for kit in KITS:
        factors = {name: reference.rbias_factor(get_kit(kit), corner) for name, corner in spec.corners(kit).items()}
        assert factors == {"tt": 1.0, "ss_hot": 1.01, "ss_cold": 1.01, "ff_hot": 0.99, "ff_cold": 0.99}


# KIT MODELS

@pytest.fixture
def header(tmp_path):
    def write(kit):
        path = tmp_path / f"header_{kit}.spice"
        path.write_text(model_header(kit))
        return path
    return write


@pytest.mark.parametrize("kit, ratio", LOOP_LAW)
def test_core_current_against_the_loop_law(kit, ratio, header, tmp_path):
    """Core at tt on the nominal resistor: 5 uA, and the loop law from its own gm agrees."""
    kit = get_kit(kit)
    ohms = reference.NOMINAL_OHM[(kit.name, ratio)]
    result = reference.core_point(kit, header(kit.name), tmp_path / "nominal", [f"Rref r 0 {ohms}"], ohms, kit.vdd,
                                  ratio)
    core = result["core_a"][0]
    assert core == pytest.approx(5e-6, rel=0.01)
    assert result["element_v"] / ohms == pytest.approx(result["core_a"][1], rel=1e-3)
    assert result["hand_core_a"] == pytest.approx(core, rel=0.1)
    # gm5 R near or above the square law's 2 (1 - 1/sqrt K), below the weak-inversion n ln K
    assert 0.9 * 2 * (1 - ratio ** -0.5) < result["gm5_s"] * ohms < 1.5 * math.log(ratio)

    # A deck whose resistor is twice the value the hand calculation is told reads 2x apart.
    doubled = reference.core_point(kit, header(kit.name), tmp_path / "doubled", [f"Rref r 0 {2 * ohms}"], ohms,
                                   kit.vdd, ratio)
    assert doubled["hand_core_a"] / doubled["core_a"][0] > 1.6


@pytest.mark.parametrize("kit, ratio", STORED)
def test_constants_match_the_tt_models(kit, ratio, header, tmp_path):
    kit = get_kit(kit)
    derived = reference.derive(kit, header(kit.name), tmp_path, ratio)
    assert derived["ratio"] == ratio
    reference.compare_constants(kit, derived)
    stale = {**derived, "nominal_ohm": derived["nominal_ohm"] * 1.01}
    with pytest.raises(SizingError, match=f"at ratio {ratio} .*: NOMINAL_OHM"):
        reference.compare_constants(kit, stale)


STAND_IN_PAIR = """.subckt pair_input_sky130 GA GB DA DB S B
Ga DA S GA S 1m
Gb DB S GB S 1m
.ends
"""


@pytest.mark.parametrize("ratio", [2, 4])
def test_operating_point_reads_a_known_pair(header, tmp_path, ratio):
    """Two ideal 1 mS transconductors in place of the extracted pair."""
    kit = get_kit("sky130")
    netlist = tmp_path / "pair.spice"
    netlist.write_text(STAND_IN_PAIR)
    corner = spec.corners(kit)["tt"]
    result = reference.operating_point(kit, "rbias", header("sky130"), netlist, tmp_path / "op", "tt", corner, ratio)
    assert result["core_a"][0] == pytest.approx(5e-6, rel=0.01)
    assert result["element_ohm"] == reference.NOMINAL_OHM[("sky130", ratio)]
    for point in result["points"]:
        assert point["gm_s"] == pytest.approx(1e-3, rel=1e-4)
        assert point["tail_vds_v"] == pytest.approx(0.25, abs=1e-3)
        # the servo puts each gate tail / (2 gm) above the source
        assert point["vcmi_v"] - 0.25 == pytest.approx(point["tail_a"] / 2e-3, rel=1e-3)
        assert point["tail_a"] == pytest.approx(point["n"] * 5e-6, rel=0.1)
