import math

import klayout.db as kdb
import pytest

from cases import ring_cases
from satin_loom import build
from satin_loom.cells import MIRRORS
from satin_loom.checks import centroid, gds, ring
from satin_loom.kits import KitError, get_kit
from satin_loom.layout.templates import mos_geometry
from satin_loom.netlist import render_mirror
from satin_loom.primitives import cascode_mirror
from satin_loom.primitives.abba_pair import least_width
from satin_loom.primitives.cascode_mirror import PORTS, MirrorParams, check, generate, unit_order
from satin_loom.primitives.params import ParameterError

CASES = [p for kit in MIRRORS for p in MIRRORS[kit]]


def mirror(**changes):
    values = dict(kit="sky130", polarity="pmos", width=1.0, length=0.5, fingers=4)
    values.update(changes)
    return MirrorParams(**values)


def written(params, tmp_path):
    path = tmp_path / f"{params.cell_name()}.gds"
    generate(params).write(path)
    layout = kdb.Layout()
    layout.read(str(path))
    return layout, layout.top_cell()


# UNIT ORDER

@pytest.mark.parametrize("units_a, units_b", [(2, 2), (6, 6), (8, 8), (1, 2), (2, 8), (3, 6), (4, 12), (2, 3), (5, 10)])
def test_rows_are_palindromes_with_the_right_counts(units_a, units_b):
    order = unit_order(units_a, units_b, dummies=1)
    assert order == order[::-1]
    assert (order.count("A"), order.count("B"), order.count("D")) == (units_a, units_b, 2)


def test_equal_counts_take_abba():
    assert unit_order(2, 2) == "ABBA"
    assert unit_order(6, 6) == "ABBAABBAABBA"


def test_unequal_counts_spread_a_over_each_half():
    assert unit_order(2, 8) == "BBABBBBABB"
    assert unit_order(1, 2) == "BAB"


@pytest.mark.parametrize("units_a, units_b", [(1, 3), (3, 3), (3, 9)])
def test_two_odd_counts_cannot_share_a_centroid(units_a, units_b):
    with pytest.raises(ParameterError, match=r"^rows: .* in each of 1 row\(s\) cannot share one centroid"):
        unit_order(units_a, units_b)


# REFUSALS

def test_unknown_kit_is_refused(tmp_path):
    with pytest.raises(KitError, match="nokit"):
        generate(mirror(kit="nokit"))


@pytest.mark.parametrize("ratio", [0, -1, 1.5, 2.0, True, "2"])
def test_ratio_must_be_a_positive_whole_number(ratio):
    with pytest.raises(ParameterError, match=r"^ratio: .* is not a positive whole number"):
        check(mirror(ratio=ratio))


def test_ratio_limits():
    check(mirror(ratio=16))
    with pytest.raises(ParameterError, match=r"^ratio: 17 is out of range"):
        check(mirror(ratio=17))


def test_rows_that_cannot_interdigitate_the_ratio():
    check(mirror(fingers=2, ratio=2))
    check(mirror(fingers=4, ratio=3))
    check(mirror(fingers=4, ratio=2, rows=2))
    with pytest.raises(ParameterError, match=r"^rows: 1 A and 3 B units in each of 1 row\(s\) cannot share"):
        check(mirror(fingers=2, ratio=3))
    with pytest.raises(ParameterError, match=r"^rows: 1 A and 3 B units in each of 2 row\(s\) cannot share"):
        check(mirror(fingers=4, ratio=3, rows=2))
    with pytest.raises(ParameterError, match=r"^rows: 1 A units cannot be shared equally by 2 rows"):
        check(mirror(fingers=2, rows=2))
    with pytest.raises(ParameterError, match=r"^rows: 3 is out of range; allowed: 1 to 2"):
        check(mirror(fingers=12, rows=3))


def test_second_tier_of_a_one_to_one_mirror_takes_the_other_letters():
    assert check(mirror(fingers=8, rows=2))[2] == ["DABBAD", "DBAABD"]
    assert check(mirror(fingers=4, ratio=2, rows=2))[2] == ["DBABD", "DBABD"]


@pytest.mark.parametrize("fingers", [0, 3, -2, 4.0])
def test_fingers_come_in_whole_units(fingers):
    with pytest.raises(ParameterError, match=r"^fingers: .* is not a positive even number"):
        check(mirror(fingers=fingers))


def test_units_at_the_row_limit():
    check(mirror(fingers=64, ratio=1))
    check(mirror(fingers=8, ratio=15))
    with pytest.raises(ParameterError, match=r"^fingers: 68 at ratio 1 make 68 units; allowed: up to 64"):
        check(mirror(fingers=68, ratio=1))
    with pytest.raises(ParameterError, match=r"^fingers: 10 at ratio 15 make 80 units"):
        check(mirror(fingers=10, ratio=15))


@pytest.mark.parametrize("kit, polarity", [("sky130", "nmos"), ("sky130", "pmos"), ("sg13g2", "nmos"),
                                           ("sg13g2", "pmos")])
def test_width_and_length_limits(kit, polarity):
    table = get_kit(kit)
    model = table.device(polarity)
    least_w, least_l = least_width(table, model), table.min_length(model)
    check(mirror(kit=kit, polarity=polarity, width=least_w, length=least_l))
    with pytest.raises(ParameterError, match=r"^width: "):
        check(mirror(kit=kit, polarity=polarity, width=round(least_w - 0.005, 3), length=least_l))
    with pytest.raises(ParameterError, match=r"^length: "):
        check(mirror(kit=kit, polarity=polarity, width=least_w, length=round(least_l - 0.01, 3)))
    with pytest.raises(ParameterError, match=r"^cascode_length: "):
        check(mirror(kit=kit, polarity=polarity, width=least_w, length=least_l,
                     cascode_length=round(least_l - 0.01, 3)))


def test_a_refused_mirror_writes_no_file(tmp_path, capsys):
    assert build.main(["--kit", "nokit", "--out", str(tmp_path)]) == 2
    assert "nokit" in capsys.readouterr().err
    assert not list(tmp_path.rglob("*.gds"))
    for params in (mirror(ratio=1.5), mirror(fingers=2, ratio=3), mirror(kit="nokit")):
        path = tmp_path / "refused.gds"
        with pytest.raises((ParameterError, KitError)):
            generate(params).write(path)
        assert not path.exists()


# LAYOUT

@pytest.mark.parametrize("params", CASES, ids=lambda p: p.cell_name())
def test_ports_are_labelled_on_metal_in_the_top_cell(params, tmp_path):
    kit = get_kit(params.kit)
    layout, top = written(params, tmp_path)
    found = gds.labels(layout, top, kit)
    assert sorted(name for name, _, _ in found) == sorted(PORTS)
    for name, metal, point in found:
        probe = kdb.Region(kdb.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
        for layer in (metal, f"{metal}_pin"):
            shapes = kdb.Region(top.shapes(layout.find_layer(*kit.layers[layer])))
            assert not (shapes & probe).is_empty(), f"label {name} is not on {layer}"


@pytest.mark.parametrize("params", CASES, ids=lambda p: p.cell_name())
def test_gate_count_and_well(params, tmp_path):
    kit = get_kit(params.kit)
    layout, top = written(params, tmp_path)
    gates = kdb.Region(top.shapes(layout.find_layer(*kit.layers["poly"]))) & \
        kdb.Region(top.shapes(layout.find_layer(*kit.layers["diff"])))
    fingers = params.fingers * (1 + params.ratio) + 2 * 2 * params.dummies * params.rows
    assert gates.count() == 2 * fingers
    index = layout.find_layer(*kit.layers["nwell"])
    wells = kdb.Region() if index is None else kdb.Region(top.shapes(index))
    assert wells.is_empty() == (params.polarity == "nmos")


def test_cascodes_take_their_own_length(tmp_path):
    params = mirror(length=0.35, cascode_length=0.7, flavour="lvt")
    kit = get_kit("sky130")
    layout, top = written(params, tmp_path)
    gates = kdb.Region(top.shapes(layout.find_layer(*kit.layers["poly"]))) & \
        kdb.Region(top.shapes(layout.find_layer(*kit.layers["diff"])))
    lengths = sorted({polygon.bbox().width() for polygon in gates.each()})
    assert lengths == [350, 700]


# NETLIST

def test_netlist_names_its_generator_and_sizes():
    text = render_mirror(MirrorParams("sky130", "nmos", 2.0, 1.0, 4, ratio=4, name="m"))
    assert text.splitlines()[0].startswith("* Generated by satin_loom.netlist")
    assert ".subckt m G C XA XB DA DB S B" in text
    assert "XMA XA G S B sky130_fd_pr__nfet_01v8 W=2 L=1 m=4" in text
    assert "XMB XB G S B sky130_fd_pr__nfet_01v8 W=2 L=1 m=16" in text
    assert "XCB DB C XB B sky130_fd_pr__nfet_01v8 W=2 L=1 m=16" in text
    assert "XDM B B B B sky130_fd_pr__nfet_01v8 W=2 L=1 m=4" in text
    assert "XDC C C C B sky130_fd_pr__nfet_01v8 W=2 L=1 m=4" in text
    text = render_mirror(MirrorParams("sg13g2", "pmos", 1.0, 0.25, 2, ratio=2, dummies=0, cascode_length=0.5,
                                      name="q"))
    assert "XCA DA C XA B sg13_lv_pmos w=1u l=0.5u ng=1 m=2" in text
    assert "XD" not in text


# LAYOUT CHECKS

def slot_pitch(params):
    """Units stand a whole number of finger pitches apart, with the kit's diffusion space between islands."""
    kit = get_kit(params.kit)
    pitch = max(mos_geometry(kit, params.width, length).pitch for length in (params.length, params.cascode()))
    island_gap = kit.rule("diff_space") + 2 * (kit.rule("contact_size") / 2 + kit.rule("diff_contact_enclosure"))
    slot = 2 + math.ceil(island_gap / pitch - 1e-9)
    return slot * pitch


@pytest.mark.parametrize("params", CASES, ids=lambda p: p.cell_name())
def test_every_mirror_passes_both_layout_checks(params, tmp_path):
    path = tmp_path / f"{params.cell_name()}.gds"
    generate(params).write(path)
    assert ring.check_file(path, params.kit).passed
    result = centroid.check_file(path, params.kit)
    assert result.passed, result.reason
    assert result.distance == 0.0
    assert result.step == pytest.approx(slot_pitch(params), abs=1e-6)


@pytest.mark.parametrize("orders, distance", [
    (["DABABD"], 1.0),
    (["DABABD", "DBABAD"], 0.0),
    (["DABBAD", "DABABD"], 0.5),
    (["DABABD", "DABABD"], 1.0),
])
def test_mirror_rows_out_of_order(orders, distance, tmp_path, monkeypatch):
    params = mirror(kit="sg13g2", fingers=4 * len(orders), rows=len(orders))
    kit, model, _ = check(params)
    monkeypatch.setattr(cascode_mirror, "check", lambda params: (kit, model, orders))
    path = tmp_path / "shuffled.gds"
    generate(params).write(path)
    result = centroid.check_file(path, "sg13g2")
    assert result.distance == pytest.approx(distance * slot_pitch(params), abs=1e-6)
    assert result.passed == (distance < 1.0)


def test_mirror_with_a_side_row_removed_fails_the_ring_check(tmp_path):
    params = MIRRORS["sky130"][0]
    path = tmp_path / f"{params.cell_name()}.gds"
    generate(params).write(path)
    result = ring.check_file(ring_cases.cut_side_row("sky130", path), "sky130")
    assert not result.passed
    assert "ring not closed" in result.reason
