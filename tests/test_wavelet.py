# ------------------------------------------------------------------------------
# test_wavelet.py: the L2 error, centre frequency and worst pick
# ------------------------------------------------------------------------------
import math

import numpy as np
import pytest

from golif import wavelet

FC_HZ = 20.0
SCALE = wavelet.F_PSI_MARR / FC_HZ
TIME = np.linspace(0.0, 0.4, 4001)


def ideal(mode, delay=0.15, scale=SCALE):
    return wavelet.reference(mode, TIME, delay, scale)


@pytest.mark.parametrize("mode", wavelet.MODES)
def test_response_against_itself_reads_zero(mode):
    error, delay = wavelet.l2_error(TIME, ideal(mode), mode, FC_HZ)
    assert error < 0.05
    assert delay == pytest.approx(0.15, abs=1e-4)


@pytest.mark.parametrize("mode", wavelet.MODES)
def test_gain_does_not_matter(mode):
    assert wavelet.l2_error(TIME, 3.7e-4 * ideal(mode), mode, FC_HZ)[0] < 0.05


@pytest.mark.parametrize("mode", wavelet.MODES)
def test_inverted_response_reads_near_200(mode):
    error, _ = wavelet.l2_error(TIME, -ideal(mode), mode, FC_HZ)
    assert 190.0 < error <= 200.0


@pytest.mark.parametrize("mode", wavelet.MODES)
def test_twice_the_time_scale_is_told_apart(mode):
    error, _ = wavelet.l2_error(TIME, ideal(mode, scale=2.0 * SCALE), mode, FC_HZ)
    assert error > 40.0


def test_modes_are_told_apart():
    assert wavelet.l2_error(TIME, ideal("gauss"), "marr", FC_HZ)[0] > 40.0


def test_known_error_of_a_small_distortion():
    # Adding an orthogonal part of relative size r gives e = sqrt(2 - 2/sqrt(1 + r^2)).
    # The added part is a pulse far from the wavelet, so it can't be traded for a delay.
    base = ideal("marr")
    other = np.exp(-((TIME - 0.35) / SCALE) ** 2 / 2.0)
    ratio = 0.2
    distorted = base / np.linalg.norm(base) + ratio * other / np.linalg.norm(other)
    expected = 100.0 * math.sqrt(2.0 - 2.0 / math.sqrt(1.0 + ratio ** 2))
    assert wavelet.l2_error(TIME, distorted, "marr", FC_HZ)[0] == pytest.approx(expected, rel=0.02)


def test_worst_in_both_orders():
    assert wavelet.worst({"marr": 12.0, "gauss": 9.0}) == ("marr", 12.0)
    assert wavelet.worst({"gauss": 9.0, "marr": 12.0}) == ("marr", 12.0)
    assert wavelet.worst({"marr": 9.0, "gauss": 12.0}) == ("gauss", 12.0)
    assert wavelet.worst({"gauss": 12.0, "marr": 9.0}) == ("gauss", 12.0)


def test_worst_refuses_missing_and_garbled_figures():
    with pytest.raises(ValueError):
        wavelet.worst({})
    with pytest.raises(ValueError):
        wavelet.worst({"marr": float("nan"), "gauss": 3.0})
    with pytest.raises(ValueError):
        wavelet.worst({"marr": "12", "gauss": 3.0})


def test_missing_or_garbled_input_fails():
    response = ideal("marr")
    with pytest.raises(ValueError):
        wavelet.l2_error(TIME[:10], response[:10], "marr", FC_HZ)
    with pytest.raises(ValueError):
        wavelet.l2_error(TIME, response[:-1], "marr", FC_HZ)
    garbled = response.copy()
    garbled[100] = np.nan
    with pytest.raises(ValueError):
        wavelet.l2_error(TIME, garbled, "marr", FC_HZ)
    with pytest.raises(ValueError):
        wavelet.l2_error(TIME[::-1], response, "marr", FC_HZ)
    with pytest.raises(ValueError):
        wavelet.l2_error(TIME, np.zeros_like(TIME), "marr", FC_HZ)
    with pytest.raises(ValueError):
        wavelet.l2_error(TIME, response, "morlet", FC_HZ)
    with pytest.raises(ValueError):
        wavelet.l2_error(TIME, response, "marr", -FC_HZ)


def test_peak_frequency_of_a_resonance():
    # s / (s^2 + s w0/Q + w0^2) peaks exactly at w0
    w0 = 2.0 * math.pi * 37.0
    assert wavelet.peak_frequency([1.0, 0.0], [1.0, w0 / 3.0, w0 ** 2], 1.0, 1000.0) == pytest.approx(37.0, rel=1e-6)


def test_published_base_marr_error():
    # seventh-order base (20) of Zhang, Zhao and Sun, "Design of Programmable
    # Gaussian-Derived Wavelet Filter for Wearable Biomedical Sensor"
    coefficients = np.array([1, 4.4833, 6.1443, 7.6027, 4.1921, 2.6708, 0.5942, 0.226])
    den = wavelet.denominator(coefficients)
    fc = wavelet.peak_frequency(wavelet.numerator("marr", coefficients), den, 0.01, 10.0)
    time = np.linspace(0.0, 40.0, 4000)
    response = wavelet.impulse(wavelet.numerator("marr", coefficients), den, time)
    assert wavelet.l2_error(time, response, "marr", fc)[0] == pytest.approx(16.6, abs=0.2)
