import pytest

from satin_loom.kits import KitError, get_kit
from satin_loom.primitives.abba_pair import PairParams, check, generate, least_width, unit_order
from satin_loom.primitives.params import ParameterError


def pair(**changes):
    values = dict(kit="sky130", polarity="nmos", width=1.0, length=0.35, fingers=4, dummies=1, rows=1)
    values.update(changes)
    return PairParams(**values)


def test_unknown_kit_is_refused():
    with pytest.raises(KitError, match="nokit"):
        check(pair(kit="nokit"))
    with pytest.raises(KitError, match="allowed: sky130, sg13g2"):
        get_kit("nokit")


@pytest.mark.parametrize("kit, polarity, flavour", [
    ("sky130", "nmos", "standard"), ("sky130", "nmos", "lvt"), ("sky130", "pmos", "standard"),
    ("sky130", "pmos", "lvt"), ("sg13g2", "nmos", "standard"), ("sg13g2", "pmos", "standard"),
])
def test_width_and_length_limits(kit, polarity, flavour):
    k = get_kit(kit)
    model = k.device(polarity, flavour)
    least_w, least_l = least_width(k, model), k.min_length(model)
    base = dict(kit=kit, polarity=polarity, flavour=flavour)
    check(pair(width=least_w, length=least_l, **base))
    with pytest.raises(ParameterError, match=r"^width: .* allowed: "):
        check(pair(width=round(least_w - 0.005, 3), length=least_l, **base))
    with pytest.raises(ParameterError, match=r"^length: .* allowed: "):
        check(pair(width=least_w, length=round(least_l - 0.01, 3), **base))
    with pytest.raises(ParameterError, match=r"^width: "):
        check(pair(width=20.005, length=least_l, **base))


@pytest.mark.parametrize("fingers, rows", [(6, 1), (2, 1), (0, 1), (-4, 1), (4, 2), (12, 2), (4.0, 1)])
def test_fingers_that_cannot_form_abba(fingers, rows):
    with pytest.raises(ParameterError, match=r"^fingers: .*ABBA.*allowed: a positive multiple of"):
        check(pair(fingers=fingers, rows=rows))


def test_fingers_at_the_limits():
    check(pair(fingers=4))
    check(pair(fingers=8, rows=2))
    check(pair(fingers=64))
    with pytest.raises(ParameterError, match=r"^fingers: 68 is out of range"):
        check(pair(fingers=68))


@pytest.mark.parametrize("dummies", [-1, 9, 1.5])
def test_dummy_count(dummies):
    with pytest.raises(ParameterError, match=r"^dummies: .*allowed: 0 to 8"):
        check(pair(dummies=dummies))


@pytest.mark.parametrize("rows", [0, 3])
def test_row_count(rows):
    with pytest.raises(ParameterError, match=r"^rows: .*allowed: 1 to 2"):
        check(pair(rows=rows, fingers=12))


def test_other_refusals():
    with pytest.raises(ParameterError, match=r"^polarity: 'xmos'.*allowed: nmos, pmos"):
        check(pair(polarity="xmos"))
    with pytest.raises(ParameterError, match=r"^flavour: 'lvt'.*allowed: standard"):
        check(pair(kit="sg13g2", length=0.13, flavour="lvt"))
    with pytest.raises(ParameterError, match=r"^width: .*off the 0.005 um"):
        check(pair(width=1.0025))
    with pytest.raises(ParameterError, match=r"^width: 'wide' is not a number"):
        check(pair(width="wide"))


def test_refusal_writes_nothing(tmp_path):
    from satin_loom.build import main

    assert main(["--kit", "nokit", "--out", str(tmp_path / "out")]) == 2
    assert not (tmp_path / "out").exists()
    with pytest.raises(ParameterError):
        generate(pair(fingers=6))


def test_unit_order():
    assert unit_order(pair(fingers=4, dummies=1)) == ["DABBAD"]
    assert unit_order(pair(fingers=8, dummies=0)) == ["ABBAABBA"]
    assert unit_order(pair(fingers=8, dummies=2, rows=2)) == ["DDABBADD", "DDABBADD"]


def test_least_width_holds_a_contact():
    assert least_width(get_kit("sky130"), "sky130_fd_pr__nfet_01v8_lvt") == 0.42
    assert least_width(get_kit("sg13g2"), "sg13_lv_nmos") == 0.30


def test_diffusion_beyond_the_latch_up_distance_is_refused():
    # 64 fingers of L = 1 um make rows about 46 um long, so the ring above and below is the nearer one
    generate(pair(width=12.8, length=1.0, fingers=64, rows=2))
    with pytest.raises(ParameterError, match=r"^width: 13.0 um fingers in 2 row\(s\) put diffusion 15.04 um "
                                             r"from the ring's contacts; LU.2 allows under 15.0 um"):
        generate(pair(width=13.0, length=1.0, fingers=64, rows=2))
    with pytest.raises(ParameterError, match=r"LU.a allows under 20.0 um"):
        generate(pair(kit="sg13g2", polarity="pmos", width=20.0, length=1.0, fingers=64, rows=2))
