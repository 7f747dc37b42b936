import math
from pathlib import Path

import numpy as np
import pytest

from viodemod import model

CASES = Path(__file__).parent / "cases"
U_T = model.thermal_voltage(27.0)


# GAIN LAW

def test_thermal_voltage_at_27_c():
    assert U_T == pytest.approx(25.865e-3, rel=1e-4)


def test_gate_amplitude_divides_half_the_peak():
    assert model.gate_amplitude(0.2, 1.0, 1.0) == pytest.approx(0.05)
    assert model.gate_amplitude(0.2, 500e-15, 55e-15) == pytest.approx(0.1 * 500 / 555)


@pytest.mark.parametrize("x, value", [
    (1.0, 1.266065878),
    (2.0, 2.279585302),
    (10.0, 2815.716628),
])
def test_tabulated_bessel_values(x, value):
    # I0 from Abramowitz and Stegun, Handbook of Mathematical Functions, table 9.8
    slope = 2.5
    assert model.current_ratio(x * slope * U_T, slope, 1.0, U_T) == pytest.approx(value, rel=1e-8)
    assert model.current_ratio(x * slope * U_T, slope, 0.5, U_T) == pytest.approx(math.sqrt(value), rel=1e-8)


def test_small_amplitude_limit():
    slope = 3.0
    a_g = 0.02 * slope * U_T
    rise = model.current_ratio(a_g, slope, 1.0, U_T) - 1
    assert rise == pytest.approx(a_g ** 2 / (4 * (slope * U_T) ** 2), rel=1e-3)


def test_bounds_in_the_small_amplitude_limit():
    n = 1.3
    a_g = 0.02 * n * U_T
    assert model.sources_free(a_g, n, U_T) - 1 == pytest.approx(
        a_g ** 2 / (4 * (n * (1 + n) * U_T) ** 2), rel=1e-3)
    assert model.sources_held(a_g, n, U_T) - 1 == pytest.approx(
        a_g ** 2 / (4 * n ** 2 * (1 + n) * U_T ** 2), rel=1e-3)


def test_log_slope_against_a_difference():
    a_g, step = 0.09, 1e-6
    for slope, exponent in ((3.0, 0.6), (1.5, 1.0)):
        upper = math.log(model.current_ratio(a_g + step, slope, exponent, U_T))
        lower = math.log(model.current_ratio(a_g - step, slope, exponent, U_T))
        assert model.log_slope(a_g, slope, exponent, U_T) == pytest.approx(
            (upper - lower) / (2 * step), rel=1e-6)


def test_fit_recovers_the_law():
    a_g = model.gate_amplitude(np.array([0.2, 0.6]), 500e-15, 55e-15)
    ratios = model.current_ratio(a_g, 3.0, 0.6, U_T)
    assert model.fit_law(a_g, ratios, U_T) == pytest.approx((3.0, 0.6), rel=1e-6)
    slope, exponent = model.fit_law(a_g, model.current_ratio(a_g, 4.2, 1.0, U_T), U_T, exponent=1.0)
    assert (slope, exponent) == pytest.approx((4.2, 1.0), rel=1e-6)


def test_fit_needs_two_amplitudes_and_a_rise():
    with pytest.raises(ValueError, match="at least 2"):
        model.fit_law([0.09], [1.2], U_T)
    with pytest.raises(ValueError, match="above I_B"):
        model.fit_law([0.09, 0.27], [0.9, 3.0], U_T)


# EYE AND NOISE

def test_eye_in_the_small_amplitude_limit():
    # ln(I) = a_g^2 / (4 m^2 U_T^2), so the eye is V_A a_g^2 MI / (m U_T)^2
    slope, a_g, mi = 3.0, 1e-3, 0.01
    assert model.eye(a_g, mi, 1.6, slope, 1.0, U_T) == pytest.approx(
        1.6 * a_g ** 2 * mi / (slope * U_T) ** 2, rel=1e-4)


def test_eye_grows_with_mi_and_amplitude():
    tt = model.Model.from_file(CASES / "model_tt.toml")
    assert tt.eye(0.2, 0.03) == pytest.approx(3 * tt.eye(0.2, 0.01))
    assert tt.gain_per_pct(0.6) > tt.gain_per_pct(0.2) > 0


def test_noise_adds_in_quadrature():
    assert model.input_noise(3e-3, 4e-3) == pytest.approx(5e-3)


# BIT-ERROR RATE

def test_q_function_tabulated():
    assert model.q_function(0.0) == pytest.approx(0.5)
    assert model.q_function(3.0) == pytest.approx(1.349898032e-3, rel=1e-8)


def test_closed_form_for_a_known_eye():
    assert model.bit_error_rate(6e-3, 0.0, 1e-3) == pytest.approx(1.349898032e-3, rel=1e-8)
    # an offset of one sigma leaves 2 and 4 sigma to the two symbols
    expected = (2.275013195e-2 + 3.167124183e-5) / 2
    assert model.bit_error_rate(6e-3, 1e-3, 1e-3) == pytest.approx(expected, rel=1e-8)
    assert model.bit_error_rate(6e-3, -1e-3, 1e-3) == pytest.approx(expected, rel=1e-8)


@pytest.mark.parametrize("offset", [0.0, 1e-3])
def test_monte_carlo_agrees_with_closed_form(offset):
    bits = 1_000_000
    rate = model.bit_error_rate(6e-3, offset, 1e-3)
    errors = model.simulated_errors(6e-3, offset, 1e-3, bits, seed=20261224)
    low, high = model.error_band(rate, bits)
    assert low <= errors <= high
    assert model.simulated_errors(6e-3, offset, 1e-3, bits, seed=20261224) == errors


def test_monte_carlo_catches_half_the_sigma():
    bits = 1_000_000
    errors = model.simulated_errors(6e-3, 0.0, 2e-3, bits, seed=7)
    low, high = model.error_band(model.bit_error_rate(6e-3, 0.0, 1e-3), bits)
    assert not low <= errors <= high


def test_mean_rate_over_the_offset_spread():
    from scipy import integrate, stats
    eye_height, offset_sigma, sigma = 8e-3, 1.5e-3, 1e-3
    averaged, _ = integrate.quad(
        lambda offset: model.bit_error_rate(eye_height, offset, sigma)
        * stats.norm.pdf(offset, scale=offset_sigma), -10 * offset_sigma, 10 * offset_sigma)
    assert model.mean_bit_error_rate(eye_height, offset_sigma, sigma) == pytest.approx(averaged, rel=1e-6)
    assert model.mean_bit_error_rate(eye_height, 0.0, sigma) == pytest.approx(
        model.bit_error_rate(eye_height, 0.0, sigma))


def test_model_rate_uses_the_combined_noise():
    tt = model.Model.from_file(CASES / "model_tt.toml")
    assert tt.sigma == pytest.approx(math.hypot(1.197e-3, 0.38e-3))
    assert tt.bit_error_rate(0.2, 0.01, 1e-3) == pytest.approx(
        model.bit_error_rate(tt.eye(0.2, 0.01), 1e-3, tt.sigma))
    assert tt.mean_bit_error_rate(0.2, 0.01) == pytest.approx(
        model.mean_bit_error_rate(tt.eye(0.2, 0.01), 2e-3, tt.sigma))


# PARAMETER FILES

def test_parameter_file_is_read_and_fitted():
    tt = model.Model.from_file(CASES / "model_tt.toml")
    assert tt.corner == "tt"
    assert (tt.slope, tt.exponent) == pytest.approx((3.0, 0.6), rel=1e-3)
    assert tt.current_ratio(0.2) == pytest.approx(1.20604, rel=1e-5)
    held, free = tt.bounds(0.2)
    assert held > free > 1


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="absent.toml"):
        model.read_parameters(tmp_path / "absent.toml")


def test_missing_key_fails():
    with pytest.raises(KeyError, match=r"model_missing_key.toml: no \[detector\] early_voltage_v"):
        model.read_parameters(CASES / "model_missing_key.toml")


def test_garbled_file_fails():
    with pytest.raises(ValueError, match="model_garbled.toml: unreadable TOML"):
        model.read_parameters(CASES / "model_garbled.toml")


@pytest.mark.parametrize("old, new, error", [
    ("early_voltage_v = 1.6", 'early_voltage_v = "1.6"', r"\[detector\] early_voltage_v is not a finite number"),
    ("early_voltage_v = 1.6", "early_voltage_v = nan", r"\[detector\] early_voltage_v is not a finite number"),
    ("detector_noise_mv = 1.197", "detector_noise_mv = -1.197", r"\[noise\] detector_noise_mv must be positive"),
    ("current_ratios = [1.20604, 3.28903]", "current_ratios = [1.20604]", r"\[detector\] current_ratios needs"),
    ("current_ratios = [1.20604, 3.28903]", "current_ratios = [0.9, 3.28903]", r"\[detector\] current_ratios: "),
    ('name = "tt"', "name = 3", r"\[corner\] name is not a name"),
])
def test_bad_value_names_file_and_key(tmp_path, old, new, error):
    text = (CASES / "model_tt.toml").read_text()
    assert old in text
    path = tmp_path / "bad.toml"
    path.write_text(text.replace(old, new))
    with pytest.raises(ValueError, match="bad.toml: " + error):
        model.Model.from_file(path)


def test_fit_at_a_bound_fails():
    u_t = model.thermal_voltage(300.0)
    a_g = np.array([0.09, 0.27])
    ratios = model.current_ratio(a_g, 3.0, 1.0, u_t) ** 3.0
    with pytest.raises(ValueError, match="bound|unfitted"):
        model.fit_law(a_g, ratios, u_t)
