import copy
import math
import types

import pytest

from satin_loom.kits import get_kit
from satin_loom.model.loop import Loop
from satin_loom.sizing import SizingError, cmfb, data, noise, vref
from satin_loom.sizing.__main__ import loop_summary, main
from satin_loom.sizing.note import _env
from tests.test_cmfb import synthetic_corners

SKY130 = get_kit("sky130")
NOKIT = types.SimpleNamespace(name="nokit")
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold")


def part_two(drops=None, amplitude=0.275):
    drops = drops or {}
    return {"swing_amplitude_v": amplitude, "bounds": {"end_gain_db": 6.0},
            "corners": {corner: {"end_drop_db": drops.get(corner, 3.0)} for corner in CORNERS}}


def made_sweep(sqnr, peak1=None, peak2=None, amplitudes=(-10.0, -6.0, -3.0, -1.0), bins=(67, 331, 853)):
    """A sweep result with every tone alike unless rows are given."""
    def rows(value):
        if not isinstance(value, (list, tuple)):
            value = [value] * len(amplitudes)
        return [list(value[index]) if isinstance(value[index], (list, tuple)) else [value[index]] * len(bins)
                for index in range(len(amplitudes))]
    peak1 = peak1 or [1.6, 2.0, 2.4, 2.6]
    peak2 = peak2 or [1.8, 2.0, 2.6, 4.2]
    return {"amplitudes_db": list(amplitudes), "bins": list(bins), "samples": 65536, "osr": 32,
            "sqnr_db": rows(sqnr), "peak_y1": rows(peak1), "peak_y2": rows(peak2)}


# SWING

def test_shown_swing_is_the_checked_ends():
    shown = vref.shown_swing(SKY130, part_two({"ss_hot": 3.56}))
    assert shown == {"corner": "ss_hot", "end_drop_db": 3.56, "vpp": pytest.approx(1.1)}


@pytest.mark.parametrize("first, second", [(3.5, 4.0), (4.0, 3.5)])
def test_shown_swing_worst_corner_in_both_orders(first, second):
    shown = vref.shown_swing(SKY130, part_two({"ss_hot": first, "ff_cold": second}))
    assert shown["corner"] == ("ss_hot" if first > second else "ff_cold")
    assert shown["end_drop_db"] == max(first, second)


@pytest.mark.parametrize("drop, fails", [(5.99, False), (6.01, True)])
def test_shown_swing_past_the_row_fails(drop, fails):
    if fails:
        with pytest.raises(SizingError, match="no swing"):
            vref.shown_swing(SKY130, part_two({"tt": drop}))
    else:
        vref.shown_swing(SKY130, part_two({"tt": drop}))


@pytest.mark.parametrize("spoil", [
    lambda part: part.pop("swing_amplitude_v"),
    lambda part: part["corners"].pop("ff_cold"),
    lambda part: part["corners"]["tt"].update(end_drop_db="3.0"),
    lambda part: part["corners"]["tt"].update(end_drop_db=math.nan),
])
def test_missing_or_garbled_part_two_fails(spoil):
    part = part_two()
    spoil(part)
    with pytest.raises(SizingError):
        vref.shown_swing(SKY130, part)


def test_nokit_fails():
    with pytest.raises(SizingError, match="nokit"):
        vref.shown_swing(NOKIT, part_two())


# VREF

def test_allowed_vref_by_hand():
    # 1.0 Vpp, half-swing 0.5 V, 10 % inside: 0.45 V over a peak of 2.629 Vref
    assert vref.allowed_vref(1.0, 2.629) == pytest.approx(0.45 / 2.629)


@pytest.mark.parametrize("delta, fails", [(-1e-6, False), (0.0, False), (1e-6, True)])
def test_vref_just_over_the_allowed_fails(delta, fails):
    allowed = vref.allowed_vref(1.0, 2.629)
    if fails:
        with pytest.raises(SizingError, match="over the allowed"):
            vref.check_vref(SKY130, allowed + delta, allowed)
    else:
        vref.check_vref(SKY130, allowed + delta, allowed)


@pytest.mark.parametrize("committed, fails", [(0.171, False), (0.170, True), (0.172, True)])
def test_committed_vref_is_the_allowed_rounded_down(committed, fails):
    allowed = 0.17114
    if fails:
        with pytest.raises(SizingError):
            vref.check_committed(SKY130, committed, allowed)
    else:
        vref.check_committed(SKY130, committed, allowed)


@pytest.mark.parametrize("order", [0, 1])
def test_largest_peaks_pick_the_greatest_in_use(order):
    # unequal peaks of two tones in both orders; the -1 dBFS row is over the largest input
    pair = [[2.5, 2.7], [2.7, 2.5]][order]
    result = made_sweep(60.0, peak2=[1.8, 2.0, pair, 9.0], bins=(67, 331))
    peaks = vref.largest_peaks(result, -3.0)
    assert peaks["y2"] == {"vref": 2.7, "dbfs": -3.0, "bin": (331, 67)[order]}
    assert peaks["y1"]["vref"] == 2.4


def test_largest_peaks_need_an_amplitude_in_use():
    with pytest.raises(SizingError):
        vref.largest_peaks(made_sweep(60.0), -20.0)


@pytest.mark.parametrize("at_largest, fails", [(63.1, False), (62.9, True)])
def test_largest_input_in_use(at_largest, fails):
    # best mean 64.0 dB at -6 dBFS, bound 1 dB
    result = made_sweep([58.0, 64.0, at_largest, 50.0])
    if fails:
        with pytest.raises(SizingError, match="under its best"):
            vref.check_in_use(result, -3.0)
    else:
        assert vref.check_in_use(result, -3.0)["best_dbfs"] == -6.0


def test_a_missing_amplitude_fails():
    with pytest.raises(SizingError):
        vref.check_in_use(made_sweep([58.0, 64.0, 63.0, 50.0]), -4.0)


# SQNR AGAINST THE LINEAR MODEL

@pytest.fixture(scope="module")
def ideal():
    return vref.ideal_sweep()


def test_the_sweep_against_the_linear_model(ideal):
    # the second computation of the ideal SQNR at one amplitude: equation 2.47 with a uniform
    # error of step Vref reads 60.15 dB at -10 dBFS and OSR 32
    result = ideal
    check = vref.check_sqnr(result)
    assert check["linear_db"] == pytest.approx(60.15, abs=0.01)
    assert abs(check["sweep_db"] - check["linear_db"]) < 1.5
    # DR9: the ideal loop peaks at 64 to 65 dB over the three tones
    assert 63.5 < min(max(row[index] for row in result["sqnr_db"]) for index in range(3)) < 65.5


@pytest.mark.parametrize("shift_db, fails", [(0.0, False), (-3.01, True), (3.01, True)])
def test_a_factor_of_two_in_noise_fails(shift_db, fails):
    result = made_sweep([60.15 + shift_db, 64.0, 63.5, 50.0])
    if fails:
        with pytest.raises(SizingError, match="linear model"):
            vref.check_sqnr(result)
    else:
        vref.check_sqnr(result)


# NOISE

def test_noise_at_the_largest_input_by_hand():
    result = made_sweep([58.0, 64.0, 63.5, 50.0])
    figures = vref.noise_figures(SKY130, 0.171, result, -3.0)
    cs = data.GROUP_F["sky130"]["integrator"]["ff"]
    power = 4 * 1.380649e-23 * (85 + 273.15) / (cs * 32)
    signal = (10 ** (-3 / 20) * 0.171) ** 2 / 2
    row = figures["corners"]["ff_hot"]
    assert row["snr_db"] == pytest.approx(10 * math.log10(signal / power))
    assert row["sndr_db"] == pytest.approx(noise.combined_db(63.5, row["snr_db"]))
    assert figures["worst"]["corner"] == "ff_hot" and not figures["met"]


@pytest.mark.parametrize("ss, ff, corner", [(0.5e-12, 0.7e-12, "ss_hot"), (0.7e-12, 0.5e-12, "ff_hot")])
def test_noise_worst_corner_in_both_orders(monkeypatch, ss, ff, corner):
    groups = copy.deepcopy(data.GROUP_F)
    groups["sky130"]["integrator"].update(ss=ss, ff=ff)
    monkeypatch.setattr(data, "GROUP_F", groups)
    figures = vref.noise_figures(SKY130, 0.171, made_sweep([58.0, 64.0, 63.5, 50.0]), -3.0)
    assert figures["worst"]["corner"] == corner


# MAKE SIZING

@pytest.mark.parametrize("loop", [Loop(threshold=0.25), Loop(b2=1.0)], ids=["quarter", "b2-one"])
def test_a_failing_proof_prints_the_failure_and_nothing_else(monkeypatch, tmp_path, capsys, loop):
    monkeypatch.setattr(vref, "LOOP", loop)
    out = tmp_path / "sizing.json"
    assert main(["--kit", "sky130", "--runs", str(tmp_path), "--json", str(out), "--note",
                 str(tmp_path / "note.rst")]) == 1
    printed = capsys.readouterr()
    assert printed.out == ""
    assert printed.err.startswith("error: the ideal loop fails its proofs")
    assert not out.exists() and not (tmp_path / "note.rst").exists()


# PART THREE AS A WHOLE

@pytest.mark.parametrize("committed, failures", [(0.171, 0), (0.172, 1)])
def test_part_three_and_its_note(monkeypatch, ideal, committed, failures):
    monkeypatch.setattr(vref, "ideal_sweep", lambda: ideal)
    monkeypatch.setitem(data.VREF_V, "sky130", committed)
    proved = {"quantizer_gain": 1.0, "identity_residual": 0.0, "ntf_error_db": 0.0, "bins": [67], "amplitude": 0.5}
    part = vref.analyse(SKY130, part_two({"ss_hot": 3.56}), proved)
    assert part["allowed_v"] == pytest.approx(0.45 / part["peaks"]["y2"]["vref"])
    assert len(part["failures"]) == failures
    lines = loop_summary("sky130", part)
    assert any("Vref 171.0 mV" in line or "Vref 172.0 mV" in line for line in lines)
    assert any("stretch row: unmet" in line for line in lines)
    text = _env.get_template("sizing_loop.rst.j2").render(modulator=part, cmfb=cmfb.analyse(SKY130, synthetic_corners()),
                                                          kit="sky130")
    assert "**{:.0f} mV**".format(committed * 1e3) in text and "CMFB operating point" in text
