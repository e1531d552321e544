import math

import pytest

from satin_loom.kits import KitError, get_kit
from satin_loom.sizing import SizingError, data, integrator, tables
from satin_loom.sizing.settling import settling_time, worst

# Stand-in tables: the cascodes sit at L = 0.5 um on both kits, the pairs shorter. The pair
# loses 12 % of its gm/Id at the hot corners, and every capacitance is per um of width.
PAIR = {"gm_id_per_v": 20.0, "gm_ro": 40.0, "cgg_per_um_ff": 1.6, "cdd_per_um_ff": 0.4, "css_per_um_ff": 1.2}
CASCODE = {"gm_id_per_v": 16.0, "gm_ro": 30.0, "cgg_per_um_ff": 1.5, "cdd_per_um_ff": 0.5, "css_per_um_ff": 1.1}
HOT = 0.88


class FakeTable:
    def __init__(self, kit, device, calls):
        self.kit, self.device, self.calls = kit, device, calls

    def point(self, corner, length_um, id_per_um_ua):
        self.calls.append((self.kit.name, self.device, corner, length_um, id_per_um_ua))
        columns = dict(CASCODE if length_um == 0.5 else PAIR)
        if corner.endswith("_hot"):
            columns["gm_id_per_v"] *= HOT
        return {"corner": corner, "length_um": length_um, "vds_v": 0.3, "vgs_v": 0.5, "id_per_um_ua": id_per_um_ua,
                "ft_ghz": 3.0, "vdsat_v": 0.1, **columns}


@pytest.fixture
def calls(monkeypatch):
    made = []
    monkeypatch.setattr(tables, "load", lambda kit, device: FakeTable(kit, device, made))
    return made


# OTA FIGURES

def test_ota_reads_the_pair_and_cascode_at_their_densities(calls):
    figures = integrator.ota(get_kit("sky130"), "tt", 230e-6)

    # Pair 16 x 5 um at L 0.35, cascode 16 x 5 um at L 0.5, 115 uA each.
    assert [call[1:4] for call in calls] == [("sky130_fd_pr__nfet_01v8_lvt", "tt", 0.35),
                                            ("sky130_fd_pr__nfet_01v8", "tt", 0.5)]
    assert calls[0][4] == pytest.approx(115 / 80)
    assert calls[1][4] == pytest.approx(115 / 80)

    gm, gm_cascode = 20 * 115e-6, 16 * 115e-6
    ro, ro_cascode = 40 / gm, 30 / gm_cascode
    assert figures["gm_s"] == pytest.approx(2.3e-3)
    assert figures["rout_ohm"] == pytest.approx(ro_cascode * (1 + gm_cascode * ro) + ro)
    assert figures["rout_ohm"] == pytest.approx(555e3, rel=0.01)
    assert figures["slew_a"] == pytest.approx(230e-6)

    # 1.840 + 0.061 mS into the cascode's source against 0.058 mS of the pair's own gds
    into_cascode = gm_cascode + 1 / ro_cascode
    share = into_cascode / (into_cascode + 1 / ro)
    assert share == pytest.approx(0.9706, abs=1e-4)
    assert figures["share"] == pytest.approx(share)
    assert figures["output_gm_s"] == pytest.approx(share * 2.3e-3)
    assert figures["output_slew_a"] == pytest.approx(share * 230e-6)
    assert figures["pole2_hz"] == pytest.approx((into_cascode + 1 / ro) / (2 * math.pi * (0.4 + 1.1) * 80e-15))
    assert figures["cin_f"] == pytest.approx(1.6 * 80e-15)
    assert figures["cout_f"] == pytest.approx(0.5 * 80e-15)


def test_ota_takes_an_operating_point_gm(calls):
    figures = integrator.ota(get_kit("sky130"), "tt", 230e-6, gm_s=2.1e-3)
    table = integrator.ota(get_kit("sky130"), "tt", 230e-6)
    assert figures["gm_s"] == pytest.approx(2.1e-3)
    assert figures["output_gm_s"] == pytest.approx(table["share"] * 2.1e-3)
    for name in ("rout_ohm", "share", "pole2_hz"):
        assert figures[name] == pytest.approx(table[name])


def test_pair_output_conductance_costs_gm(calls, monkeypatch):
    kit = get_kit("sky130")
    plain = integrator.ota(kit, "tt", 230e-6)
    plain_time = integrator.predict(kit, "tt", 230e-6)

    # gm ro of 10 leaves 1.84 + 0.061 mS against 0.23 mS: 11 % of the pair's current is lost.
    monkeypatch.setitem(PAIR, "gm_ro", 10.0)
    leaky = integrator.ota(kit, "tt", 230e-6)
    assert leaky["share"] == pytest.approx(0.892, abs=0.001)
    assert leaky["share"] < plain["share"]
    assert integrator.predict(kit, "tt", 230e-6) > 1.05 * plain_time


def test_ota_on_ihp_uses_its_own_cells(calls):
    integrator.ota(get_kit("sg13g2"), "ss_hot", 200e-6)
    assert [call[1:4] for call in calls] == [("sg13_lv_nmos", "ss_hot", 0.25), ("sg13_lv_nmos", "ss_hot", 0.5)]
    pair = data.input_pair(get_kit("sg13g2"))
    assert calls[0][4] == pytest.approx(100 / (pair.width * pair.fingers))


# INTEGRATOR OF A CORNER

@pytest.mark.parametrize("corner, process", [("tt", "tt"), ("ss_hot", "ss"), ("ff_cold", "ff")])
def test_integrator_takes_the_capacitors_of_the_corners_process(calls, corner, process):
    integ = integrator.integrator(get_kit("sky130"), corner, tail_a=230e-6)
    group = data.GROUP_F["sky130"]
    assert integ.cs == integ.ci == group["integrator"][process]
    assert integ.cin == pytest.approx(1.6 * 80e-15 + data.SUMMING_PARASITIC_F["sky130"]
                                      + 2 * data.SUMMING_COUPLING_F["sky130"])
    assert integ.cout == pytest.approx(0.5 * 80e-15 + 2 * group["cmfb"][process] + data.OUTPUT_PARASITIC_F["sky130"]
                                       + data.OUTPUT_WIRING_F + 2 * data.OUTPUT_COUPLING_F["sky130"])
    assert integ.load_diff == data.LOAD_DIFF_F
    assert integ.step == data.STEP_V["sky130"]
    assert integ.phase_s == data.PHASE_S


def test_integrator_on_sky130_is_near_the_plan(calls):
    # The plan carries 0.5 pF on each output node and 0.229 pF on the summing node. The arrays'
    # extracted parasitics and couplings bring about 0.57 pF and 0.22 pF at tt.
    integ = integrator.integrator(get_kit("sky130"), "tt")
    assert integ.cout == pytest.approx(0.5e-12, rel=0.15)
    assert integ.cin == pytest.approx(0.229e-12, rel=0.1)


def test_coupling_between_the_sides_counts_twice(calls, monkeypatch):
    plain = integrator.integrator(get_kit("sg13g2"), "tt")
    monkeypatch.setitem(data.SUMMING_COUPLING_F, "sg13g2", data.SUMMING_COUPLING_F["sg13g2"] + 5e-15)
    monkeypatch.setitem(data.OUTPUT_COUPLING_F, "sg13g2", data.OUTPUT_COUPLING_F["sg13g2"] + 7e-15)
    coupled = integrator.integrator(get_kit("sg13g2"), "tt")
    assert coupled.cin - plain.cin == pytest.approx(10e-15)
    assert coupled.cout - plain.cout == pytest.approx(14e-15)


def test_extra_summing_node_capacitance_adds(calls):
    plain = integrator.integrator(get_kit("sky130"), "tt")
    extra = integrator.integrator(get_kit("sky130"), "tt", cin_extra=30e-15)
    assert extra.cin - plain.cin == pytest.approx(30e-15)


# PREDICTION

def test_prediction_is_the_settling_time_of_the_corner(calls):
    kit = get_kit("sky130")
    figures = integrator.ota(kit, "tt", 230e-6)
    integ = integrator.integrator(kit, "tt", tail_a=230e-6)
    expected = settling_time(integ, figures["share"] * figures["gm_s"], figures["rout_ohm"], figures["pole2_hz"],
                             figures["share"] * 230e-6)
    assert integrator.predict(kit, "tt", 230e-6) == pytest.approx(expected, rel=1e-12)


def test_prediction_slows_with_less_gm(calls):
    kit = get_kit("sky130")
    assert integrator.predict(kit, "tt", 230e-6, gm_s=1.8e-3) > integrator.predict(kit, "tt", 230e-6)


def test_hot_slow_corner_is_the_worst(calls):
    kit = get_kit("sky130")
    times = {corner: integrator.predict(kit, corner, 230e-6) for corner in ("tt", "ss_hot", "ff_cold")}
    assert worst(times)[0] == "ss_hot"


# BAD INPUT

def test_unknown_kit_fails(calls):
    with pytest.raises(KitError):
        integrator.integrator("nokit", "tt")


def test_unknown_corner_fails(calls):
    with pytest.raises(SizingError, match="corner"):
        integrator.integrator(get_kit("sky130"), "sf_hot")


@pytest.mark.parametrize("tail", [0.0, -230e-6, math.nan, math.inf])
def test_bad_tail_fails(calls, tail):
    with pytest.raises(SizingError, match="tail_a"):
        integrator.ota(get_kit("sky130"), "tt", tail)


@pytest.mark.parametrize("extra", [-1e-15, math.nan])
def test_bad_extra_capacitance_fails(calls, extra):
    with pytest.raises(SizingError, match="cin_extra"):
        integrator.integrator(get_kit("sky130"), "tt", cin_extra=extra)


@pytest.mark.parametrize("name", ["SUMMING_COUPLING_F", "OUTPUT_COUPLING_F"])
@pytest.mark.parametrize("table", [{}, {"sky130": None}, {"sky130": -1e-15}, {"sky130": math.nan}])
def test_missing_or_bad_coupling_fails(calls, monkeypatch, name, table):
    monkeypatch.setattr(data, name, table)
    with pytest.raises(SizingError, match=name):
        integrator.integrator(get_kit("sky130"), "tt")


@pytest.mark.parametrize("name", ["SUMMING_COUPLING_F", "OUTPUT_COUPLING_F"])
def test_coupling_absent_from_data_fails(calls, monkeypatch, name):
    monkeypatch.delattr(data, name)
    with pytest.raises(SizingError, match=name):
        integrator.integrator(get_kit("sky130"), "tt")
