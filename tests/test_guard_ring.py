import klayout.db as kdb
import pytest

from satin_loom.kits import KitError, get_kit
from satin_loom.primitives.guard_ring import RingParams, generate, guard_ring
from satin_loom.primitives.params import ParameterError


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
@pytest.mark.parametrize("kind", ["substrate", "nwell"])
def test_ring_is_one_closed_loop_of_tap(kit, kind, tmp_path):
    path = tmp_path / "ring.gds"
    generate(RingParams(kit, kind, 4.0, 2.5)).write(path)
    layout = kdb.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    tables = get_kit(kit).layers
    tap = kdb.Region(top.shapes(layout.find_layer(*tables["tap"]))).merged()
    loops = list(tap.each())
    assert len(loops) == 1
    assert loops[0].holes() == 1
    hole = kdb.Polygon(list(loops[0].each_point_hole(0))).bbox()
    assert (hole.width(), hole.height()) == (4000, 2500)
    wells = layout.find_layer(*tables["nwell"])
    assert (wells is not None and not kdb.Region(top.shapes(wells)).is_empty()) == (kind == "nwell")


def test_ring_refusals():
    with pytest.raises(KitError, match="nokit"):
        guard_ring("nokit", "substrate", 4.0, 4.0)
    with pytest.raises(ParameterError, match=r"^kind: 'pwell'.*allowed: substrate, nwell"):
        guard_ring("sky130", "pwell", 4.0, 4.0)
    with pytest.raises(ParameterError, match=r"^inner_width: 0.995 um is out of range; allowed: 1.0 to 500.0 um"):
        guard_ring("sky130", "substrate", 0.995, 4.0)
    with pytest.raises(ParameterError, match=r"^inner_height: 500.005 um"):
        guard_ring("sg13g2", "nwell", 4.0, 500.005)
