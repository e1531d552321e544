import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from satin_loom.kits import KitError, get_kit
from satin_loom.sizing import SizingError
from satin_loom.sizing import tables
from satin_loom.sizing.spec import corners
from satin_loom.sizing.spice import figures, run
from satin_loom.sizing.tables import COLUMNS, NUMBERS, Sweep, Table, VdsTable, load, load_vds, read_rows

from cases.tables_cases import HAND_POINT, HAND_ROWS, hand_table

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold")

# One NMOS and one PMOS of each kit, at the input pair's length for the NMOS
CHECKED = [("sky130", "sky130_fd_pr__nfet_01v8_lvt", 0.35), ("sky130", "sky130_fd_pr__pfet_01v8", 0.5),
           ("sg13g2", "sg13_lv_nmos", 0.25), ("sg13g2", "sg13_lv_pmos", 0.5)]

# Model's own operating-point outputs: drain current and gm of the subcircuit's device
OWN_OP = {
    "sky130": ("@m.x1.m{model}[{name}]", {"gm": "gm", "id": "id"}),
    "sg13g2": ("@n.x1.n{model}[{name}]", {"gm": "gm", "id": "ids"}),
}
PAIR_FIGURES = ["pair_id_per_um_ua", "pair_gm_id_extracted", "pair_gm_id_table"]
SCALE = {"p": 1e-12, "u": 1e-6, "m": 1e-3}


def committed_copy(tmp_path, kit="sky130", device="sky130_fd_pr__nfet_01v8_lvt"):
    path = tmp_path / f"{device}.csv"
    shutil.copy(tables.FOLDER / kit / f"{device}.csv", path)
    return path


def damaged(tmp_path, line_number, change):
    path = committed_copy(tmp_path)
    lines = path.read_text().splitlines()
    lines[line_number - 1] = change(lines[line_number - 1])
    path.write_text("\n".join(lines) + "\n")
    return path


def hand(tmp_path):
    path = tmp_path / "sky130_fd_pr__nfet_01v8.csv"
    path.write_text(hand_table())
    return load(get_kit("sky130"), "sky130_fd_pr__nfet_01v8", folder=tmp_path)


# REGENERATED POINTS
# signoff sim extracts the built layouts of the bench's cell; without signoff these tests fail.

@pytest.fixture(scope="module")
def regenerated(tmp_path_factory):
    runs = {}

    def folder(kit):
        if kit not in runs:
            out = tmp_path_factory.mktemp(f"gmid_{kit}")
            result = subprocess.run(["signoff", "sim", f"signoff/ota_{kit}.toml", "gmid", "--corner", "tt",
                                     "--out", str(out)], cwd=ROOT, capture_output=True, text=True, timeout=600)
            assert result.returncode == 0, result.stdout + result.stderr
            runs[kit] = out / "spec" / "gmid" / "tt"
        return runs[kit]
    return folder


@pytest.mark.parametrize("kit, device, length", CHECKED)
def test_regenerated_rows_match_the_committed_table(kit, device, length, regenerated):
    fresh = [row for row in read_rows(regenerated(kit) / f"{device}.csv") if row["length_um"] == length]
    committed = load(get_kit(kit), device).rows("tt", length)
    assert [row["vgs_v"] for row in fresh] == [row["vgs_v"] for row in committed]
    for new, old in zip(fresh, committed):
        for name in NUMBERS:
            assert new[name] == pytest.approx(old[name], rel=5e-3), f"{name} at Vgs {new['vgs_v']} V"


# The model's own gm and drain current from a plain operating point of one device at a
# committed row's bias, with the corner header that signoff wrote. A factor of 2 or a swapped
# column is far outside 2 %.
@pytest.mark.parametrize("kit, device, length", CHECKED)
def test_gm_id_agrees_with_the_models_own_operating_point(kit, device, length, regenerated, tmp_path):
    folder = regenerated(kit)
    row = min(load(get_kit(kit), device).rows("tt", length), key=lambda row: abs(math.log(row["id_per_um_ua"] / 1.5)))
    entry = tables.sweep_for(get_kit(kit), device)
    probe, names = OWN_OP[kit]
    vdd = corners(get_kit(kit))["tt"]["vdd"]
    if entry.polarity == "nmos":
        source, gate, drain = 0.0, row["vgs_v"], row["vds_v"]
    else:
        source, gate, drain = vdd, vdd - row["vgs_v"], vdd - row["vds_v"]
    deck = "\n".join([
        "* operating point beside the table", f".include {folder / 'header.spice'}",
        f"Vs s 0 dc {source}", f"Vg g 0 dc {gate}", f"Vd d 0 dc {drain}",
        f"X1 d g s s {tables.instance(get_kit(kit), device, entry.width, length)}",
        ".control", "op",
        *(f"let {key} = abs({probe.format(model=device, name=name)})" for key, name in names.items()),
        "print gm id", ".endc", ".end", ""])
    own = figures(run(get_kit(kit), deck, tmp_path, "op"), ["gm", "id"])
    assert own["gm"] / own["id"] == pytest.approx(row["gm_id_per_v"], rel=0.02), f"Vgs {row['vgs_v']} V"
    assert own["id"] / entry.width * 1e6 == pytest.approx(row["id_per_um_ua"], rel=0.02), f"Vgs {row['vgs_v']} V"


def test_width_outside_every_bin_fails(regenerated, tmp_path):
    kit = get_kit("sky130")
    header = regenerated("sky130") / "header.spice"
    entry = Sweep("sky130_fd_pr__nfet_01v8", "nmos", 0.3, (0.15,))  # bins start at 0.36 um
    with pytest.raises(SizingError, match="Error"):
        run(kit, tables.deck(kit, entry, header, 1.8), tmp_path, "sweep")


# EXTRACTED INPUT PAIR
# Each gmid run also places the extracted pair at the table's own gate voltage for the pair's
# design density. The pair and the table come from one model, so only the layout separates
# them, and a factor of 2 or a swapped column lands far outside the band.

def run_figures(folder):
    return figures((folder / "command.log").read_text(), PAIR_FIGURES, f"{folder}/command.log")


def pair_table(kit, folder, path=None):
    pair = tables.input_pair(kit)
    model = kit.device(pair.polarity, pair.flavour)
    path = path or folder / f"{model}.csv"
    return pair, Table(path, read_rows(path))


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_extracted_pair_agrees_with_the_table(kit, regenerated):
    folder = regenerated(kit)
    printed = run_figures(folder)
    pair, table = pair_table(get_kit(kit), folder)
    own = table.point("tt", pair.length, printed["pair_id_per_um_ua"])["gm_id_per_v"]
    assert printed["pair_gm_id_table"] == pytest.approx(own, rel=1e-5)
    design = tables.PAIR_SIDE_A / (pair.fingers * pair.width) * 1e6
    assert printed["pair_id_per_um_ua"] == pytest.approx(design, rel=0.02)
    tables.check_pair(printed["pair_gm_id_extracted"], own, kit)


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_pair_off_by_a_factor_of_two_fails(kit, factor, regenerated):
    printed = run_figures(regenerated(kit))
    with pytest.raises(SizingError, match="the band is 3%"):
        tables.check_pair(printed["pair_gm_id_extracted"] * factor, printed["pair_gm_id_table"], kit)
    with pytest.raises(SizingError, match="the band is 3%"):
        tables.check_pair(printed["pair_gm_id_extracted"], printed["pair_gm_id_table"] * factor, kit)


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
@pytest.mark.parametrize("column", ["gm_ro", "ft_ghz", "cgg_per_um_ff"])
def test_pair_against_a_swapped_column_fails(kit, column, regenerated, tmp_path):
    folder = regenerated(kit)
    printed = run_figures(folder)
    pair, table = pair_table(get_kit(kit), folder)
    swapped = tmp_path / table.path.name
    lines = table.path.read_text().splitlines()
    names = lines[0].split(",")
    first, second = names.index("gm_id_per_v"), names.index(column)
    names[first], names[second] = names[second], names[first]
    swapped.write_text("\n".join([",".join(names)] + lines[1:]) + "\n")
    _, wrong = pair_table(get_kit(kit), folder, swapped)
    figure = wrong.point("tt", pair.length, printed["pair_id_per_um_ua"])["gm_id_per_v"]
    with pytest.raises(SizingError, match="the band is 3%"):
        tables.check_pair(printed["pair_gm_id_extracted"], figure, kit)


@pytest.mark.parametrize("ratio", [1.0299, 0.9701])
def test_pair_just_inside_the_band_holds(ratio):
    assert tables.check_pair(20.0 * ratio, 20.0, "pair") == pytest.approx(ratio - 1)


@pytest.mark.parametrize("ratio", [1.0301, 0.9699])
def test_pair_just_outside_the_band_fails(ratio):
    with pytest.raises(SizingError, match=r"pair: extracted pair gm/Id .* the band is 3%"):
        tables.check_pair(20.0 * ratio, 20.0, "pair")


def geometry(text):
    """ad, as, pd, ps of an element line in um2 and um, with or without SI suffixes."""
    found = {}
    for name, value, suffix in re.findall(r"\b(ad|as|pd|ps)=([0-9.e+-]+)([pum]?)\b", text):
        scale = SCALE[suffix] / (1e-12 if name.startswith("a") else 1e-6) if suffix else 1.0
        found[name] = float(value) * scale
    return found


# The sweep's finger must carry the junctions of an active finger of the extracted pair.
@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_sweep_junctions_match_the_extracted_pair(kit, regenerated):
    pair = tables.input_pair(get_kit(kit))
    active = [line for line in (regenerated(kit) / "cells.spice").read_text().splitlines()
              if re.match(r"X\S+ (DA GA S|S GA DA|DB GB S|S GB DB) B ", line)]
    assert len(active) == 2 * pair.fingers
    drawn = {tuple(sorted(geometry(line).items())) for line in active}
    assert len(drawn) == 1
    model = get_kit(kit).device(pair.polarity, pair.flavour)
    sweep = geometry(tables.instance(get_kit(kit), model, pair.width, pair.length))
    for name, value in dict(drawn.pop()).items():
        assert sweep[name] == pytest.approx(value, rel=1e-6), name


def test_netlist_without_the_pair_fails(monkeypatch, tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt pair_small_n_sky130 GA GB DA DB S B\n.ends\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    with pytest.raises(SizingError, match=f"{netlist}: no subckt pair_input_sky130"):
        tables.extracted_netlist("pair_input_sky130")


# SKY130 at tt, from the project's earlier measurements and the extracted input pair's bench
def test_sky130_figures_near_the_known_points():
    kit = get_kit("sky130")
    pair = load(kit, "sky130_fd_pr__nfet_01v8_lvt").point("tt", 0.35, 1.44)
    assert pair["gm_id_per_v"] == pytest.approx(19.9, rel=0.03)
    pmos = load(kit, "sky130_fd_pr__pfet_01v8").point("tt", 0.5, 0.15)
    assert pmos["gm_id_per_v"] == pytest.approx(17.0, rel=0.03)
    assert pmos["ft_ghz"] == pytest.approx(0.2, rel=0.1)


def test_sg13g2_pair_near_its_bench():
    pair = load(get_kit("sg13g2"), "sg13_lv_nmos").point("tt", 0.25, 1.92)
    assert pair["gm_id_per_v"] == pytest.approx(20.1, rel=0.03)


# COMMITTED FILES

@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_committed_tables_cover_every_corner_and_length(kit):
    for entry in tables.sweeps(get_kit(kit)):
        table = load(get_kit(kit), entry.model)
        assert table.path.read_text().startswith("# generated by make tables")
        assert sorted(table.corners()) == sorted(CORNERS)
        for corner in CORNERS:
            assert table.lengths(corner) == list(entry.lengths)


def test_device_without_a_table_fails():
    with pytest.raises(SizingError, match="allowed: sg13_lv_nmos, sg13_lv_pmos"):
        load(get_kit("sg13g2"), "sky130_fd_pr__nfet_01v8")


def test_nokit_fails():
    with pytest.raises(KitError, match="nokit"):
        get_kit("nokit")


def test_command_line_with_nokit_fails(capsys):
    assert tables.main(["sweep", "--kit", "nokit"]) == 1
    assert "unknown kit 'nokit'" in capsys.readouterr().err


def test_sweep_outside_signoff_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_CORNER", "SIGNOFF_DIR", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(SizingError, match="signoff sim"):
        tables.sweep(get_kit("sky130"))


# CACHE

def test_load_hands_out_one_read_only_table():
    kit = get_kit("sky130")
    table = load(kit, "sky130_fd_pr__nfet_01v8_lvt")
    assert load(kit, "sky130_fd_pr__nfet_01v8_lvt") is table
    rows = table.rows("tt", 0.35)
    rows[0]["gm_id_per_v"] = 0.0
    rows.clear()
    assert table.rows("tt", 0.35)[0]["gm_id_per_v"] > 0
    with pytest.raises(AttributeError, match="read-only"):
        table.path = Path("other.csv")
    with pytest.raises(TypeError):
        table.groups[("tt", 0.35)] = ()
    with pytest.raises(TypeError):
        table.groups[("tt", 0.35)][0]["gm_id_per_v"] = 0.0


def test_rewritten_table_is_read_again(tmp_path):
    kit = get_kit("sky130")
    path = tmp_path / "sky130_fd_pr__nfet_01v8.csv"
    path.write_text(hand_table())
    before = load(kit, "sky130_fd_pr__nfet_01v8", folder=tmp_path)
    path.write_text(hand_table().replace(",20.0,50.0,", ",21.0,50.0,"))
    stamp = path.stat().st_mtime_ns + 10**9
    os.utime(path, ns=(stamp, stamp))
    after = load(kit, "sky130_fd_pr__nfet_01v8", folder=tmp_path)
    assert after is not before
    assert after.rows("tt", 0.5)[0]["gm_id_per_v"] == 21.0


# BAD INPUT

def test_missing_table_file_fails(tmp_path):
    with pytest.raises(SizingError, match=f"{tmp_path}/sky130_fd_pr__nfet_01v8_lvt.csv: no such file"):
        load(get_kit("sky130"), "sky130_fd_pr__nfet_01v8_lvt", folder=tmp_path)


def test_garbled_number_names_file_and_line(tmp_path):
    path = damaged(tmp_path, 10, lambda line: line.replace(",0.15,", ",0.1S,", 1))
    with pytest.raises(SizingError, match=f"{path}:10: length_um = '0.1S' is not a number"):
        load(get_kit("sky130"), "sky130_fd_pr__nfet_01v8_lvt", folder=tmp_path)


def test_short_line_names_file_and_line(tmp_path):
    path = damaged(tmp_path, 12, lambda line: line.rsplit(",", 1)[0])
    with pytest.raises(SizingError, match=f"{path}:12: 11 fields; 12 expected"):
        load(get_kit("sky130"), "sky130_fd_pr__nfet_01v8_lvt", folder=tmp_path)


def test_non_finite_number_fails(tmp_path):
    path = damaged(tmp_path, 7, lambda line: line.rsplit(",", 1)[0] + ",nan")
    with pytest.raises(SizingError, match=f"{path}:7: vdsat_v = 'nan' is not a finite number"):
        load(get_kit("sky130"), "sky130_fd_pr__nfet_01v8_lvt", folder=tmp_path)


def test_missing_column_fails(tmp_path):
    path = damaged(tmp_path, 2, lambda line: line.replace("gm_ro", "gm_r0"))
    with pytest.raises(SizingError, match=f"{path}:2: no column gm_ro"):
        load(get_kit("sky130"), "sky130_fd_pr__nfet_01v8_lvt", folder=tmp_path)


def test_density_that_falls_with_vgs_fails(tmp_path):
    path = tmp_path / "sky130_fd_pr__nfet_01v8.csv"
    path.write_text(hand_table().replace(",4.0,16.0,", ",0.9,16.0,"))
    with pytest.raises(SizingError, match="does not rise"):
        load(get_kit("sky130"), "sky130_fd_pr__nfet_01v8", folder=tmp_path)


# INTERPOLATION

def test_point_between_two_rows_matches_the_hand_value(tmp_path):
    point = hand(tmp_path).point("tt", 0.5, 2.0)
    assert set(point) == set(COLUMNS)
    assert point["corner"] == "tt" and point["length_um"] == 0.5 and point["id_per_um_ua"] == 2.0
    for name, value in HAND_POINT.items():
        assert point[name] == pytest.approx(value, rel=1e-9), name


def test_point_on_a_row_returns_that_row(tmp_path):
    table = hand(tmp_path)
    for row in HAND_ROWS[:3]:
        point = table.point("tt", 0.5, row[4])
        for name, value in zip(COLUMNS[1:], row[1:]):
            assert point[name] == pytest.approx(value, rel=1e-9), name


@pytest.mark.parametrize("density", [0.9999, 16.001])
def test_density_just_outside_the_table_fails(tmp_path, density):
    with pytest.raises(SizingError, match="is outside 1 to 16 at tt, L 0.5 um"):
        hand(tmp_path).point("tt", 0.5, density)


def test_unknown_length_fails(tmp_path):
    with pytest.raises(SizingError, match="no length 0.35 um at tt; lengths: 0.5, 1"):
        hand(tmp_path).point("tt", 0.35, 2.0)


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(SizingError, match="no corner 'ss_hot'"):
        hand(tmp_path).lengths("ss_hot")


def test_lengths_are_sorted(tmp_path):
    path = tmp_path / "sky130_fd_pr__nfet_01v8.csv"
    lines = hand_table().splitlines()
    path.write_text("\n".join(lines[:2] + lines[5:] + lines[2:5]) + "\n")
    assert load(get_kit("sky130"), "sky130_fd_pr__nfet_01v8", folder=tmp_path).lengths("tt") == [0.5, 1.0]


# MERGE

def run_tables(tmp_path, kit, corners):
    """Run folders as signoff sim leaves them, from the committed tables."""
    runs = tmp_path / "runs"
    for entry in tables.sweeps(kit):
        table = load(kit, entry.model)
        by_vds = load_vds(kit, entry.model)
        for corner in corners:
            folder = runs / f"gmid_{corner}" / "spec" / "gmid" / corner
            folder.mkdir(parents=True, exist_ok=True)
            rows = [row for length in entry.lengths for row in table.rows(corner, length)]
            tables.write_csv(folder / f"{entry.model}.csv", rows, 8)
            rows = [row for length, vds in tables.vds_groups(kit, entry) for row in by_vds.rows(corner, length, vds)]
            tables.write_csv(folder / f"{entry.model}_vds.csv", rows, 8)
    return runs


def test_merge_writes_every_device_with_its_generator(tmp_path):
    kit = get_kit("sg13g2")
    written = tables.merge(kit, run_tables(tmp_path, kit, CORNERS), folder=tmp_path / "out")
    assert [path.name for path in written] == ["sg13_lv_nmos.csv", "sg13_lv_nmos_vds.csv", "sg13_lv_pmos.csv",
                                               "sg13_lv_pmos_vds.csv"]
    for path in written:
        assert path.read_text() == (tables.FOLDER / "sg13g2" / path.name).read_text()


def test_merge_with_a_missing_corner_fails(tmp_path):
    kit = get_kit("sg13g2")
    runs = run_tables(tmp_path, kit, CORNERS[:-1])
    with pytest.raises(SizingError, match="gmid_ff_cold/spec/gmid/ff_cold/sg13_lv_nmos.csv: no such file"):
        tables.merge(kit, runs, folder=tmp_path / "out")
    assert not (tmp_path / "out").exists()


# SWEEP OUTPUT

def test_sweep_output_missing_a_step_fails():
    text = "gate = 0.0\n" + "".join(f"{name}_1 = 1e-6\n" for name in ("id", "vdsat", "gm", "gds", "cgg", "cdd"))
    with pytest.raises(SizingError, match="step 0 lacks css_1"):
        tables.points(text, 1, 1, "deck")
    with pytest.raises(SizingError, match="1 gate steps printed; 2 expected"):
        tables.points(text + "css_1 = 1e-15\n", 2, 1, "deck")


# DRAIN-VOLTAGE TABLES
# Hand rows at three |Vds| of one corner. At L = 0.5 each |Vds| has densities 1, 4, 16 uA/um,
# so 2 uA/um lies halfway in log between the first two rows of each.
HAND_VDS = {
    0.1: [(0.40, 1.0, 20.0, 10.0), (0.42, 4.0, 16.0, 8.0), (0.44, 16.0, 10.0, 4.0)],
    0.2: [(0.39, 1.0, 21.0, 30.0), (0.41, 4.0, 17.0, 26.0), (0.43, 16.0, 11.0, 20.0)],
    0.3: [(0.38, 1.0, 21.5, 40.0), (0.40, 4.0, 17.5, 36.0), (0.42, 16.0, 11.5, 30.0)],
}


def hand_vds_table(order=(0.1, 0.2, 0.3), values=None):
    """A _vds file whose |Vds| groups come in order; values maps a written |Vds| to the group's rows."""
    values = values or HAND_VDS
    lines = ["# hand table", ",".join(COLUMNS)]
    for vds in order:
        for vgs, density, gm_id, gm_ro in values[vds]:
            lines.append(f"tt,0.5,{vds},{vgs},{density},{gm_id},{gm_ro},1.0,2.0,0.4,0.6,0.05")
        lines += [f"tt,1.0,{vds},0.40,0.5,22.0,60.0,0.4,4.0,0.4,1.0,0.05",
                  f"tt,1.0,{vds},0.42,2.0,18.0,55.0,1.2,4.4,0.4,1.2,0.08"]
    return "\n".join(lines) + "\n"


def hand_vds(tmp_path, text=None):
    (tmp_path / "sky130_fd_pr__nfet_01v8_vds.csv").write_text(text or hand_vds_table())
    return load_vds(get_kit("sky130"), "sky130_fd_pr__nfet_01v8", folder=tmp_path)


# At 2 uA/um: 0.1 V gives gm ro 9, gm/Id 18, Vgs 0.41 and 0.2 V gives 28, 19, 0.40.
# 0.125 V is a quarter of the way from 0.1 to 0.2 V.
def test_vds_point_between_two_groups_matches_the_hand_value(tmp_path):
    point = hand_vds(tmp_path).point("tt", 0.5, 2.0, 0.125)
    assert set(point) == set(COLUMNS)
    assert point["corner"] == "tt" and point["length_um"] == 0.5
    assert point["id_per_um_ua"] == 2.0 and point["vds_v"] == 0.125
    assert point["gm_ro"] == pytest.approx(13.75, rel=1e-9)
    assert point["gm_id_per_v"] == pytest.approx(18.25, rel=1e-9)
    assert point["vgs_v"] == pytest.approx(0.4075, rel=1e-9)
    assert point["cgg_per_um_ff"] == pytest.approx(2.0, rel=1e-9)


def test_vds_point_on_a_group_reads_that_group_alone(tmp_path):
    table = hand_vds(tmp_path)
    assert table.point("tt", 0.5, 2.0, 0.1)["gm_ro"] == pytest.approx(9.0, rel=1e-9)
    assert table.point("tt", 0.5, 2.0, 0.3)["gm_ro"] == pytest.approx(38.0, rel=1e-9)
    assert table.point("tt", 0.5, 16.0, 0.2)["gm_ro"] == pytest.approx(20.0, rel=1e-9)


# The two nearest groups are found from the |Vds| column alone: groups written in either
# order read alike, and gm ro falling with |Vds| interpolates as well as rising.
@pytest.mark.parametrize("order", [(0.1, 0.2, 0.3), (0.3, 0.2, 0.1), (0.2, 0.3, 0.1)])
def test_vds_groups_in_any_file_order_read_alike(tmp_path, order):
    table = hand_vds(tmp_path, hand_vds_table(order))
    assert table.voltages() == [0.1, 0.2, 0.3]
    assert table.point("tt", 0.5, 2.0, 0.125)["gm_ro"] == pytest.approx(13.75, rel=1e-9)
    assert table.point("tt", 0.5, 2.0, 0.19)["gm_ro"] == pytest.approx(9.0 + 0.9 * 19.0, rel=1e-9)
    assert table.point("tt", 0.5, 2.0, 0.29)["gm_ro"] == pytest.approx(28.0 + 0.9 * 10.0, rel=1e-9)


def test_vds_point_with_gm_ro_falling_with_vds(tmp_path):
    swapped = {0.1: HAND_VDS[0.2], 0.2: HAND_VDS[0.1], 0.3: HAND_VDS[0.3]}
    table = hand_vds(tmp_path, hand_vds_table(values=swapped))
    assert table.point("tt", 0.5, 2.0, 0.125)["gm_ro"] == pytest.approx(28.0 - 0.25 * 19.0, rel=1e-9)


@pytest.mark.parametrize("vds", [0.0999, 0.3001])
def test_vds_just_outside_the_axis_fails(tmp_path, vds):
    table = hand_vds(tmp_path)
    with pytest.raises(SizingError, match=rf"{tmp_path}/sky130_fd_pr__nfet_01v8_vds.csv: \|Vds\| {vds:g} V is "
                                          r"outside 0.1 to 0.3 V"):
        table.point("tt", 0.5, 2.0, vds)


@pytest.mark.parametrize("vds", [0.1, 0.15])
@pytest.mark.parametrize("density", [0.9999, 16.001])
def test_vds_density_just_outside_fails(tmp_path, density, vds):
    with pytest.raises(SizingError, match=rf"_vds.csv: {density:g} uA/um is outside 1 to 16 at tt, L 0.5 um, "
                                          r"\|Vds\| 0.1 V"):
        hand_vds(tmp_path).point("tt", 0.5, density, vds)


def test_vds_unknown_length_or_corner_fails(tmp_path):
    table = hand_vds(tmp_path)
    with pytest.raises(SizingError, match=r"no length 0.35 um at tt; lengths: 0.5, 1, \|Vds\| 0.1 V"):
        table.point("tt", 0.35, 2.0, 0.15)
    with pytest.raises(SizingError, match="no corner 'ss_hot'"):
        table.point("ss_hot", 0.5, 2.0, 0.15)
    with pytest.raises(SizingError, match=r"no \|Vds\| 0.15 V; \|Vds\|: 0.1, 0.2, 0.3"):
        table.rows("tt", 0.5, 0.15)


def test_vds_group_without_a_length_fails(tmp_path):
    text = "\n".join(line for line in hand_vds_table().splitlines() if not line.startswith("tt,1.0,0.2,")) + "\n"
    with pytest.raises(SizingError, match=r"corners and lengths at \|Vds\| 0.2 V differ from those at 0.1 V"):
        hand_vds(tmp_path, text)


def test_vds_table_of_one_vds_fails(tmp_path):
    with pytest.raises(SizingError, match=r"rows at 1 \|Vds\|; two or more expected"):
        hand_vds(tmp_path, hand_vds_table(order=(0.2,)))


def test_vds_density_that_falls_with_vgs_names_the_vds(tmp_path):
    text = hand_vds_table().replace("tt,0.5,0.2,0.41,4.0,", "tt,0.5,0.2,0.41,0.9,")
    with pytest.raises(SizingError, match=r"tt L 0.5 um: .* does not rise .*, \|Vds\| 0.2 V"):
        hand_vds(tmp_path, text)


def test_missing_vds_file_fails(tmp_path):
    (tmp_path / "sky130_fd_pr__nfet_01v8.csv").write_text(hand_table())
    with pytest.raises(SizingError, match=f"{tmp_path}/sky130_fd_pr__nfet_01v8_vds.csv: no such file"):
        load_vds(get_kit("sky130"), "sky130_fd_pr__nfet_01v8", folder=tmp_path)


def test_garbled_vds_line_names_file_and_line(tmp_path):
    path = tmp_path / "sky130_fd_pr__nfet_01v8_vds.csv"
    lines = hand_vds_table().splitlines()
    lines[6] = lines[6].replace(",0.1,", ",0.1V,", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(SizingError, match=f"{path}:7: vds_v = '0.1V' is not a number"):
        load_vds(get_kit("sky130"), "sky130_fd_pr__nfet_01v8", folder=tmp_path)


def test_vds_device_without_a_table_fails():
    with pytest.raises(SizingError, match="allowed: sg13_lv_nmos, sg13_lv_pmos"):
        load_vds(get_kit("sg13g2"), "sky130_fd_pr__nfet_01v8_vds")


def test_load_vds_hands_out_one_read_only_table():
    kit = get_kit("sg13g2")
    table = load_vds(kit, "sg13_lv_pmos")
    assert load_vds(kit, "sg13_lv_pmos") is table
    rows = table.rows("tt", 1.0, 0.2)
    rows[0]["gm_ro"] = 0.0
    assert table.rows("tt", 1.0, 0.2)[0]["gm_ro"] > 0
    with pytest.raises(AttributeError, match="read-only"):
        table.path = Path("other.csv")
    with pytest.raises(TypeError):
        table.tables[0.2] = None


# THINNING
# Three rows at 1, 2 and 4 uA/um put the middle one halfway in log. The middle row sits at
# 100 (gm ro 5 for the floor, Vgs 0.45 V) and the line of its neighbours passes OFFSET away.

def thinning_rows(column, middle, offset):
    rows = []
    for density, share in ((1.0, -1.0), (2.0, 0.0), (4.0, 1.0)):
        row = {"corner": "tt", "length_um": 0.5, "vds_v": 0.2, "id_per_um_ua": density}
        for name in tables.THINNED:
            row[name] = 100.0 + 10.0 * share
        row["vgs_v"] = 0.45 + 0.02 * share
        row[column] = middle + 10.0 * share * (0.001 if column == "vgs_v" else 1.0)
        if share:
            row[column] += offset
        rows.append(row)
    return rows


LIMITS = [("gm_ro", 100.0, 3.0), ("gm_ro", 5.0, 0.3), ("cdd_per_um_ff", 100.0, 3.0), ("vdsat_v", 100.0, 3.0),
          ("vgs_v", 0.45, 0.01)]


@pytest.mark.parametrize("column, middle, limit", LIMITS)
@pytest.mark.parametrize("sign", [1, -1])
def test_row_just_inside_the_thinning_limit_is_dropped(column, middle, limit, sign):
    rows = thinning_rows(column, middle, sign * limit * 0.99)
    assert [row["id_per_um_ua"] for row in tables.thinned(rows)] == [1.0, 4.0]


@pytest.mark.parametrize("column, middle, limit", LIMITS)
@pytest.mark.parametrize("sign", [1, -1])
def test_row_just_outside_the_thinning_limit_is_kept(column, middle, limit, sign):
    rows = thinning_rows(column, middle, sign * limit * 1.01)
    assert [row["id_per_um_ua"] for row in tables.thinned(rows)] == [1.0, 2.0, 4.0]


def test_thinning_keeps_the_first_and_last_rows():
    rows = thinning_rows("gm_ro", 100.0, 0.0)
    extra = dict(rows[-1], id_per_um_ua=8.0, vgs_v=0.49, **{name: 120.0 for name in tables.THINNED[1:]})
    assert [row["id_per_um_ua"] for row in tables.thinned(rows + [extra])] == [1.0, 8.0]
    assert tables.thinned(rows[:2]) == rows[:2]


# DECKS OVER VDS

def test_vds_deck_holds_each_drain_its_own_vds_from_the_source():
    kit = get_kit("sky130")
    entry = tables.sweep_for(kit, "sky130_fd_pr__pfet_01v8")
    text = tables.deck(kit, entry, "corner.spice", 1.8, [(0.5, 0.1), (1.0, 0.6)])
    assert "Vdd1 dd1 0 dc 1.7 ac 1" in text and "Vdg2 dg2 0 dc 1.2 ac 0" in text
    assert "Vsg1 sg1 0 dc 1.8 ac 0" in text and "* L = 1 um, |Vds| = 0.6 V" in text


@pytest.mark.parametrize("kit, lengths", [("sky130", {"sky130_fd_pr__nfet_01v8_lvt": [0.35, 0.5, 1.0],
                                                      "sky130_fd_pr__pfet_01v8_lvt": [0.35, 0.5, 1.0]}),
                                          ("sg13g2", {"sg13_lv_nmos": [0.25, 0.5, 1.0, 2.0]})])
def test_vds_groups_take_the_long_lengths(kit, lengths):
    for model, expected in lengths.items():
        found = tables.vds_groups(get_kit(kit), tables.sweep_for(get_kit(kit), model))
        assert sorted({length for length, _ in found}) == expected
        assert len(found) == len(expected) * len(tables.VDS_AXIS[kit])


def test_vds_sweep_without_a_long_length_fails():
    entry = Sweep("sky130_fd_pr__nfet_01v8", "nmos", 2.0, (0.15, 0.3))
    with pytest.raises(SizingError, match="no length of at least 0.35 um"):
        tables.vds_groups(get_kit("sky130"), entry)


# COMMITTED DRAIN-VOLTAGE FILES

@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_committed_vds_tables_cover_every_corner_length_and_vds(kit):
    for entry in tables.sweeps(get_kit(kit)):
        table = load_vds(get_kit(kit), entry.model)
        assert table.path.read_text().startswith("# generated by make tables")
        assert table.path.stat().st_size < 100_000
        assert table.voltages() == list(tables.VDS_AXIS[kit])
        assert sorted(table.corners()) == sorted(CORNERS)
        lengths = sorted({length for length, _ in tables.vds_groups(get_kit(kit), entry)})
        for corner in CORNERS:
            assert table.lengths(corner) == lengths


# Leaving triode, gm ro rises with |Vds| at a fixed density. A drain held on the wrong side of
# the source, or |Vds| groups swapped, breaks this at some corner.
@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_committed_gm_ro_rises_with_vds(kit):
    for entry in tables.sweeps(get_kit(kit)):
        table = load_vds(get_kit(kit), entry.model)
        for corner in CORNERS:
            for length in table.lengths(corner):
                readings = [table.point(corner, length, 1.0, vds)["gm_ro"] for vds in table.voltages()]
                assert readings == sorted(readings), f"{entry.model} {corner} L {length:g} um"


# The Vds table's group at the main table's |Vds| reads the main table within the thinning.
@pytest.mark.parametrize("kit, device, length", CHECKED)
def test_vds_table_agrees_with_the_main_table_at_its_vds(kit, device, length):
    main = load(get_kit(kit), device)
    by_vds = load_vds(get_kit(kit), device)
    for corner in CORNERS:
        for density in (0.5, 2.0, 8.0):
            fixed = main.point(corner, length, density)
            point = by_vds.point(corner, length, density, tables.VDS[kit])
            assert point["gm_ro"] == pytest.approx(fixed["gm_ro"], rel=0.031, abs=0.31)
            assert point["vgs_v"] == pytest.approx(fixed["vgs_v"], abs=0.011)
            assert point["gm_id_per_v"] == pytest.approx(fixed["gm_id_per_v"], rel=0.031)


def test_merge_with_a_missing_vds_corner_fails(tmp_path):
    kit = get_kit("sg13g2")
    runs = run_tables(tmp_path, kit, CORNERS)
    (runs / "gmid_ss_hot" / "spec" / "gmid" / "ss_hot" / "sg13_lv_pmos_vds.csv").unlink()
    with pytest.raises(SizingError, match="gmid_ss_hot/spec/gmid/ss_hot/sg13_lv_pmos_vds.csv: no such file"):
        tables.merge(kit, runs, folder=tmp_path / "out")
    assert not (tmp_path / "out").exists()


def test_merge_with_a_vds_missing_fails(tmp_path):
    kit = get_kit("sg13g2")
    runs = run_tables(tmp_path, kit, CORNERS)
    path = runs / "gmid_tt" / "spec" / "gmid" / "tt" / "sg13_lv_nmos_vds.csv"
    path.write_text("\n".join(line for line in path.read_text().splitlines() if ",0.35," not in line) + "\n")
    with pytest.raises(SizingError, match=r"sg13_lv_nmos_vds.csv: \|Vds\| \[0.08, .*0.25, 0.5\]; .* expected"):
        tables.merge(kit, runs, folder=tmp_path / "out")
    assert not (tmp_path / "out").exists()


# One device of each kit, regenerated at tt through signoff sim, row by row
@pytest.mark.parametrize("kit, device", [("sky130", "sky130_fd_pr__pfet_01v8"), ("sg13g2", "sg13_lv_nmos")])
def test_regenerated_vds_rows_match_the_committed_table(kit, device, regenerated):
    fresh = read_rows(regenerated(kit) / f"{device}_vds.csv")
    committed = load_vds(get_kit(kit), device)
    expected = [row for length, vds in tables.vds_groups(get_kit(kit), tables.sweep_for(get_kit(kit), device))
                for row in committed.rows("tt", length, vds)]
    key = ("length_um", "vds_v", "vgs_v")
    assert [tuple(row[name] for name in key) for row in fresh] == [tuple(row[name] for name in key) for row in expected]
    for new, old in zip(fresh, expected):
        for name in NUMBERS:
            assert new[name] == pytest.approx(old[name], rel=5e-3), f"{name} at {[new[name] for name in key]}"
