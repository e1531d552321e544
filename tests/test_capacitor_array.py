import io
from collections import defaultdict
from fractions import Fraction

import klayout.db as kdb
import pytest

from satin_loom.cells import ARRAYS, CMFB, INTEGRATOR
from satin_loom.checks import centroid, ring
from satin_loom.kits import KitError, get_kit
from satin_loom.netlist import render_array
from satin_loom.primitives.capacitor_array import ArrayParams, check, generate, pattern
from satin_loom.primitives.params import ParameterError

KITS = ("sky130", "sg13g2")
CELLS = [params for kit in KITS for params in ARRAYS[kit]]


def written(params, path):
    generate(params).write(path)
    return path


def centroid_of(grid, name):
    sites = [(column, row) for row, names in enumerate(grid) for column, value in enumerate(names) if value == name]
    return (sum(Fraction(column) for column, _ in sites) / len(sites),
            sum(Fraction(row) for _, row in sites) / len(sites))


# PATTERN

@pytest.mark.parametrize("groups, columns, rows", [
    (INTEGRATOR, 4, 4), (CMFB, 4, 2), ((("A", 6), ("B", 2)), 4, 2), ((("A", 5), ("B", 4)), 3, 3),
    ((("A", 4), ("B", 2), ("C", 3)), 3, 3),
])
def test_every_group_on_the_centre(groups, columns, rows):
    grid = pattern(groups, columns, rows)
    centre = (Fraction(columns - 1, 2), Fraction(rows - 1, 2))
    for name, units in groups:
        assert sum(row.count(name) for row in grid) == units
        assert centroid_of(grid, name) == centre


def test_integrator_rows_and_columns_hold_every_group_once():
    grid = pattern(INTEGRATOR, 4, 4)
    names = {name for name, _ in INTEGRATOR}
    assert all(set(row) == names for row in grid)
    assert all({grid[row][column] for row in range(4)} == names for column in range(4))


@pytest.mark.parametrize("groups, columns, rows, message", [
    ((("A", 3), ("B", 5)), 4, 2, "odd counts"),
    ((("A", 3), ("B", 3), ("C", 3)), 3, 3, "odd counts"),
    ((("A", 4), ("B", 4)), 3, 3, "cannot fill"),
    ((("A", 4), ("B", 6)), 3, 3, "cannot fill"),
])
def test_groups_that_cannot_share_a_centroid(groups, columns, rows, message):
    with pytest.raises(ParameterError, match=message):
        pattern(groups, columns, rows)


# REFUSALS

@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("change, message", [
    ({"groups": (("A", 0), ("C", 16))}, "not a positive whole number"),
    ({"groups": (("A", -4), ("C", 20))}, "not a positive whole number"),
    ({"groups": (("A", 7.5), ("C", 8.5))}, "not a positive whole number"),
    ({"groups": (("A", True), ("C", 15))}, "not a positive whole number"),
    ({"groups": (("A", 7), ("C", 9))}, "cannot share one centroid"),
    ({"groups": (("A", 8), ("C", 4))}, "cannot fill"),
    ({"groups": (("A", 16),)}, "allowed: 2 to"),
    ({"groups": (("B", 8), ("C", 8))}, "not allowed"),
    ({"groups": (("A", 8), ("A", 8))}, "repeat"),
    ({"side": 1.99}, "out of range"),
    ({"side": 30.01}, "out of range"),
    ({"side": 8.505}, "off the 0.01 um"),
    ({"side": "8"}, "not a number"),
    ({"columns": 0}, "out of range"),
])
def test_bad_parameters_write_no_file(kit, change, message, tmp_path):
    values = {"kit": kit, "groups": INTEGRATOR, "columns": 4, "rows": 4, "side": 8.5, **change}
    params = ArrayParams(**values)
    path = tmp_path / "array.gds"
    with pytest.raises(ParameterError, match=message):
        written(params, path)
    with pytest.raises(ParameterError, match=message):
        render_array(params)
    assert not path.exists()


@pytest.mark.parametrize("kit", KITS)
def test_side_limits_pass(kit, tmp_path):
    for side in (2.0, 30.0):
        check(ArrayParams(kit, CMFB, 4, 2, side))


def test_unknown_kit_writes_no_file(tmp_path):
    path = tmp_path / "array.gds"
    with pytest.raises(KitError, match="nokit"):
        written(ArrayParams("nokit", INTEGRATOR, 4, 4, 8.5), path)
    assert not path.exists()


# SIGNED-OFF ARRAYS

@pytest.mark.parametrize("params", CELLS, ids=lambda params: params.cell_name())
def test_arrays_pass_both_layout_checks(params, tmp_path):
    path = written(params, tmp_path / f"{params.cell_name()}.gds")
    result = centroid.check_file(path, params.kit)
    assert result.passed, result.reason
    assert result.distance == 0.0
    checked = ring.check_file(path, params.kit)
    assert checked.passed, checked.reason
    units = (params.columns + 2) * (params.rows + 2)
    assert checked.reason == f"1 substrate ring, {units} devices inside"


@pytest.mark.parametrize("params", CELLS, ids=lambda params: params.cell_name())
def test_every_unit_of_a_group_has_the_same_wires(params, tmp_path):
    """The plate metal of a unit, its stub included, and the cuts on it are alike within a group."""
    kit = get_kit(params.kit)
    stack = kit.mim_stack()
    layout = kdb.Layout()
    layout.read(str(written(params, tmp_path / "array.gds")))
    top = layout.top_cell()

    def region(name):
        return kdb.Region(top.begin_shapes_rec(layout.find_layer(*kit.layers[name]))).merged()

    metals = {plate: region(stack[plate]) for plate in ("top", "bottom")}
    cuts = {plate: region(stack[cut]) for plate, cut in (("top", "top_cut"), ("bottom", "track_cut"))}
    grid = pattern(params.groups, params.columns, params.rows)
    units = region("mim")
    wires = defaultdict(set)
    for unit in units.each():
        box = unit.bbox()
        centre = box.center()
        found = []
        for plate in ("top", "bottom"):
            shape = metals[plate].interacting(kdb.Region(kdb.Box(centre, centre).enlarged(1, 1)))
            assert shape.count() == 1
            found.append((plate, shape.area(), cuts[plate].interacting(shape).count()))
        wires[_site(box, units)].add(tuple(found))
    by_group = defaultdict(set)
    for (column, row), found in wires.items():
        inside = 1 <= column <= params.columns and 1 <= row <= params.rows
        name = grid[row - 1][column - 1] if inside else "dummy"
        by_group[name] |= found
    for name, _ in params.groups:
        assert len(by_group[name]) == 1, (name, by_group[name])


def _site(box, units):
    xs = sorted({unit.bbox().center().x for unit in units.each()})
    ys = sorted({unit.bbox().center().y for unit in units.each()})
    return xs.index(box.center().x), ys.index(box.center().y)


@pytest.mark.parametrize("params", CELLS, ids=lambda params: params.cell_name())
def test_schematic_lists_every_unit(params):
    text = render_array(params)
    ports = " ".join(params.ports())
    assert f".subckt {params.cell_name()} {ports}\n" in text
    units = [int(line.rsplit("m=", 1)[1]) for line in text.splitlines() if line.startswith("X")]
    assert sum(units) == (params.columns + 2) * (params.rows + 2)
    model = get_kit(params.kit).mim_stack()["model"]
    assert all(model in line for line in text.splitlines() if line.startswith("X"))


# RING CHECK ON ARRAYS

@pytest.mark.parametrize("kit", KITS)
def test_array_ring_cut_or_unit_outside_fails(kit, tmp_path):
    params = ARRAYS[kit][1]
    path = written(params, tmp_path / "array.gds")
    layout = kdb.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    tap = layout.find_layer(*get_kit(kit).layers["tap"])
    box = top.bbox()
    cut = kdb.Box(box.center().x - 200, box.bottom, box.center().x + 200, box.bottom + 2000)
    region = kdb.Region(top.shapes(tap)) - kdb.Region(cut)
    top.shapes(tap).clear()
    top.shapes(tap).insert(region)
    layout.write(str(tmp_path / "cut.gds"))
    result = ring.check_file(tmp_path / "cut.gds", kit)
    assert not result.passed
    assert result.reason.startswith("ring not closed")

    layout = kdb.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    mim = layout.layer(*get_kit(kit).layers["mim"])
    top.shapes(mim).insert(kdb.Box(box.right + 5000, 0, box.right + 10000, 5000))
    layout.write(str(tmp_path / "outside.gds"))
    units = (params.columns + 2) * (params.rows + 2) + 1
    result = ring.check_file(tmp_path / "outside.gds", kit)
    assert result.reason == f"device outside the ring: 1 of {units} MIM units outside every substrate ring"


def test_ring_run_names_the_array(tmp_path):
    params = ARRAYS["sky130"][0]
    path = written(params, tmp_path / "array.gds")
    out = io.StringIO()
    assert ring.run("sky130", [str(path)], out=out) == 0
    assert out.getvalue().startswith(f"ring  {params.cell_name()}  PASS")


# CENTROID CHECK ON ARRAYS WHOSE GROUPS DIFFER IN BOTH PLATES

@pytest.mark.parametrize("kit", KITS)
def test_groups_in_rows_fail_the_centroid_check(kit, tmp_path, monkeypatch):
    """A pattern that keeps each group in one row puts the row centroids whole steps apart."""
    import satin_loom.primitives.capacitor_array as capacitor_array

    def rows_of_groups(groups, columns, rows):
        return [[name] * columns for name, _ in groups]

    monkeypatch.setattr(capacitor_array, "pattern", rows_of_groups)
    params = ArrayParams(kit, INTEGRATOR, 4, 4, 8.5 if kit == "sky130" else 10.0)
    result = centroid.check_file(written(params, tmp_path / "array.gds"), kit)
    assert not result.passed
    assert result.reason.startswith("CIN_TOP/CIN_BOT and CIP_TOP/CIP_BOT centroids")
