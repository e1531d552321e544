import io
import math

import pytest

from cases import centroid_cases as cases
from satin_loom.cells import PAIRS
from satin_loom.checks import centroid
from satin_loom.kits import KitError, get_kit
from satin_loom.layout.templates import mos_geometry
from satin_loom.primitives.abba_pair import PairParams

KITS = ["sky130", "sg13g2"]
PAIR_CASES = [params for kit in PAIRS for params in PAIRS[kit]]


def checked(kit, *paths, array=False):
    out = io.StringIO()
    status = centroid.run(kit, [str(path) for path in paths], out=out, array=array)
    return status, out.getvalue()


def small_pair(kit, order, tmp_path, name="pattern"):
    """A one- or two-row nmos pair drawn by the generator with its unit order replaced."""
    params = PairParams(kit, "nmos", 1.0, 0.25, 4 * len(order), rows=len(order), name=name)
    return cases.pair(params, tmp_path / f"{name}.gds", order)


def unit_pitch(kit):
    return 2 * mos_geometry(get_kit(kit), 1.0, 0.25).pitch


def letters_apart(order):
    """Distance of the A and B centroids along one row, in units."""
    a = [index for index, letter in enumerate(order) if letter == "A"]
    b = [index for index, letter in enumerate(order) if letter == "B"]
    return abs(sum(a) / len(a) - sum(b) / len(b))


# GENERATED PAIRS

@pytest.mark.parametrize("params", PAIR_CASES, ids=lambda params: params.cell_name())
def test_every_pair_passes(params, tmp_path):
    path = cases.pair(params, tmp_path / f"{params.cell_name()}.gds")
    status, text = checked(params.kit, path)
    assert status == 0, text
    assert text.startswith(f"centroid  {params.cell_name()}  0.000 um  (step ")
    assert text.rstrip().endswith("PASS")
    result = centroid.check_file(path, params.kit)
    pitch = mos_geometry(get_kit(params.kit), params.width, params.length).pitch
    assert result.step == pytest.approx(2 * pitch, abs=1e-6)


# PATTERNS AGAINST THE FINGER PITCH
# A unit is two finger pitches wide; ABAB with n units a side misses by exactly one unit.

@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("order, passed", [
    (["DABBAABBAD"], True),
    (["DABBAD", "DABBAD"], True),
    (["DABABABABD"], False),
    (["DABABD", "DABABD"], False),
])
def test_distance_and_step_from_finger_pitch(kit, order, passed, tmp_path):
    result = centroid.check_file(small_pair(kit, order, tmp_path), kit)
    step = unit_pitch(kit)
    assert result.step == pytest.approx(step, abs=1e-6)
    assert result.distance == pytest.approx(letters_apart(order[0]) * step, abs=1e-6)
    assert result.distance == pytest.approx(0.0 if passed else step, abs=1e-6)
    assert result.passed == passed


# One extra unit at one end moves its group's centroid only 5/6 of a step, under the bound,
# so the check passes it. It stays here as a listed miss; the unit counts themselves are
# held to the schematic by LVS.
ONE_EXTRA = pytest.mark.xfail(strict=True, reason="listed miss: one extra unit is 5/6 of a step off")


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("order", [
    pytest.param("DABBAAD", marks=ONE_EXTRA),
    pytest.param("DBABBAD", marks=ONE_EXTRA),
    "DABBAAAD",  # two extra units are 1.5 steps off
    "DBBABBAD",
])
def test_heavier_group_at_either_end_fails(kit, order, tmp_path):
    path = small_pair(kit, [order], tmp_path)
    result = centroid.check_file(path, kit)
    assert result.distance == pytest.approx(letters_apart(order) * unit_pitch(kit), abs=1e-6)
    status, text = checked(kit, path)
    assert status == 1, text
    assert "FAIL" in text


@pytest.mark.parametrize("kit", KITS)
def test_one_unit_a_row_has_no_step(kit, tmp_path):
    status, text = checked(kit, small_pair(kit, ["A", "B"], tmp_path))
    assert status == 2
    assert "no row holds two units" in text


# CASCODE MIRRORS
# Units drawn three finger pitches apart, so one step is three pitches.

@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("mirror, cascode, failing", [
    ("ABBA", "ABBA", None),
    ("BABBAB", "BABBAB", None),  # 1:2
    ("ABBA", "ABAB", "gate net C"),
    ("ABAB", "ABBA", "gate net G"),
])
def test_mirror_rows_each_gate_net(kit, mirror, cascode, failing, tmp_path):
    path = cases.draw_rows(kit, cases.mirror_units(mirror, cascode), tmp_path / "mirror.gds")
    result = centroid.check_file(path, kit)
    step = 3 * mos_geometry(get_kit(kit), cases.UNIT_WIDTH, cases.UNIT_LENGTH).pitch
    assert result.step == pytest.approx(step, abs=1e-6)
    assert result.passed == (failing is None)
    if failing:
        assert result.distance == pytest.approx(step, abs=1e-6)
        assert result.reason.startswith(f"{failing}: A and B centroids")
    else:
        assert result.distance == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("units, message", [
    ([("GA", "S", "DB"), ("GB", "S", "DB")], "touches both A and B nets (DB, GA, S)"),
    ([("GA", "S", "DA"), (None, None, None), ("GB", "S", "DB")], "touches no labelled net"),
])
def test_undecided_device_is_reported(kit, units, message, tmp_path):
    status, text = checked(kit, cases.draw_rows(kit, [units], tmp_path / "rows.gds"))
    assert status == 2
    assert message in text
    assert "PASS" not in text


# CAPACITOR ARRAYS

@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("pattern", [cases.TWO_GROUPS, cases.FOUR_GROUPS], ids=["two", "four"])
def test_common_centroid_array_passes(kit, pattern, tmp_path):
    status, text = checked(kit, cases.draw_array(kit, pattern, tmp_path / "array.gds"))
    assert status == 0, text
    assert text == f"centroid  array_case  0.000 um  (step {cases.SITE_PITCH:.3f} um)  PASS\n"


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("pattern, site", [
    (cases.CORNER_DROPPED, (-2.5, 2.5)),
    (cases.EDGE_DROPPED, (-2.5, 0.5)),
], ids=["corner", "edge"])
def test_dropped_dummy_fails(kit, pattern, site, tmp_path):
    result = centroid.check_file(cases.draw_array(kit, pattern, tmp_path / "array.gds"), kit)
    assert not result.passed
    assert result.reason.startswith("1 empty site(s)")
    # Only the centroid of all units moves, by the missing site's offset over the 35 left.
    assert result.distance == pytest.approx(math.hypot(*site) / 35 * cases.SITE_PITCH, abs=1e-6)


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("pattern, distance, pair", [
    (cases.LEFT_HEAVY, 2, "CIP and CSP"),
    (cases.RIGHT_HEAVY, 2, "CIP and CSP"),
    (cases.FIRST_PAIRS_APART, 1, "CIP and CSP"),
    (cases.LAST_PAIRS_APART, 1, "CIN and CSN"),
], ids=["left", "right", "first_pair", "last_pair"])
def test_groups_off_centre_fail(kit, pattern, distance, pair, tmp_path):
    result = centroid.check_file(cases.draw_array(kit, pattern, tmp_path / "array.gds"), kit)
    assert not result.passed
    assert result.distance == pytest.approx(distance * cases.SITE_PITCH, abs=1e-6)
    assert result.reason.startswith(f"{pair} centroids {distance * cases.SITE_PITCH:.3f} um apart")


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("columns, passed", [(1, True), (2, False)])
def test_centroid_of_all_units(kit, columns, passed, tmp_path):
    pattern = cases.widened(cases.TWO_GROUPS, columns)
    result = centroid.check_file(cases.draw_array(kit, pattern, tmp_path / "array.gds"), kit)
    assert result.distance == pytest.approx(columns / 2 * cases.SITE_PITCH, abs=1e-6)
    assert result.passed == passed
    assert passed or result.reason.startswith("all units and CIP centroids")


# INPUT THAT CANNOT BE CHECKED

@pytest.mark.parametrize("kit", KITS)
def test_bad_input_never_passes(kit, tmp_path):
    params = PairParams(kit, "nmos", 1.0, 0.25, 4, name="plain")
    pair = cases.pair(params, tmp_path / "pair.gds")
    array = cases.draw_array(kit, cases.TWO_GROUPS, tmp_path / "array.gds")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a stream file")
    poly = get_kit(kit).layers["poly"]
    mim = get_kit(kit).layers["mim"]
    inputs = [
        (tmp_path / "absent.gds", False, "no such file"),
        (garbled, False, "not a readable GDS"),
        (cases.rewritten(kit, pair, tmp_path / "bare_pair.gds", drop_labels=True), False, "plain: no net labels"),
        (cases.rewritten(kit, array, tmp_path / "bare_array.gds", drop_labels=True), False, "no net labels"),
        (cases.rewritten(kit, pair, tmp_path / "no_poly.gds", drop_layer="poly"), False,
         f"plain: layer poly ({poly[0]}/{poly[1]}) is absent"),
        (cases.rewritten(kit, array, tmp_path / "no_mim.gds", drop_layer="mim"), True,
         f"array_case: layer mim ({mim[0]}/{mim[1]}) is absent"),
    ]
    for path, array_flag, message in inputs:
        status, text = checked(kit, path, array=array_flag)
        assert status == 2, text
        assert message in text
        assert "PASS" not in text and "FAIL" not in text


def test_status_of_a_mixed_run(tmp_path):
    good = cases.draw_array("sky130", cases.TWO_GROUPS, tmp_path / "good.gds")
    bad = cases.draw_array("sky130", cases.LEFT_HEAVY, tmp_path / "bad.gds")
    assert checked("sky130", good, bad)[0] == 1
    status, text = checked("sky130", good, tmp_path / "absent.gds", bad)
    assert status == 2
    assert len(text.splitlines()) == 3


def test_no_paths_fails():
    status, text = checked("sky130")
    assert status == 2
    assert "nothing was checked" in text


def test_unknown_kit_fails(tmp_path):
    status, text = checked("nokit", tmp_path / "any.gds")
    assert status == 2
    assert "unknown kit 'nokit'" in text
    with pytest.raises(KitError, match="nokit"):
        centroid.check_file(tmp_path / "any.gds", "nokit")
