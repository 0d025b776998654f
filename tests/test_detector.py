# ---------------------------------------------------------------------------
# test_detector.py  known-answer tests of the detector bench's measurements
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from hohen_burst import detector, measure
from hohen_burst.stimulus import UI


# ---- attack at either bit time ------------------------------------------------------------------

def charging(tau, bit, level=1, start=1e-9, before=0.35, reach=0.04):
    """A detector that charges with time constant tau during the bits of the 1100 pattern equal to level."""
    pattern = list(detector.ATTACK_PATTERN)
    time = np.arange(0.0, start + (len(pattern) + 2) * bit, 1e-12)
    charged = np.zeros_like(time)
    for index, value in enumerate(pattern):
        if value == level:
            charged += np.clip(time - (start + index * bit), 0.0, bit)
    return time, before + reach * (1 - np.exp(-charged / tau)), start


@pytest.mark.parametrize("bit", [UI, 2 * UI])
def test_attack_tau_is_the_same_at_either_bit_time(bit):
    time, value, start = charging(50e-12, bit)
    assert detector.scaled_attack_tau(time, value, start, 1, bit) == pytest.approx(50e-12, rel=0.02)


def test_attack_tau_at_half_rate_is_not_halved_or_doubled():
    time, value, start = charging(90e-12, 2 * UI, level=0, reach=-0.04)
    tau = detector.scaled_attack_tau(time, value, start, 0, 2 * UI)
    assert tau == pytest.approx(90e-12, rel=0.02)


def test_attack_of_a_detector_that_never_moves_fails():
    time, value, start = charging(50e-12, UI, reach=0.0)
    with pytest.raises(measure.MeasureError):
        detector.scaled_attack_tau(time, value, start, 1, UI)


# ---- droop, hold and drift ----------------------------------------------------------------------

def holding(top_rate, bottom_rate, top=0.45, bottom=0.25, length=10e-9):
    time = np.linspace(0.0, length, 2001)
    return time, top + top_rate * time, bottom + bottom_rate * time


def test_droop_is_the_move_of_the_mean_as_a_share_of_swing():
    time, top, bottom = holding(-2e6, 0.0)
    # the mean falls by 1e6 V/s over 5 ns, 5 mV of a 200 mV swing
    assert detector.droop_pct(time, top, bottom, 2e-9, 7e-9, 0.2) == pytest.approx(2.5, rel=1e-6)


def test_droop_is_a_magnitude_in_both_directions():
    time, top, bottom = holding(0.0, 3e6)
    up = detector.droop_pct(time, top, bottom, 0.0, 4e-9, 0.2)
    time, top, bottom = holding(0.0, -3e6)
    down = detector.droop_pct(time, top, bottom, 0.0, 4e-9, 0.2)
    assert up == pytest.approx(3.0, rel=1e-6) and down == pytest.approx(3.0, rel=1e-6)


def test_opposite_drifts_leave_the_mean_still():
    time, top, bottom = holding(-2e6, 2e6)
    assert detector.droop_pct(time, top, bottom, 0.0, 10e-9, 0.2) == pytest.approx(0.0, abs=1e-9)


def test_droop_fails_without_swing_or_outside_the_run():
    time, top, bottom = holding(-2e6, 0.0)
    with pytest.raises(measure.MeasureError):
        detector.droop_pct(time, top, bottom, 0.0, 5e-9, 0.0)
    with pytest.raises(measure.MeasureError):
        detector.droop_pct(time, top, bottom, 0.0, 20e-9, 0.2)
    top = top.copy()
    top[5] = np.nan
    with pytest.raises(measure.MeasureError):
        detector.droop_pct(time, top, bottom, 0.0, 5e-9, 0.2)


def test_hold_tau_is_the_held_distance_over_the_droop_rate():
    time, top, bottom = holding(-1e6, 4e5)
    # 0.1 V held above 0.35 V falling at 1e6 V/s, and 0.1 V below rising at 4e5 V/s
    assert detector.hold_tau(time, top, 0.0, 10e-9, 0.35) == pytest.approx(100e-9, rel=1e-3)
    assert detector.hold_tau(time, bottom, 0.0, 10e-9, 0.35) == pytest.approx(250e-9, rel=1e-3)


def test_hold_tau_of_the_faster_droop_is_the_smaller_in_both_orders():
    time, top, bottom = holding(-1e6, 4e5)
    taus = [detector.hold_tau(time, trace, 0.0, 10e-9, 0.35) for trace in (top, bottom)]
    assert min(taus) == pytest.approx(100e-9, rel=1e-3)
    assert min(taus[::-1]) == pytest.approx(100e-9, rel=1e-3)


def test_hold_tau_fails_on_a_detector_at_the_middle_level():
    time = np.linspace(0.0, 10e-9, 101)
    with pytest.raises(measure.MeasureError):
        detector.hold_tau(time, np.full_like(time, 0.35), 0.0, 10e-9, 0.35)


def test_drift_rate_is_the_slope_and_rejects_a_window_outside():
    time, top, _ = holding(-3e6, 0.0)
    assert detector.drift_rate(time, top, 1e-9, 9e-9) == pytest.approx(-3e6, rel=1e-6)
    with pytest.raises(measure.MeasureError):
        detector.drift_rate(time, top, 5e-9, 12e-9)
    with pytest.raises(measure.MeasureError):
        detector.drift_rate(time, top, 5e-9, 4e-9)


def test_longest_burst_from_the_drift_rate():
    # 2 % of 200 mV is 4 mV, reached after 4 us at 1 mV/us, which is 40000 bits of 100 ps
    assert detector.longest_burst_bits(0.2, -1e3, UI) == pytest.approx(40000, rel=1e-9)
    assert detector.longest_burst_bits(0.2, 1e3, 2 * UI) == pytest.approx(20000, rel=1e-9)
    with pytest.raises(measure.MeasureError):
        detector.longest_burst_bits(0.0, 1e3, UI)


# ---- settled reset and control windows ----------------------------------------------------------

def test_reset_residue_is_the_last_change_of_either_detector():
    time = np.linspace(0.0, 4e-9, 401)
    top = 0.34 + 0.01 * np.exp(-time / 0.5e-9)
    bottom = 0.346 - 0.02 * np.exp(-time / 1e-9)
    ends = [1e-9, 2e-9, 3e-9]
    expected = 0.02 * (np.exp(-2) - np.exp(-3))
    assert detector.reset_residue(time, top, bottom, ends) == pytest.approx(expected, rel=1e-3)
    assert detector.reset_residue(time, bottom, top, ends) == pytest.approx(expected, rel=1e-3)
    with pytest.raises(measure.MeasureError):
        detector.reset_residue(time, top, bottom, [1e-9])


def test_controls_reset_bits_two_to_thirteen_and_hold_from_the_data():
    reset, hold = detector.controls([0, 2], 40, 48)
    assert [index for index, level in enumerate(reset) if level] == list(range(2, 14)) + list(range(34, 46))
    assert hold.index(1) == 40 and all(hold[40:])


def test_control_pwl_switches_on_the_bit_grid():
    times, values = detector.control_pwl([0, 0, 1, 1, 0], 100e-12, 1e-9)
    assert values == [0, 0, 1, 1, 0]
    assert times[1:] == pytest.approx([1.19e-9, 1.21e-9, 1.39e-9, 1.41e-9])


def test_reset_from_the_dc_point_ends_a_window_gap_ahead_of_the_grid():
    times, values = detector.released_reset([0, 0, 1, 1, 0], 100e-12, 0.3e-9)
    gap = detector.WORD_BITS - detector.RESET_BITS[1]
    assert values == [1, 1, 0, 0, 1, 1, 0]
    assert times[0] == 0.0 and times[1:3] == pytest.approx([0.09e-9, 0.11e-9])
    assert 0.3e-9 - (times[1] + times[2]) / 2 == pytest.approx(gap * 100e-12)
    assert times[3:] == pytest.approx([0.49e-9, 0.51e-9, 0.69e-9, 0.71e-9])
    with pytest.raises(detector.DetectorError):
        detector.released_reset([0, 1], 100e-12, 0.2e-9)
