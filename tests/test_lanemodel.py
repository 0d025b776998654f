# ---------------------------------------------------------------------------
# test_lanemodel.py  known answers of the word-level lane model
# ---------------------------------------------------------------------------
import dataclasses
import math
from pathlib import Path

import pytest

from hohen_burst import model
from hohen_burst.lanemodel import (SPARE_MV, VSS_MV, LaneModel, LaneModelError, Requests, cursors, dac_shifts, inverse_code,
                                  needed_codes, residual_lsb, trim_shifts)
from hohen_burst.stimulus import WORD_BITS

CASE = Path(__file__).resolve().parent / "cases" / "model_tt.json"


@pytest.fixture
def quiet():
    parameters = model.load_parameters(CASE)
    return dataclasses.replace(parameters, tia_noise_mv=0.0, chain_noise_mv=0.0)


def started(parameters, offsets, por_bit=0):
    """A lane whose detectors two reset windows have brought from VSS to the dark level."""
    lane = LaneModel(parameters, offsets, por_bit=por_bit)
    lane.start()
    lane.edge(Requests(pdrstreq=1))
    lane.edge(Requests(pdrstreq=1))
    return lane


def decisions(parameters, offsets, requests, words=3, por_bit=0):
    lane = started(parameters, offsets, por_bit)
    found = []
    for _ in range(words):
        _, (even, odd) = lane.edge(requests)
        found.append(even + odd)
    return lane, found


# ---- DAC sense at dark ------------------------------------------------------------------------------

@pytest.mark.parametrize("code, level", [(129, 1), (127, 0)])
def test_dac_sense_at_dark(quiet, code, level):
    _, found = decisions(quiet, model.Offsets(0.0, 0.0, 0.0), Requests(dac=code))
    assert found[-1] == [level] * 16


@pytest.mark.parametrize("code, level", [(128, 1), (117, 0)])
def test_pad_offset_of_ten_steps(quiet, code, level):
    offsets = model.Offsets(10 * quiet.dac_step_mv, 0.0, 0.0)
    _, found = decisions(quiet, offsets, Requests(dac=code))
    assert found[-1] == [level] * 16


def test_trims_act_on_their_own_slicer(quiet):
    offsets = model.Offsets(0.0, 5.0, -5.0)
    _, found = decisions(quiet, offsets, Requests(trime=14, trimo=18))
    assert found[-1] == [0] * 8 + [1] * 8


# ---- pipeline and word clock ------------------------------------------------------------------------

def test_code_reaches_the_slicers_four_bits_before_the_next_edge(quiet):
    lane = started(quiet, model.Offsets(0.0, 0.0, 0.0))
    lane.edge(Requests(dac=127))
    _, before = lane.edge(Requests(dac=129))
    _, (even, odd) = lane.edge(Requests(dac=129))
    assert before == ([0] * 8, [0] * 8)
    assert even == [0] * 4 + [1] * 4 and odd == [0] * 4 + [1] * 4


@pytest.mark.parametrize("latency", [0, 11, 12])
def test_word_read_at_an_edge_ends_the_read_latency_before_it(quiet, latency):
    lane = LaneModel(quiet, model.Offsets(0.0, 0.0, 0.0), read_latency=latency)
    lane.start()
    for _ in range(2):
        lane.edge(Requests(pdrstreq=1))
    mark = lane.edges[-1] + 37
    lane.add_burst(mark - 30, [0] * 30 + [1] + [0] * 30, 400.0)
    words = [lane.edge(Requests())[1] for _ in range(5)]
    seen = []
    for index, (even, odd) in enumerate(words):
        stream = [bit for pair in zip(even, odd) for bit in pair]
        start = lane.edges[index + 3] - latency - WORD_BITS
        seen += [start + position for position, bit in enumerate(stream) if bit and abs(start + position - mark) < 24]
    assert seen == [mark]


def test_slip_lengthens_its_own_word(quiet):
    lane = LaneModel(quiet, model.Offsets(0.0, 0.0, 0.0), por_bit=8)
    lane.start()
    periods = [lane.edge(Requests(slip=slip))[0] for slip in (1, 0, 0)]
    assert lane.edges[0] == 24
    assert periods == [18, 16, 16]


def test_reset_window_and_hold(quiet):
    lane = LaneModel(quiet, model.Offsets(0.0, 0.0, 0.0))
    lane.start()
    for requests in (Requests(pdrstreq=1), Requests(pdholdreq=1), Requests(), Requests()):
        lane.edge(requests)
    first = lane.edges[1]
    assert list(lane.reset[first:first + 16]) == [False] * 2 + [True] * 12 + [False] * 2
    assert not lane.hold[lane.edges[2] - 1] and lane.hold[lane.edges[2]] and lane.hold[lane.edges[3] + 5]


# ---- detectors, HALF and idle ----------------------------------------------------------------------

def test_hold_nodes_start_at_vss(quiet):
    lane = LaneModel(quiet, model.Offsets(0.0, 0.0, 0.0))
    lane.start()
    assert lane.bottom == pytest.approx(VSS_MV)
    assert lane.threshold_mv[lane.edges[0] - 1] == pytest.approx(VSS_MV / 2, abs=1.0)
    lane.edge(Requests(pdrstreq=1))
    lane.edge(Requests())
    assert lane.threshold_mv[lane.edges[1] + 5] == pytest.approx(0.0, abs=1e-9)


def test_half_rising_shares_charge_with_the_spare_at_vtt(quiet):
    lane = started(quiet, model.Offsets(0.0, 0.0, 0.0))
    lane.edge(Requests(pdholdreq=1))
    lane.top, lane.bottom = 40.0, -40.0
    lane.edge(Requests(half=1))
    lane.edge(Requests(half=1))
    assert lane.top == pytest.approx((40.0 + SPARE_MV) / 2) and lane.bottom == pytest.approx((-40.0 + SPARE_MV) / 2)
    lane.edge(Requests(half=0))
    lane.edge(Requests(half=0))
    assert lane.bottom == pytest.approx((-40.0 + SPARE_MV) / 2)


def test_reset_needs_the_lane_awake(quiet):
    lane = LaneModel(quiet, model.Offsets(0.0, 0.0, 0.0))
    lane.start()
    for _ in range(3):
        lane.edge(Requests(idle=1, pdrstreq=1))
    assert lane.bottom == pytest.approx(VSS_MV)
    for _ in range(4):
        lane.edge(Requests(pdrstreq=1))
    assert lane.bottom == pytest.approx(0.0)


def test_clock_follows_half(quiet):
    lane = started(quiet, model.Offsets(0.0, 0.0, 0.0))
    lane.edge(Requests(half=1))
    assert lane.rate(lane.edges[-2] - 5) == 10 and lane.rate(lane.edges[-1] - 3) == 5


def test_attack_a_bit_is_the_same_at_both_speeds(quiet):
    lane = LaneModel(quiet, model.Offsets(0.0, 0.0, 0.0))
    assert lane._attack(5, 1) == pytest.approx(lane._attack(10, 0))
    assert lane._attack(10, 1) == pytest.approx(1 - math.sqrt(1 - lane._attack(10, 0)))


@pytest.mark.parametrize("rate, clock, placed", [(5, 10, [1, 1, 0, 0, 1, 1]), (10, 5, [1, 1, 0]), (10, 10, [1, 0, 1])])
def test_burst_on_a_clock_of_another_rate(quiet, rate, clock, placed):
    lane = started(quiet, model.Offsets(0.0, 0.0, 0.0))
    lane.edge(Requests(half=int(clock == 5)))
    start = lane.edges[-1] + WORD_BITS
    lane.add_burst(start, [1, 0, 1, 0, 0, 1][:6 if rate == 10 else 3], 80.0, rate)
    assert list(lane.pad_mv[start:start + len(placed)] > 0) == [bool(bit) for bit in placed]


def test_odd_por_release_is_refused(quiet):
    with pytest.raises(LaneModelError):
        LaneModel(quiet, model.Offsets(0.0, 0.0, 0.0), por_bit=3)


def test_cursors_hold_the_dc_gain(quiet):
    for rate in (10, 5):
        assert sum(cursors(quiet, rate)) == pytest.approx(quiet.gain, rel=0.02)


# ---- residual ---------------------------------------------------------------------------------------

def test_residual_of_each_slicer(quiet):
    offsets = model.Offsets(2 * quiet.dac_step_mv, quiet.trim_step_mv, -quiet.trim_step_mv)
    assert residual_lsb(quiet, offsets, 126, 15, "even") == pytest.approx(0.0, abs=1e-9)
    assert residual_lsb(quiet, offsets, 126, 17, "odd") == pytest.approx(0.0, abs=1e-9)
    odd_left = residual_lsb(quiet, offsets, 126, 15, "odd")
    assert odd_left == pytest.approx(2 * quiet.trim_step_mv / quiet.gain / quiet.dac_step_mv)


# ---- measured transfers -----------------------------------------------------------------------------

def gapped(parameters, gap_mv=11.0):
    """Both trims with an extra gap from code 15 to 16, and a DAC half again as steep above its zero."""
    step = parameters.trim_step_mv
    trim = {0: -16 * step, 15: -step - gap_mv, 16: 0.0, 31: 15 * step}
    dac = {0: -128 * parameters.dac_step_mv, 128: 0.0, 255: 1.5 * 127 * parameters.dac_step_mv}
    return dataclasses.replace(parameters, dac_transfer_mv=dac, trim_transfer_mv={"even": trim, "odd": dict(trim)})


def test_shift_tables_follow_the_measured_codes(quiet):
    shifted = gapped(quiet)
    trims = trim_shifts(shifted, "even")
    assert trims[16] - trims[15] == pytest.approx(quiet.trim_step_mv + 11.0)
    assert trims[31] - trims[30] == pytest.approx(quiet.trim_step_mv)
    dac = dac_shifts(shifted)
    assert dac[129] - dac[128] == pytest.approx(1.5 * quiet.dac_step_mv)
    assert dac[128] - dac[127] == pytest.approx(quiet.dac_step_mv)


def test_without_transfers_the_mean_step_stands(quiet):
    plain = dataclasses.replace(quiet, dac_transfer_mv={}, trim_transfer_mv={})
    assert trim_shifts(plain, "odd")[20] == pytest.approx(4 * quiet.trim_step_mv)
    assert dac_shifts(plain)[100] == pytest.approx(-28 * quiet.dac_step_mv)


def test_inverse_code_in_range_and_beyond_either_end():
    shifts = [-4.0, -2.0, 0.0, 3.0]
    assert inverse_code(shifts, 1.5) == pytest.approx(2.5)
    assert inverse_code(shifts, -6.0) == pytest.approx(-1.0)
    assert inverse_code(shifts, 6.0) == pytest.approx(4.0)


def test_needed_codes_on_a_steeper_upper_dac(quiet):
    shifted = gapped(quiet)
    offsets = model.Offsets(-3 * quiet.dac_step_mv, 0.0, 0.0)
    even, odd = needed_codes(shifted, offsets)
    assert even == pytest.approx(130.0) and odd == pytest.approx(130.0)
    offsets = model.Offsets(3 * quiet.dac_step_mv, 0.0, 0.0)
    assert needed_codes(shifted, offsets)[0] == pytest.approx(125.0)


def test_the_trim_gap_reaches_the_slicer_and_the_residual(quiet):
    shifted = gapped(quiet)
    offsets = model.Offsets(0.0, 0.0, 0.0)
    at_16 = residual_lsb(shifted, offsets, 128, 16, "even")
    at_15 = residual_lsb(shifted, offsets, 128, 15, "even")
    assert at_16 == pytest.approx(0.0, abs=1e-9)
    assert at_15 == pytest.approx((quiet.trim_step_mv + 11.0) / quiet.gain / quiet.dac_step_mv)
    lane = LaneModel(shifted, offsets)
    assert lane.trim_shift_mv["odd"][15] == pytest.approx(-quiet.trim_step_mv - 11.0)

