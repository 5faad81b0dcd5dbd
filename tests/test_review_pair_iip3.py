import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "review"))

import pair_iip3  # noqa: E402
import review_sim  # noqa: E402
from review_sim import ReviewError  # noqa: E402


# POWER CONVERSION

def test_minus_30_dbm_in_100_ohm():
    assert pair_iip3.amplitude_from_dbm(-30) == pytest.approx(14.142e-3, rel=1e-4)
    assert pair_iip3.dbm_from_amplitude(14.142136e-3) == pytest.approx(-30, abs=1e-4)


def test_zero_amplitude_fails():
    with pytest.raises(ReviewError):
        pair_iip3.dbm_from_amplitude(0.0)


# TRANSFER FIT

def test_cubic_coefficients():
    x = np.linspace(-0.1, 0.1, 201)
    a1, a3 = pair_iip3.transfer_coefficients(x, -4.0 * x + 20.0 * x ** 3, 0.05)
    assert a1 == pytest.approx(-4.0)
    assert a3 == pytest.approx(20.0)
    assert pair_iip3.iip3_amplitude(a1, a3) == pytest.approx(math.sqrt(4 / 3 * 0.2))


def test_tanh_pair_closed_form():
    thermal = 0.025
    x = np.linspace(-0.1, 0.1, 401)
    a1, a3 = pair_iip3.transfer_coefficients(x, np.tanh(x / (2 * thermal)), 0.02)
    # tanh(u) = u - u^3/3, so the IIP3 amplitude is 4 V_T
    assert pair_iip3.iip3_amplitude(a1, a3) == pytest.approx(4 * thermal, rel=0.01)


@pytest.mark.parametrize("span", [0.1 + 1e-3, 1e-4])
def test_bad_fit_span_fails(span):
    x = np.linspace(-0.1, 0.1, 201)
    with pytest.raises(ReviewError):
        pair_iip3.transfer_coefficients(x, x, span)


def test_one_sided_sweep_fails():
    x = np.linspace(0.0, 0.1, 101)
    with pytest.raises(ReviewError):
        pair_iip3.transfer_coefficients(x, x, 0.05)


def test_empty_curve_fails():
    with pytest.raises(ReviewError):
        pair_iip3.transfer_coefficients(np.array([]), np.array([]), 0.05)


def test_no_cubic_term_fails():
    with pytest.raises(ReviewError):
        pair_iip3.iip3_amplitude(-4.0, 0.0)


def test_small_signal_gain():
    assert pair_iip3.small_signal_gain(10e-3, 1 / 1500, 500) == pytest.approx(3.75)


# TWO TONES

@pytest.mark.parametrize("products", [(0.01, 0.02), (0.02, 0.01)])
def test_two_tone_takes_worse_product(products):
    # the 0.02 product is 34 dB down, so IIP3 = -25 + 17 dBm
    result = pair_iip3.two_tone_iip3(-25, (1.0, 1.0), products)
    assert result == pytest.approx(-25 + 10 * math.log10(1 / 0.02))


def test_two_tone_needs_two_fundamentals():
    with pytest.raises(ReviewError):
        pair_iip3.two_tone_iip3(-25, (1.0,), (0.01,))


def test_zero_product_fails():
    with pytest.raises(ReviewError):
        pair_iip3.two_tone_iip3(-25, (1.0, 1.0), (0.0,))


def test_two_tone_agrees_with_cubic_formula():
    a1, a3 = -4.0, 25.0
    amplitude = pair_iip3.amplitude_from_dbm(-25)
    time_axis = np.arange(2001) * 0.5e-9
    tones = amplitude * (np.cos(2 * np.pi * 10e6 * time_axis) + np.cos(2 * np.pi * 11e6 * time_axis))
    output = a1 * tones + a3 * tones ** 3
    phasors = review_sim.tone_phasors(time_axis, output, (10e6, 11e6, 9e6, 12e6), 1e-6)
    two_tone = pair_iip3.two_tone_iip3(-25, phasors[:2], phasors[2:])
    formula = pair_iip3.dbm_from_amplitude(pair_iip3.iip3_amplitude(a1, a3))
    assert two_tone == pytest.approx(formula, abs=0.2)
