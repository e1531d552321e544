import io
import json
import math
import os
from pathlib import Path

import pytest

from cases import wide_cases
from satin_loom.build import build
from satin_loom.cells import PAIRS
from satin_loom.checks import wide_space
from satin_loom.checks.gds import CheckError
from satin_loom.kits import Kit, get_kit
from satin_loom.kits.sg13g2 import WIDE_LINES
from satin_loom.primitives.abba_pair import generate


def checked(*paths, kit="sg13g2"):
    out = io.StringIO()
    status = wide_space.run(kit, [str(path) for path in paths], out=out)
    return status, out.getvalue()


def misses(path, name):
    return wide_space.check_file(path, "sg13g2").misses.get(name, [])


# SPACE BESIDE A WIDE LINE, M2.e: 0.24 um beside a line wider than 0.39 um over more than 1 um

@pytest.mark.parametrize("vertical", [False, True])
def test_wide_lines_at_the_rule_pass(vertical, tmp_path):
    path = wide_cases.stacked(tmp_path / "lines.gds", [0.72, 0.72], [0.24], 3.0, vertical=vertical)
    status, text = checked(path)
    assert status == 0, text
    assert text.startswith("wide  stacked  PASS  M1.e, M1.f, M2.e, M2.f")


@pytest.mark.parametrize("vertical", [False, True])
def test_wide_lines_one_grid_step_closer_fail(vertical, tmp_path):
    path = wide_cases.stacked(tmp_path / "lines.gds", [0.72, 0.72], [0.235], 3.0, vertical=vertical)
    status, text = checked(path)
    assert status == 1
    assert "FAIL  M2.e 1 under 0.24 um beside a line wider than 0.39 um over more than 1 um, least 0.235 um" in text
    place = misses(path, "M2.e")[0]
    assert place[1:] == pytest.approx((0.8375, 1.5) if vertical else (1.5, 0.8375), rel=1e-9)


def test_line_of_exactly_the_width_is_not_wide(tmp_path):
    path = wide_cases.stacked(tmp_path / "lines.gds", [0.39, 0.39], [0.21], 3.0)
    assert checked(path)[0] == 0


@pytest.mark.parametrize("widths", [[0.395, 0.2], [0.2, 0.395]])
def test_one_wide_line_is_enough_in_either_place(widths, tmp_path):
    path = wide_cases.stacked(tmp_path / "lines.gds", widths, [0.21], 3.0)
    status, text = checked(path)
    assert status == 1, text
    assert [round(place[0], 3) for place in misses(path, "M2.e")] == [0.21]


def test_run_of_exactly_the_rule_passes(tmp_path):
    path = wide_cases.stacked(tmp_path / "lines.gds", [0.72, 0.72], [0.21], 1.0)
    assert checked(path)[0] == 0


def test_run_one_grid_step_longer_fails(tmp_path):
    path = wide_cases.stacked(tmp_path / "lines.gds", [0.72, 0.72], [0.21], 1.005)
    assert checked(path)[0] == 1


@pytest.mark.parametrize("spaces", [[0.22, 0.23], [0.23, 0.22]])
def test_least_space_is_read_in_either_order(spaces, tmp_path):
    path = wide_cases.stacked(tmp_path / "lines.gds", [0.72, 0.72, 0.72], spaces, 3.0)
    status, text = checked(path)
    assert status == 1
    assert "M2.e 2 under 0.24 um" in text
    assert "least 0.220 um" in text
    assert sorted(round(place[0], 3) for place in misses(path, "M2.e")) == [0.22, 0.23]


def test_short_wide_part_beside_a_long_line_passes(tmp_path):
    assert checked(wide_cases.bump_beside_line(tmp_path / "bump.gds", 0.8))[0] == 0


def test_wide_part_over_more_than_the_run_fails(tmp_path):
    path = wide_cases.bump_beside_line(tmp_path / "bump.gds", 1.2)
    assert [round(place[0], 3) for place in misses(path, "M2.e")] == [0.22]


def test_notch_between_wide_arms_fails(tmp_path):
    path = wide_cases.notch(tmp_path / "notch.gds")
    assert [round(place[0], 3) for place in misses(path, "M2.e")] == [0.22]


def test_notch_at_the_rule_passes(tmp_path):
    assert checked(wide_cases.notch(tmp_path / "notch.gds", gap=0.24))[0] == 0


# OTHER METALS

def test_metal1_takes_its_own_rule(tmp_path):
    wide = wide_cases.stacked(tmp_path / "wide.gds", [0.305, 0.305], [0.215], 3.0, metal="met1")
    status, text = checked(wide)
    assert status == 1
    assert "M1.e 1 under 0.22 um beside a line wider than 0.3 um" in text
    narrow = wide_cases.stacked(tmp_path / "narrow.gds", [0.3, 0.3], [0.18], 3.0, metal="met1")
    assert checked(narrow)[0] == 0


@pytest.mark.parametrize("metal, name", [("met3", "M3.e"), ("met4", "M4.e"), ("met5", "M5.e")])
def test_upper_metals_take_the_metal_rule(metal, name, tmp_path):
    path = wide_cases.stacked(tmp_path / "lines.gds", [0.72, 0.72], [0.235], 3.0, metal=metal)
    assert list(wide_space.check_file(path, "sg13g2").misses) == [name]


def test_plates_take_the_plate_rule(tmp_path):
    path = wide_cases.stacked(tmp_path / "plates.gds", [10.005, 10.005], [0.595], 10.005, metal="met5")
    assert list(wide_space.check_file(path, "sg13g2").misses) == ["M5.f"]
    path = wide_cases.stacked(tmp_path / "plates.gds", [10.005, 10.005], [0.6], 10.005, metal="met5")
    assert checked(path)[0] == 0


# INPUTS THAT CANNOT BE CHECKED

def test_missing_file_cannot_be_checked(tmp_path):
    status, text = checked(tmp_path / "absent.gds")
    assert status == 2
    assert "ERROR" in text and "no such file" in text


def test_garbled_file_cannot_be_checked(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_text("not a layout\n")
    status, text = checked(path)
    assert status == 2
    assert "not a readable GDS" in text


def test_cell_without_metal_cannot_be_checked(tmp_path):
    status, text = checked(wide_cases.poly_only(tmp_path / "poly.gds"))
    assert status == 2
    assert "nothing to check" in text


def test_slanted_edge_cannot_be_checked(tmp_path):
    status, text = checked(wide_cases.slanted(tmp_path / "slanted.gds"))
    assert status == 2
    assert "off the axes" in text


def test_unknown_kit_cannot_be_checked(tmp_path):
    path = wide_cases.stacked(tmp_path / "lines.gds", [0.72, 0.72], [0.24], 3.0)
    status, text = checked(path, kit="nokit")
    assert status == 2
    assert "unknown kit 'nokit'" in text


def test_kit_without_read_rules_cannot_be_checked(tmp_path):
    path = wide_cases.stacked(tmp_path / "lines.gds", [3.5, 3.5], [0.3], 5.0, kit="sky130")
    status, text = checked(path, kit="sky130")
    assert status == 2
    assert "no wide-line rules are read for sky130" in text


def test_no_file_given_is_not_a_pass():
    assert checked()[0] == 2


def test_unset_pdk_root_cannot_be_checked(monkeypatch, tmp_path):
    path = wide_cases.stacked(tmp_path / "lines.gds", [0.72, 0.72], [0.24], 3.0)
    monkeypatch.delenv("PDK_ROOT")
    status, text = checked(path)
    assert status == 2
    assert "PDK_ROOT is not set" in text


@pytest.mark.parametrize("damage", ["missing", "garbled", "no table"])
def test_damaged_rule_file_cannot_be_read(damage, monkeypatch, tmp_path):
    deck = wide_space.DECKS["sg13g2"]
    values = json.loads(Path(os.environ["PDK_ROOT"], deck["file"]).read_text())
    copy = tmp_path / deck["file"]
    copy.parent.mkdir(parents=True)
    if damage == "missing":
        del values["drc_rules"]["Mn_e_cr"]
        copy.write_text(json.dumps(values))
    elif damage == "garbled":
        copy.write_text("{ drc_rules")
    else:
        copy.write_text(json.dumps({"rules": values["drc_rules"]}))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(CheckError):
        wide_space.kit_rules("sg13g2")


# THE KIT'S RULE TABLE

def test_rule_table_holds_the_kit_deck_values():
    kit = get_kit("sg13g2")
    read = {rule.name: rule for rule in wide_space.kit_rules("sg13g2")}
    assert len(read) == 10
    for key, (metal, wider, longer) in WIDE_LINES.items():
        rule = read[kit.rules[key].name]
        assert (metal, wider, longer) == (rule.metal, rule.width, rule.run)
        assert kit.rule(key) == rule.space
    assert {kit.rules[key].name for key in WIDE_LINES} == set(read)


@pytest.mark.parametrize("kit_name, metal, width, run, space", [
    ("sg13g2", "met2", 0.39, math.inf, 0.21),
    ("sg13g2", "met2", 0.395, math.inf, 0.24),
    ("sg13g2", "met2", 0.72, 1.0, 0.21),
    ("sg13g2", "met2", 0.72, 1.005, 0.24),
    ("sg13g2", "met1", 0.305, math.inf, 0.22),
    ("sg13g2", "met5", 10.005, 10.005, 0.6),
    ("sg13g2", "met5", 10.005, 10.0, 0.24),
    ("sky130", "met2", 3.0, math.inf, 0.14),
    ("sky130", "met2", 3.005, math.inf, 0.28),
    ("sky130", "met3", 3.005, 0.1, 0.4),
])
def test_space_beside_a_line(kit_name, metal, width, run, space):
    assert get_kit(kit_name).space(metal, width, run) == pytest.approx(space, rel=1e-9)


# GENERATED CELLS

def test_every_built_cell_passes(tmp_path):
    build("sg13g2", tmp_path)
    paths = sorted((tmp_path / "sg13g2" / "gds").glob("*.gds"))
    assert len(paths) == 22
    status, text = checked(*paths)
    assert status == 0, text
    assert text.count("  PASS  ") == 22


def test_buses_at_the_plain_space_fail(monkeypatch, tmp_path):
    monkeypatch.setattr(Kit, "space", lambda kit, metal, width, run=math.inf: kit.rule(f"{metal}_space"))
    params = PAIRS["sg13g2"][0]
    path = tmp_path / f"{params.cell_name()}.gds"
    generate(params).write(path)
    places = misses(path, "M2.e")
    assert len(places) == 4
    assert {round(place[0], 3) for place in places} == {0.21}
