# ---------------------------------------------------------------------------
# test_model.py  known-answer tests of the receiver model
# ---------------------------------------------------------------------------
import dataclasses
import json
import math
from pathlib import Path

import numpy as np
import pytest
from scipy import integrate
from scipy.special import erfc, erfcinv

from hohen_burst import model

CASE = Path(__file__).parent / "cases" / "model_tt.json"


def typical(**changes):
    return dataclasses.replace(model.load_parameters(CASE), **changes)


def single_cursor(**changes):
    """Typical parameters with a pulse that has no ISI and reaches the settled level in one bit."""
    base = model.load_parameters(CASE)
    height = base.pulse_height_mv * base.gain
    return typical(pulse_time_ps=np.array([0.0, 100.0, 200.0]), pulse_mv=np.array([0.0, height, 0.0]), **changes)


# ---- equations ----------------------------------------------------------------------------------

def test_attack_tau_at_both_rates():
    assert model.attack_tau(100.0) == pytest.approx(0.1737, abs=1e-4)
    assert model.attack_tau(200.0) == pytest.approx(2 * model.attack_tau(100.0))


def test_offset_free_sensitivity_matches_erfc():
    parameters = single_cursor()
    sigma_t, threshold_sigma = model.noise_sigmas(parameters)
    found = model.sensitivity(0.5, model.link(parameters), sigma_t, threshold_sigma)
    closed = 2 * math.sqrt(2) * model.total_noise(parameters) * erfcinv(2e-10)
    assert found == pytest.approx(closed, rel=1e-5)
    assert closed == pytest.approx(40.73, abs=0.01)


def test_quadrature_matches_a_direct_integral():
    sigma_t, threshold_sigma, v_dc, s1, s0 = 3.0, 2.0, 4.0, 20.0, -20.0
    weights, nodes = model.gaussian_quadrature(threshold_sigma, 40)
    found = model.ber(v_dc, s1, s0, sigma_t, [weights, weights], [-nodes, nodes])

    def density(n):
        return math.exp(-n * n / (2 * threshold_sigma ** 2)) / (threshold_sigma * math.sqrt(2 * math.pi))

    def integrand(n):
        ones = erfc((s1 - v_dc - n) / (math.sqrt(2) * sigma_t))
        zeros = erfc((v_dc + n - s0) / (math.sqrt(2) * sigma_t))
        return (ones + zeros) / 4 * density(n)

    direct, _ = integrate.quad(integrand, -12 * threshold_sigma, 12 * threshold_sigma, epsabs=0, epsrel=1e-12)
    assert found == pytest.approx(direct, rel=1e-8)


def test_sign_of_beta():
    assert model.threshold_level(0.75, 20.0, -20.0) == pytest.approx(10.0)
    beta = model.beta_of_offset(5.0, 40.0)
    assert beta == pytest.approx(0.375)

    # an input moved up by 5 mV turns zeros into ones, so the zeros' term carries the errors
    v_dc = model.threshold_level(beta, 20.0, -20.0)
    zeros = model.ber(v_dc, 20.0, -20.0, 3.0, [[1.0], [0.0]], [[0.0], [0.0]])
    ones = model.ber(v_dc, 20.0, -20.0, 3.0, [[0.0], [1.0]], [[0.0], [0.0]])
    assert zeros == pytest.approx(erfc(15.0 / (3.0 * math.sqrt(2))) / 4, rel=1e-12)
    assert ones == pytest.approx(erfc(25.0 / (3.0 * math.sqrt(2))) / 4, rel=1e-12)


# ---- Monte Carlo and yield ----------------------------------------------------------------------

def test_zero_sigma_gives_a_yield_of_one():
    parameters = single_cursor(dac_step_mv=0.0, trim_step_mv=0.0, sigma_mv=0.0, slicer_sigma_mv=0.0)
    for name, bits in model.RATES:
        rate = model.analyse_rate(parameters, name, bits, model.draw_residuals(parameters, 1, 2000))
        assert rate.yield_ == 1.0
        assert rate.penalty_db == pytest.approx(0.0, abs=1e-9)


def test_yield_falls_below_one_at_a_tight_specification():
    parameters = single_cursor()
    channel = model.link(parameters)
    sigma_t, threshold_sigma = model.noise_sigmas(parameters)
    offset_free = model.sensitivity(0.5, channel, sigma_t, threshold_sigma)
    betas = model.beta_of_offset(model.draw_residuals(parameters, 1, 2000), channel.main * offset_free)
    chips = model.sensitivities(betas, channel, sigma_t, threshold_sigma).max(axis=1)
    assert model.yield_estimate(chips, offset_free * 1.01) < 0.9


def test_penalty_matches_the_quantile_of_the_worse_slicer():
    parameters = single_cursor(sigma_mv=0.0, slicer_sigma_mv=0.0)
    assert model.residual_sigma(parameters) == pytest.approx(3.45 / 3.7 / math.sqrt(3))
    rate = model.analyse_rate(parameters, "10g", 1, model.draw_residuals(parameters, 1))

    # the worse of two slicers passes at 99.7 % when each stays within the 99.85 % point of |beta - 1/2|
    sigma_t, threshold_sigma = model.noise_sigmas(parameters)
    point = math.sqrt(2) * erfcinv(1 - math.sqrt(0.997))
    expected = model.sensitivity(0.5 - point * rate.sigma_beta, rate.channel, sigma_t, threshold_sigma)
    assert rate.sensitivity_mv == pytest.approx(expected, rel=0.01)
    assert rate.penalty_db == pytest.approx(10 * math.log10(expected / rate.offset_free_mv), rel=0.05)


def test_worse_slicer_is_found_in_both_orders():
    parameters = single_cursor()
    channel = model.link(parameters)
    sigma_t, threshold_sigma = model.noise_sigmas(parameters)
    pair = model.beta_of_offset(np.array([1.2, -0.4]), 40.0)
    worst = model.sensitivity(pair[0], channel, sigma_t, threshold_sigma)
    assert worst > 1.02 * model.sensitivity(pair[1], channel, sigma_t, threshold_sigma)
    assert model.lane_sensitivity(pair, channel, sigma_t, threshold_sigma) == pytest.approx(worst)
    assert model.lane_sensitivity(pair[::-1], channel, sigma_t, threshold_sigma) == pytest.approx(worst)
    chips = model.sensitivities(np.array([pair, pair[::-1]]), channel, sigma_t, threshold_sigma).max(axis=1)
    assert chips == pytest.approx([worst, worst], rel=1e-6)


def test_interpolated_sensitivities_match_solved_ones():
    parameters = typical()
    channel = model.link(parameters)
    sigma_t, threshold_sigma = model.noise_sigmas(parameters)
    betas = 0.5 + 0.02 * np.random.default_rng(3).standard_normal(400)
    found = model.sensitivities(betas, channel, sigma_t, threshold_sigma)
    solved = [model.sensitivity(beta, channel, sigma_t, threshold_sigma) for beta in betas]
    assert found == pytest.approx(solved, rel=2e-5)


def test_sensitivity_at_yield_inverts_the_yield():
    values = np.random.default_rng(5).uniform(40, 50, 1000)
    point = model.sensitivity_at_yield(values, 0.997)
    assert model.yield_estimate(values, point) >= 0.997
    assert model.yield_estimate(values, np.nextafter(point, 0)) < 0.997


def test_calibration_range():
    parameters = typical()
    assert model.full_scale(parameters.dac_step_mv, parameters.dac_zero) == pytest.approx(99.45)
    assert model.summary(parameters)["dac_full_scale_sigma"] == pytest.approx(99.45 / 23.0)
    assert model.coverage(typical(sigma_mv=99.45 / 3, slicer_sigma_mv=0.0)) == pytest.approx(0.9973, abs=1e-4)


# ---- peak-distortion eye ------------------------------------------------------------------------

def test_eye_at_both_rates():
    time = np.arange(0.0, 600.0, 100.0)
    pulse = np.array([0.0, 8.0, 100.0, -20.0, 5.0, 0.0])
    assert model.inner_eye(time, pulse, 100.0, 200.0) == pytest.approx(67.0)
    assert model.inner_eye(time, pulse, 100.0, 300.0) < 0
    half_time, half_pulse = model.half_rate_pulse(time, pulse, 100.0)
    assert model.inner_eye(half_time, half_pulse, 200.0, 300.0) == pytest.approx(80.0 - 8.0 - 5.0)


# ---- parameter files ----------------------------------------------------------------------------

def write_case(tmp_path, change):
    raw = json.loads(CASE.read_text())
    change(raw)
    path = tmp_path / "model.json"
    path.write_text(json.dumps(raw))
    return path


def nan_value(raw):
    raw["pulse"]["slicer_mv"][3] = float("nan")


def short_values(raw):
    raw["pulse"]["slicer_mv"].pop()


def time_back(raw):
    times = raw["pulse"]["time_ps"]
    times[4], times[5] = times[5], times[4]


def no_main_cursor(raw):
    raw["pulse"]["slicer_mv"] = [-value for value in raw["pulse"]["slicer_mv"]]


@pytest.mark.parametrize("change, message", [(nan_value, "not a number"), (short_values, "21 times and 20 values"),
                                             (time_back, "not monotonic"), (no_main_cursor, "no main cursor")])
def test_garbled_pulse_fails(tmp_path, change, message):
    with pytest.raises(model.ModelError, match=message):
        model.load_parameters(write_case(tmp_path, change))
    raw = json.loads(CASE.read_text())
    change(raw)
    with pytest.raises(model.ModelError, match=message):
        model.check_pulse(raw["pulse"]["time_ps"], raw["pulse"]["slicer_mv"])


def test_pulse_is_read_against_its_own_times():
    parameters = model.load_parameters(CASE)
    raw = json.loads(CASE.read_text())
    assert parameters.pulse_time_ps.tolist() == raw["pulse"]["time_ps"]
    assert parameters.pulse_mv.tolist() == raw["pulse"]["slicer_mv"]
    assert model.summary(parameters)["eye_mv"] == pytest.approx(279.0 - 16.0 - 0.9 - 0.1)


@pytest.mark.parametrize("text", ["", "{", "[1, 2]", '{"corner": "tt"}'])
def test_garbled_parameter_file_fails(tmp_path, text):
    path = tmp_path / "model.json"
    path.write_text(text)
    with pytest.raises(model.ModelError):
        model.load_parameters(path)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(model.ModelError, match="no model parameter file"):
        model.load_parameters(tmp_path / "nokit.json")
    with pytest.raises(model.ModelError, match="no model parameter file"):
        model.load_offsets(tmp_path / "nokit.json")


@pytest.mark.parametrize("change", [{"sigma_mv": float("nan")}, {"gain": 0.0}, {"dac_step_mv": -0.78}])
def test_unusable_parameters_fail(change):
    with pytest.raises(model.ModelError):
        model.summary(typical(**change))


def test_field_that_is_not_a_number_fails(tmp_path):
    with pytest.raises(model.ModelError, match="gain is not a finite number"):
        model.load_parameters(write_case(tmp_path, lambda raw: raw.update(gain="high")))
    assert model.main(["yield", str(tmp_path / "nokit.json")]) == 1


# ---- entry points -------------------------------------------------------------------------------

@pytest.mark.parametrize("report, figure", [("budget", "eye_mv = 262"), ("yield", "penalty_10g_db = ")])
def test_reports_print_their_figures(capsys, report, figure):
    assert model.main([report, str(CASE)]) == 0
    assert figure in capsys.readouterr().out
