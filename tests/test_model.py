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


def flat(parameters):
    """The same parameters with no step in any transfer, as an ideal quantiser of zero step would leave."""
    return dataclasses.replace(parameters, dac_transfer_mv={code: 0.0 for code in parameters.dac_transfer_mv},
                               trim_transfer_mv={side: {code: 0.0 for code in transfer}
                                                 for side, transfer in parameters.trim_transfer_mv.items()})


def with_trim_step(parameters, side, code, step):
    """The same parameters with one trim's step into code set to step, the codes above it moved along."""
    transfer = dict(parameters.trim_transfer_mv[side])
    shift = step - (transfer[code] - transfer[code - 1])
    transfer = {key: value + (shift if key >= code else 0.0) for key, value in transfer.items()}
    transfer = {key: value - transfer[parameters.trim_zero] for key, value in transfer.items()}
    return dataclasses.replace(parameters, trim_transfer_mv=parameters.trim_transfer_mv | {side: transfer})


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
    # A slicer input moved up by as much as the detectors move the threshold up decides as if neither moved,
    # and moved down it pays for both.
    parameters = single_cursor()
    channel = model.link(parameters)
    sigma_t, threshold_sigma = model.noise_sigmas(parameters)
    offset_free = model.sensitivity(0.5, channel, sigma_t, threshold_sigma)
    signal = channel.main * offset_free
    mean = model.beta_mean(channel, 0.02)
    up = model.sensitivity(float(model.beta_of_offset(0.02 * signal, signal, mean)), channel, sigma_t, threshold_sigma)
    down = model.sensitivity(float(model.beta_of_offset(-0.02 * signal, signal, mean)), channel, sigma_t,
                             threshold_sigma)
    both = model.sensitivity(0.54, channel, sigma_t, threshold_sigma)
    assert up == pytest.approx(offset_free, rel=1e-9)
    assert down == pytest.approx(both, rel=1e-9)
    assert down > 1.05 * offset_free


def test_threshold_level_and_ber_terms():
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

def test_zero_sigma_leaves_the_threshold_error_alone(monkeypatch):
    parameters = flat(single_cursor(dac_step_mv=0.0, trim_step_mv=0.0, sigma_mv=0.0, slicer_sigma_mv=0.0))
    sigma_t, threshold_sigma = model.noise_sigmas(parameters)
    for name, bits in model.RATES:
        rate = model.analyse_rate(parameters, name, bits, model.draw_residuals(parameters, 1, 2000))
        assert rate.yield_ == 1.0
        assert rate.beta_mean == pytest.approx(0.5 + model.THRESHOLD_ERROR / rate.channel.main)
        shifted = model.sensitivity(rate.beta_mean, rate.channel, sigma_t, threshold_sigma)
        assert rate.sensitivity_mv == pytest.approx(shifted, rel=1e-9)
        assert rate.penalty_db > 0.1
    monkeypatch.setattr(model, "THRESHOLD_ERROR", 0.0)
    rate = model.analyse_rate(parameters, "10g", 1, model.draw_residuals(parameters, 1, 2000))
    assert rate.penalty_db == pytest.approx(0.0, abs=1e-9)


def test_yield_falls_below_one_at_a_tight_specification():
    parameters = single_cursor()
    channel = model.link(parameters)
    sigma_t, threshold_sigma = model.noise_sigmas(parameters)
    offset_free = model.sensitivity(0.5, channel, sigma_t, threshold_sigma)
    betas = model.beta_of_offset(model.draw_residuals(parameters, 1, 2000), channel.main * offset_free)
    chips = model.sensitivities(betas, channel, sigma_t, threshold_sigma).max(axis=1)
    assert model.yield_estimate(chips, offset_free * 1.01) < 0.9


def test_penalty_matches_the_quantile_of_the_worse_slicer(monkeypatch):
    monkeypatch.setattr(model, "THRESHOLD_ERROR", 0.0)
    parameters = single_cursor(sigma_mv=0.0, slicer_sigma_mv=0.0)
    assert model.residual_sigma(parameters) == pytest.approx(3.45 / 3.7 / math.sqrt(3))
    rate = model.analyse_rate(parameters, "10g", 1, model.draw_residuals(parameters, 1))

    # the worse of two slicers passes at 99.7 % when each stays within the 99.85 % point of |beta - 1/2|
    sigma_t, threshold_sigma = model.noise_sigmas(parameters)
    point = math.sqrt(2) * erfcinv(1 - math.sqrt(0.997))
    assert point == pytest.approx(3.1745, abs=1e-4)
    expected = model.sensitivity(0.5 - point * rate.sigma_beta, rate.channel, sigma_t, threshold_sigma)
    assert rate.beta_half_width == pytest.approx(point * rate.sigma_beta, rel=1e-9)
    assert rate.sensitivity_mv == pytest.approx(expected, rel=1e-9)
    assert model.monte_carlo_penalty(rate) == pytest.approx(rate.penalty_db, abs=0.02)


def test_half_width_with_a_moved_mean():
    for mean in (0.03, -0.03):
        width = model.beta_half_width(0.997, mean, 0.01)
        assert model.within(width, mean, 0.01) ** 2 == pytest.approx(0.997, abs=1e-12)
        assert width == pytest.approx(0.03 + 0.01 * math.sqrt(2) * erfcinv(2 * (1 - math.sqrt(0.997))), abs=2e-4)
    assert model.beta_half_width(0.997, 0.0, 0.02) == pytest.approx(2 * model.beta_half_width(0.997, 0.0, 0.01))
    assert model.beta_half_width(0.997 / 0.99, 0.0, 0.01) == math.inf


def test_closed_form_does_not_depend_on_the_seed():
    parameters = typical()
    first, second = model.summary(parameters, seed=1), model.summary(parameters, seed=2)
    assert first["penalty_10g_db"] == second["penalty_10g_db"]
    assert first["penalty_mc_10g_db"] != second["penalty_mc_10g_db"]
    assert first["penalty_mc_10g_db"] == pytest.approx(first["penalty_10g_db"], abs=0.02)
    assert first["yield_mc"] == pytest.approx(first["yield"], abs=1e-3)


def test_closed_form_matches_the_monte_carlo_where_many_chips_fail():
    found = model.summary(with_trim_step(typical(), "odd", 16, 25.0))
    assert found["yield"] == pytest.approx(0.529, abs=0.01)
    assert found["yield_mc"] == pytest.approx(found["yield"], abs=0.01)
    assert found["penalty_mc_10g_db"] == pytest.approx(found["penalty_10g_db"], abs=0.15)


def test_threshold_error_raises_the_penalty(monkeypatch):
    moved = model.summary(typical())["penalty_10g_db"]
    monkeypatch.setattr(model, "THRESHOLD_ERROR", 0.0)
    centred = model.summary(typical())["penalty_10g_db"]
    assert moved > centred + 0.1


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


# ---- measured transfers -------------------------------------------------------------------------

def test_calibration_range_is_the_measured_reach():
    parameters = typical()
    assert model.dac_reach(parameters) == pytest.approx(127 * 0.78)
    assert model.trim_reach(parameters) == pytest.approx(15 * 3.45)
    assert model.summary(parameters)["dac_reach_sigma"] == pytest.approx(127 * 0.78 / 23.0)
    assert model.coverage(typical(sigma_mv=127 * 0.78 / 3, slicer_sigma_mv=0.0)) == pytest.approx(0.9973, abs=1e-4)


def test_a_short_dac_reach_moves_the_figures():
    parameters = typical(sigma_mv=25.9)
    short = dict(parameters.dac_transfer_mv)
    del short[0]
    short[63] = -58.0
    shortened = dataclasses.replace(parameters, dac_transfer_mv=short)
    assert model.dac_reach(shortened) == pytest.approx(58.0)
    found = model.summary(shortened)
    assert found["dac_reach_sigma"] == pytest.approx(58.0 / 25.9)
    assert found["coverage"] == pytest.approx(math.erf(58.0 / 25.9 / math.sqrt(2)), rel=1e-3)
    assert found["penalty_10g_db"] == math.inf and found["yield"] < 0.98


@pytest.mark.parametrize("ends", [(-99.0, 60.0), (-60.0, 99.0)])
def test_reach_takes_the_shorter_end_in_both_orders(ends):
    transfer = {0: ends[0], 128: 0.0, 255: ends[1]}
    assert model.reach(transfer, 128, "test") == pytest.approx(60.0)


def test_largest_step_is_the_measured_gap():
    parameters = typical()
    assert model.dac_step_max(parameters) == pytest.approx(0.78)
    assert model.trim_step_max(parameters) == pytest.approx(3.45)
    gapped = with_trim_step(parameters, "even", 16, 11.0)
    assert model.trim_step_max(gapped) == pytest.approx(11.0)
    assert model.residual_lsb(gapped) == pytest.approx(11.0 / 3.7)
    assert model.residual_lsb(with_trim_step(parameters, "even", 16, 5.5)) == pytest.approx(5.5 / 3.7)


@pytest.mark.parametrize("sides", [("even", "odd"), ("odd", "even")])
def test_worse_trim_is_found_in_both_orders(sides):
    parameters = with_trim_step(with_trim_step(typical(), sides[0], 16, 11.0), sides[1], 8, 8.3)
    assert model.trim_step_max(parameters) == pytest.approx(11.0)
    short = typical()
    short.trim_transfer_mv = short.trim_transfer_mv | {sides[0]: short.trim_transfer_mv[sides[0]] | {23: 10.0, 24: 11.0, 31: 20.0}}
    assert model.trim_reach(short) == pytest.approx(20.0)


def test_residual_is_never_below_the_mean_step():
    parameters = flat(typical(trim_step_mv=1.0))
    assert model.dac_step_max(parameters) == 0.0
    assert model.residual_lsb(parameters) == pytest.approx(0.78)
    assert model.residual_lsb(dataclasses.replace(parameters, trim_step_mv=3.7 * 2)) == pytest.approx(2.0)


def test_a_step_back_counts_as_a_gap():
    assert model.largest_step({127: 0.5, 128: 0.0}, "test") == pytest.approx(0.5)
    with pytest.raises(model.ModelError, match="no two adjacent codes"):
        model.largest_step({0: -99.0, 128: 0.0, 255: 99.0}, "test")


def test_the_trim_gap_raises_the_penalty():
    parameters = typical()
    plain = model.summary(parameters)["penalty_10g_db"]
    gapped = model.summary(with_trim_step(parameters, "odd", 16, 11.0))
    assert gapped["trim_step_max_mv"] == pytest.approx(11.0 / 3.7)
    assert gapped["penalty_10g_db"] > plain + 0.3


def test_transfers_survive_a_round_trip(tmp_path):
    parameters = with_trim_step(typical(), "odd", 16, 11.0)
    model.save_parameters(parameters, tmp_path / "model.json")
    again = model.load_parameters(tmp_path / "model.json")
    assert again.dac_transfer_mv == parameters.dac_transfer_mv
    assert again.trim_transfer_mv == parameters.trim_transfer_mv


def test_a_file_without_transfers_loads_but_gives_no_summary(tmp_path):
    def drop(raw):
        del raw["dac_transfer_mv"], raw["trim_transfer_mv"]

    parameters = model.load_parameters(write_case(tmp_path, drop))
    assert parameters.dac_transfer_mv == {}
    with pytest.raises(model.ModelError, match="DAC transfer"):
        model.summary(parameters)


def drop_zero_code(raw):
    del raw["dac_transfer_mv"]["128"]


def bad_code(raw):
    raw["trim_transfer_mv"]["odd"]["32"] = 1.0


def bad_shift(raw):
    raw["dac_transfer_mv"]["64"] = "low"


def one_trim(raw):
    del raw["trim_transfer_mv"]["odd"]


@pytest.mark.parametrize("change, message", [(drop_zero_code, "zero code 128"), (bad_code, "outside 0 to 31"),
                                             (bad_shift, "not a finite number"), (one_trim, "needs even and odd")])
def test_garbled_transfer_fails(tmp_path, change, message):
    with pytest.raises(model.ModelError, match=message):
        model.load_parameters(write_case(tmp_path, change))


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


@pytest.mark.parametrize("change", [{"sigma_mv": float("nan")}, {"gain": 0.0}, {"dac_step_mv": -0.78},
                                    {"trim_transfer_mv": {}}])
def test_unusable_parameters_fail(change):
    with pytest.raises(model.ModelError):
        model.summary(typical(**change))


def test_field_that_is_not_a_number_fails(tmp_path):
    with pytest.raises(model.ModelError, match="gain is not a finite number"):
        model.load_parameters(write_case(tmp_path, lambda raw: raw.update(gain="high")))
    assert model.main(["yield", str(tmp_path / "nokit.json")]) == 1


# ---- entry points -------------------------------------------------------------------------------

@pytest.mark.parametrize("report, figure", [("budget", "eye_mv = 262"), ("budget", "dac_reach_sigma = 4.307"),
                                            ("yield", "penalty_10g_db = "), ("yield", "trim_step_max_mv = ")])
def test_reports_print_their_figures(capsys, report, figure):
    assert model.main([report, str(CASE)]) == 0
    assert figure in capsys.readouterr().out
