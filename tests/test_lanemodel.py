# ---------------------------------------------------------------------------
# test_lanemodel.py  known answers of the word-level lane model
# ---------------------------------------------------------------------------
import dataclasses
from pathlib import Path

import pytest

from hohen_burst import model
from hohen_burst.lanemodel import LaneModel, LaneModelError, Requests, cursors, residual_lsb

CASE = Path(__file__).resolve().parent / "cases" / "model_tt.json"


@pytest.fixture
def quiet():
    parameters = model.load_parameters(CASE)
    return dataclasses.replace(parameters, tia_noise_mv=0.0, chain_noise_mv=0.0)


def decisions(parameters, offsets, requests, words=3, por_bit=0):
    lane = LaneModel(parameters, offsets, por_bit=por_bit)
    lane.start()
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

def test_code_reaches_the_last_two_decisions_of_each_slicer(quiet):
    lane = LaneModel(quiet, model.Offsets(0.0, 0.0, 0.0))
    lane.start()
    lane.edge(Requests(dac=127))
    _, (even, odd) = lane.edge(Requests(dac=129))
    assert even == [0] * 6 + [1] * 2 and odd == [0] * 6 + [1] * 2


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
