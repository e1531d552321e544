import math

import numpy as np
import pytest

from satin_loom.model import ModelError, ProofError
from satin_loom.model import proofs
from satin_loom.model.loop import Loop, quantize, run, tones
from satin_loom.model.spectrum import linear_sqnr_db, sqnr_db
from satin_loom.model.sweep import sweep

SAMPLES = 65536
OSR = 32
BINS = (67, 331, 853)
RIGHT = Loop()
QUARTER = Loop(threshold=0.25)  # thresholds at plus and minus Vref/4
SINGLE_B2 = Loop(b2=1.0)


# QUANTIZER GAIN

def test_quantizer_levels():
    assert quantize(RIGHT, [-0.6, -0.5, -0.4, 0.0, 0.49, 0.5, 2.0]).tolist() == [-1, -1, 0, 0, 0, 1, 1]


@pytest.mark.parametrize("loop, gain", [(RIGHT, 1.0), (QUARTER, 8 / 7)])
def test_static_gain_by_hand(loop, gain):
    # y2 uniform over plus and minus 1.5: E[v^2] = (1.5 - t) / 1.5, E[v y2] = (1.5^2 - t^2) / 3
    t = loop.threshold
    assert gain == pytest.approx(((1.5 - t) / 1.5) / ((1.5 ** 2 - t ** 2) / 3), abs=1e-15)
    assert proofs.quantizer_gain(loop) == pytest.approx(gain, abs=1e-12)


def test_least_squares_slope_is_not_the_gain():
    # E[v y2] / E[y2^2] over the same range: (1.5^2 - 0.5^2) / 3 / (1.5^2 / 3) = 8/9 for the right
    # quantizer and 0.97 for thresholds at Vref/4 (DR26); the proof takes E[v^2] / E[v y2]
    slope = lambda t: ((1.5 ** 2 - t ** 2) / 3) / (1.5 ** 2 / 3)
    assert slope(0.5) == pytest.approx(8 / 9)
    assert slope(0.25) == pytest.approx(0.972, abs=1e-3)
    assert abs(proofs.quantizer_gain(RIGHT) - 1) < abs(slope(0.5) - 1)


# PROOFS

def test_the_right_loop_passes_both_proofs():
    figures = proofs.prove(RIGHT, 0.5, BINS, SAMPLES, OSR)
    assert figures["quantizer_gain"] == pytest.approx(1, abs=1e-12)
    assert figures["identity_residual"] < 1e-12
    assert figures["ntf_error_db"] < 1e-6


def test_thresholds_at_a_quarter_fail_every_proof():
    with pytest.raises(ProofError) as caught:
        proofs.prove(QUARTER, 0.5, BINS, SAMPLES, OSR)
    text = str(caught.value)
    assert "1.142857142857" in text
    assert "q[n] - 2 q[n-1]" in text
    assert "in-band NTF" in text


def test_b2_of_one_fails_the_identity():
    # with k = 1 the NTF is (1 - z^-1)^2 / (1 - z^-1 + z^-2), 0.084 dB off at the band edge, so the
    # NTF comparison alone passes it and the identity catches it
    with pytest.raises(ProofError) as caught:
        proofs.prove(SINGLE_B2, 0.1, BINS, SAMPLES, OSR)
    text = str(caught.value)
    assert "q[n] - 2 q[n-1]" in text and "quantizer gain" not in text and "in-band NTF" not in text


def test_b2_of_one_ntf_by_hand():
    u = tones([0.1], [331], SAMPLES)
    result = run(SINGLE_B2, u)
    z = np.exp(-1j * math.pi / OSR)
    by_hand = -20 * math.log10(abs(1 - z + z ** 2))
    assert by_hand == pytest.approx(0.084, abs=1e-3)
    assert proofs.ntf_error_db(u, result, 1.0, OSR) == pytest.approx(by_hand, abs=1e-6)


GOOD = {"quantizer_gain": 1.0, "identity_residual": 0.0, "ntf_error_db": 0.0}


@pytest.mark.parametrize("key, value, fails", [
    ("quantizer_gain", 1 + 0.9e-9, False), ("quantizer_gain", 1 + 1.1e-9, True), ("quantizer_gain", 1 - 1.1e-9, True),
    ("identity_residual", 0.9e-9, False), ("identity_residual", 1.1e-9, True),
    ("ntf_error_db", 0.099, False), ("ntf_error_db", 0.101, True),
    ("quantizer_gain", math.nan, True), ("ntf_error_db", math.nan, True),
])
def test_each_bound(key, value, fails):
    assert bool(proofs.judge(dict(GOOD, **{key: value}))) == fails


@pytest.mark.filterwarnings("ignore::RuntimeWarning")
def test_an_overflowing_loop_makes_no_proof():
    with pytest.raises(ProofError, match="finite"):
        proofs.prove(Loop(a1=1e300, a2=1e300), 1.0, BINS, SAMPLES, OSR)


# LOOP INPUTS

@pytest.mark.parametrize("field, value", [("b2", 0), ("a1", -1), ("threshold", 1.0), ("b1", math.nan),
                                          ("a2", "1")])
def test_bad_coefficients_fail(field, value):
    with pytest.raises(ModelError):
        Loop(**{field: value})


@pytest.mark.parametrize("inputs", [np.zeros((2, 2)), np.full((1, 8), np.nan), np.zeros((1, 2, 3))])
def test_bad_inputs_fail(inputs):
    with pytest.raises(ModelError):
        run(RIGHT, inputs)


@pytest.mark.parametrize("bins", [[0], [SAMPLES // 2], [12.5]])
def test_bad_tones_fail(bins):
    with pytest.raises(ModelError):
        tones([0.5], bins, SAMPLES)


# SPECTRUM

def test_sqnr_of_a_sine_in_white_noise_by_hand():
    # a sine of 0.5 over uniform noise of variance 1e-6: the band keeps bins 2 to 1024 less the
    # tone's 7, of 32768; the estimate spreads by about 0.2 dB over 1016 bins, a factor 2 is 3 dB
    rng = np.random.default_rng(20261221)
    n = np.arange(SAMPLES)
    v = 0.5 * np.sin(2 * np.pi * 331 * n / SAMPLES) + rng.uniform(-1, 1, SAMPLES) * math.sqrt(3e-6)
    by_hand = 10 * math.log10(0.5 ** 2 / 2 / (1e-6 * (1023 - 7) / (SAMPLES / 2)))
    assert sqnr_db(v, [331], OSR)[0] == pytest.approx(by_hand, abs=0.5)


def test_sqnr_refuses_a_tone_outside_the_band():
    with pytest.raises(ModelError):
        sqnr_db(np.ones((1, SAMPLES)), [1022], OSR)


def test_linear_sqnr_against_equation_2_48():
    # P = pi^4 sigma^2 / (5 OSR^5) with sigma^2 = 1/12; at OSR 32 the two agree to 0.01 dB
    power = math.pi ** 4 / 12 / (5 * OSR ** 5)
    approximate = 10 * math.log10(0.5 ** 2 / 2 / power)
    assert approximate == pytest.approx(64.1, abs=0.1)
    assert linear_sqnr_db(0.5, OSR) == pytest.approx(approximate, abs=0.01)
    assert linear_sqnr_db(0.5, OSR, step=2.0) == pytest.approx(approximate - 20 * math.log10(2), abs=0.01)


# SWEEP

def test_sweep_of_the_right_loop():
    result = sweep(RIGHT, [-10.0, -3.0], BINS, SAMPLES, OSR)
    assert len(result["sqnr_db"]) == 2 and len(result["sqnr_db"][0]) == 3
    # the plan's own run: 2.36 and 2.58 Vref at -3 dBFS (architecture, the loop)
    assert max(result["peak_y1"][1]) == pytest.approx(2.38, abs=0.05)
    assert max(result["peak_y2"][1]) == pytest.approx(2.6, abs=0.1)
    assert 62 < min(result["sqnr_db"][1]) < 65


@pytest.mark.parametrize("amplitudes", [[0.5], [math.nan], []])
def test_sweep_refuses_bad_amplitudes(amplitudes):
    with pytest.raises(ModelError):
        sweep(RIGHT, amplitudes, BINS, 4096, OSR)
