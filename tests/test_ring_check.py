import io
import re

import pytest

from cases import ring_cases
from satin_loom.cells import PAIRS
from satin_loom.checks import ring
from satin_loom.checks.gds import CheckError
from satin_loom.kits import KitError, get_kit
from satin_loom.primitives.abba_pair import generate
from satin_loom.primitives.guard_ring import RingParams
from satin_loom.primitives.guard_ring import generate as generate_ring

KITS = ["sky130", "sg13g2"]
PAIR_CASES = [params for kit in PAIRS for params in PAIRS[kit]]


def checked(kit, *paths):
    out = io.StringIO()
    status = ring.run(kit, [str(path) for path in paths], out=out)
    return status, out.getvalue()


def pair_gds(params, tmp_path):
    path = tmp_path / f"{params.cell_name()}.gds"
    generate(params).write(path)
    return path


# GENERATED CELLS

@pytest.mark.parametrize("params", PAIR_CASES, ids=lambda params: params.cell_name())
def test_every_pair_passes(params, tmp_path):
    status, text = checked(params.kit, pair_gds(params, tmp_path))
    kind = "substrate" if params.polarity == "nmos" else "nwell"
    assert status == 0, text
    assert f"ring  {params.cell_name()}  PASS  1 {kind} ring, " in text


@pytest.mark.parametrize("kit", KITS)
def test_pairs_hold_both_polarities(kit):
    assert {params.polarity for params in PAIRS[kit]} == {"nmos", "pmos"}


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("polarity", ["nmos", "pmos"])
def test_pair_with_a_side_row_removed_fails(kit, polarity, tmp_path):
    params = next(params for params in PAIRS[kit] if params.polarity == polarity)
    path = ring_cases.cut_side_row(kit, pair_gds(params, tmp_path))
    status, text = checked(kit, path)
    assert status == 1
    assert f"{params.cell_name()}  FAIL  ring not closed" in text


def test_result_of_one_pair(tmp_path):
    params = PAIRS["sky130"][0]
    result = ring.check_file(pair_gds(params, tmp_path), "sky130")
    assert result.cell == params.cell_name()
    assert result.rings == {"substrate": 1, "nwell": 0}
    assert result.devices == 2 * params.fingers + 2 * 2 * params.dummies * params.rows
    assert result.passed


# DRAWN RINGS

@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("polarity", ["nmos", "pmos"])
def test_closed_ring_of_its_own_kind_passes(kit, polarity, tmp_path):
    kind = "substrate" if polarity == "nmos" else "nwell"
    status, text = checked(kit, ring_cases.closed_ring(kit, tmp_path / "ring.gds", polarity))
    assert status == 0, text
    assert text == f"ring  closed_ring_{polarity}  PASS  1 {kind} ring, 1 device inside\n"


@pytest.mark.parametrize("kit", KITS)
def test_cut_under_continuous_metal_fails(kit, tmp_path):
    status, text = checked(kit, ring_cases.cut_ring_under_metal(kit, tmp_path / "cut.gds"))
    assert status == 1
    assert "FAIL  ring not closed: 1 open substrate tap shape" in text


@pytest.mark.parametrize("kit", KITS)
def test_met1_strap_across_a_good_ring_passes(kit, tmp_path):
    status, text = checked(kit, ring_cases.strapped_ring(kit, tmp_path / "strap.gds"))
    assert status == 0, text


@pytest.mark.parametrize("kit", KITS)
def test_device_outside_the_ring_fails(kit, tmp_path):
    status, text = checked(kit, ring_cases.device_outside(kit, tmp_path / "outside.gds"))
    assert status == 1
    assert "device outside the ring: 1 of 2 nmos devices outside every substrate ring" in text


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("steps, status", [(-1, 0), (1, 1)])
def test_gate_one_grid_step_either_side_of_the_hole_edge(kit, steps, status, tmp_path):
    overlap = steps * get_kit(kit).grid
    found, text = checked(kit, ring_cases.device_at_edge(kit, tmp_path / "edge.gds", overlap))
    assert found == status, text
    assert ("device outside the ring" in text) == (status == 1)


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("polarity, missing", [("nmos", "substrate"), ("pmos", "nwell")])
def test_ring_of_the_other_kind_fails(kit, polarity, missing, tmp_path):
    path = ring_cases.kind_mismatch(kit, tmp_path / "kind.gds", polarity)
    status, text = checked(kit, path)
    assert status == 1
    assert f"ring not closed: no {missing} ring around 1 {polarity} device" in text
    present = "nwell" if missing == "substrate" else "substrate"
    assert ring.check_file(path, kit).rings == {missing: 0, present: 1}


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("cut", ["first", "last"])
def test_one_of_two_rings_open_fails_in_either_order(kit, cut, tmp_path):
    status, text = checked(kit, ring_cases.two_rings(kit, tmp_path / "two.gds", cut))
    assert status == 1
    assert "ring not closed: 1 open substrate tap shape" in text


@pytest.mark.parametrize("kit", KITS)
def test_two_closed_rings_pass(kit, tmp_path):
    status, text = checked(kit, ring_cases.two_rings(kit, tmp_path / "two.gds"))
    assert status == 0
    assert "PASS  2 substrate rings, 2 devices inside" in text


@pytest.mark.parametrize("kit", KITS)
def test_rings_of_both_kinds_pass(kit, tmp_path):
    status, text = checked(kit, ring_cases.both_kinds(kit, tmp_path / "both.gds"))
    assert status == 0
    assert "PASS  1 substrate ring, 1 nwell ring, 2 devices inside" in text


# MISSING OR UNUSABLE INPUT

def test_device_without_a_ring(tmp_path):
    status, text = checked("sky130", ring_cases.bare_device("sky130", tmp_path / "bare.gds"))
    assert status == 2
    assert "ERROR  bare_device: layer tap (65/44) is absent" in text

    # On sg13g2 the diffusion is on the tap layer, so the layer is there and the layout is wrong.
    status, text = checked("sg13g2", ring_cases.bare_device("sg13g2", tmp_path / "bare.gds"))
    assert status == 1
    assert "ring not closed: no substrate ring around 1 nmos device" in text


@pytest.mark.parametrize("kit", KITS)
def test_unusable_inputs_stop_with_a_message(kit, tmp_path):
    text_file = tmp_path / "text.gds"
    text_file.write_text("not a layout\n")
    tapless = ring_cases.no_tap(kit, tmp_path / "tapless.gds")
    empty_ring = tmp_path / "empty_ring.gds"
    generate_ring(RingParams(kit, "substrate", 4.0, 4.0)).write(empty_ring)
    cases = {
        tmp_path / "missing.gds": "no such file",
        text_file: "not a readable GDS",
        tapless: f"no_tap: layer tap ({'65/44' if kit == 'sky130' else '1/0'}) is absent",
        empty_ring: "no device (poly over diff)",
    }
    for path, message in cases.items():
        status, text = checked(kit, path)
        assert status == 2, text
        assert "ERROR" in text and message in text
        with pytest.raises(CheckError, match=re.escape(message)):
            ring.check_file(path, kit)


def test_worst_status_wins_in_either_order(tmp_path):
    good = ring_cases.closed_ring("sky130", tmp_path / "good.gds")
    bad = ring_cases.device_outside("sky130", tmp_path / "bad.gds")
    missing = tmp_path / "missing.gds"
    assert checked("sky130", good, bad)[0] == 1
    assert checked("sky130", bad, good)[0] == 1
    assert checked("sky130", missing, bad)[0] == 2
    assert checked("sky130", bad, missing)[0] == 2

    status, text = checked("sky130", missing, good)
    assert status == 2
    assert len(text.splitlines()) == 2
    assert "closed_ring_nmos  PASS" in text


def test_no_paths_fails():
    status, text = checked("sky130")
    assert status == 2
    assert "nothing was checked" in text


def test_unknown_kit_fails(tmp_path):
    good = ring_cases.closed_ring("sky130", tmp_path / "good.gds")
    status, text = checked("nokit", good)
    assert status == 2
    assert "unknown kit 'nokit'" in text
    with pytest.raises(KitError, match="nokit"):
        ring.check_file(good, "nokit")
