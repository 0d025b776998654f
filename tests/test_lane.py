# ---------------------------------------------------------------------------
# test_lane.py  replay of the logic's record on the lane's word clock
# ---------------------------------------------------------------------------
import copy

import numpy as np

import pytest

from hohen_burst import deck, lane, lanedeck

EDGES = 40


def record(slips=(13, 14, 15, 16)):
    """A record with calibration ending at edge 5, bursts guarded at edges 10 and 18 of a grid 8 bits off."""
    cycles = {name: [0] * EDGES for name in ("pdrstreq", "pdholdreq", "slip", "idle", "half")}
    cycles |= {"dac": [131] * EDGES, "trime": [15] * EDGES, "trimo": [17] * EDGES}
    for edge in (4, 9, 17):
        cycles["pdrstreq"][edge] = 1
    for edge in (5, 11, 19):
        cycles["pdholdreq"][edge] = 1
    edge_bits, bit = [], 24
    for edge in range(EDGES):
        edge_bits.append(bit)
        bit += 18 if edge in slips else 16
        cycles["slip"][edge] = int(edge in slips)
    return {"cycles": cycles, "edge_bits": edge_bits, "calibration_end": 5, "guard_bits": [184, 312],
            "dac": 131, "trime": 15, "trimo": 17}


def test_waiting_words_are_left_out_but_one():
    replay = lanedeck.Replay(record(slips=()))
    assert replay.kept[:4] == [4, 5, 9, 10]
    assert replay.edge_bits[:4] == [0, 16, 32, 48]
    # guard 184 lies 8 bits after edge 10 (bit 184 - 8 on the full grid), which is lane edge 3 after 3 left out
    assert replay.guards == [184 - 3 * 16 - 88, 312 - 3 * 16 - 88]
    assert replay.codes == (131, 15, 17)


def test_a_prelude_repeats_the_last_reset_word_ahead_of_it():
    plain = lanedeck.Replay(record(slips=()))
    replay = lanedeck.Replay(record(slips=()), prelude=2)
    assert replay.kept[:5] == [4, 4, 4, 5, 9]
    assert replay.requests["pdrstreq"][:4] == [1, 1, 1, 0]
    assert replay.edge_bits[:5] == [0, 16, 32, 48, 64]
    assert replay.guards == [guard + 32 for guard in plain.guards]
    assert replay.bits == plain.bits + 32


def test_slips_lengthen_their_own_words_and_drop_bits_where_they_start():
    replay = lanedeck.Replay(record())
    periods = replay.periods()
    long = [index for index, length in enumerate(periods) if length == 18]
    assert [replay.kept[index] for index in long] == [13, 14, 15, 16]
    assert replay.dropped() == [replay.edge_bits[index] for index in long]
    assert all(replay.edge_bits[index + 1] - replay.edge_bits[index] == periods[index] for index in range(len(periods)))


def test_a_code_that_moves_after_calibration_fails():
    moved = record()
    moved["cycles"]["trimo"] = copy.copy(moved["cycles"]["trimo"])
    moved["cycles"]["trimo"][12] = 18
    with pytest.raises(lanedeck.LaneError, match="trimo"):
        lanedeck.Replay(moved)


def test_idle_after_calibration_fails():
    idle = record()
    idle["cycles"]["idle"][15] = 1
    with pytest.raises(lanedeck.LaneError, match="IDLE"):
        lanedeck.Replay(idle)


def test_a_request_while_waiting_fails():
    busy = record()
    busy["cycles"]["slip"][7] = 1
    with pytest.raises(lanedeck.LaneError, match="waiting"):
        lanedeck.Replay(busy)


def test_a_record_without_bursts_fails():
    empty = record()
    empty["cycles"]["pdrstreq"] = [1 if edge == 4 else 0 for edge in range(EDGES)]
    with pytest.raises(lanedeck.LaneError, match="no burst"):
        lanedeck.Replay(empty)


def test_a_record_shorter_than_the_run_fails():
    short = record()
    short["guard_bits"] = [184, 24 + 16 * EDGES]
    with pytest.raises(lanedeck.LaneError, match="shorter"):
        lanedeck.Replay(short)


# ---- the model's eye at the lane's phase ---------------------------------------------------------

class Guards:
    guards = [0, 32]


def pulse_parameters():
    from hohen_burst import model
    parameters = model.load_parameters(deck.ROOT / "tests" / "cases" / "model_tt.json")
    time = np.arange(0.0, 600.0, 5.0)
    # a triangle peaking 200 ps after the grid's start, 100 ps before and after it at zero
    parameters.pulse_time_ps = time
    parameters.pulse_mv = np.clip(1.0 - np.abs(time - 200.0) / 100.0, 0.0, None) * 80.0
    parameters.pulse_height_mv = 80.0
    return parameters


def pad_wave(boundary_ps):
    from hohen_burst.stimulus import UI
    time = np.arange(0.0, 12e-9, 1e-12)
    bit = np.floor((time - boundary_ps * 1e-12) / UI).astype(int)
    return time, 0.35 + 0.04 * np.where(bit % 2 == 0, 1.0, -1.0)


@pytest.mark.parametrize("sample_ps, expected_phase, expected_eye", [(0.0, 200.0, 80.0), (30.0, 230.0, 32.0), (70.0, 170.0, 32.0)])
def test_model_eye_follows_the_lane_sampling_phase(sample_ps, expected_phase, expected_eye):
    from hohen_burst.stimulus import UI
    time, pad = pad_wave(30.0)
    start = 0.0
    instants = 30e-12 + 1e-12 * sample_ps + UI * np.arange(40, 100)
    eye, phase = lane.lane_phase_eye(pulse_parameters(), instants, time, pad, 80.0, start, Guards())
    # pulse time counts from 100 ps before the pad's boundary, so a sample on the boundary lies at 100 ps + k UI
    assert phase % 100.0 == pytest.approx((100.0 + sample_ps) % 100.0, abs=2.0)
    assert phase == pytest.approx(expected_phase, abs=2.0)
    assert eye == pytest.approx(expected_eye, abs=2.0)


def test_model_eye_needs_pad_transitions():
    from hohen_burst.stimulus import UI
    time = np.arange(0.0, 12e-9, 1e-12)
    pad = np.full_like(time, 0.35)
    with pytest.raises(lanedeck.LaneError, match="transitions"):
        lane.lane_phase_eye(pulse_parameters(), UI * np.arange(40, 100), time, pad, 80.0, 0.0, Guards())


def test_half_rate_model_eye_takes_two_pulses_back_to_back():
    from hohen_burst.stimulus import UI
    time = np.arange(0.0, 24e-9, 1e-12)
    bits = np.floor((time - 30e-12) / (2 * UI)).astype(int)
    pad = 0.35 + 0.04 * np.where(bits % 2 == 0, 1.0, -1.0)
    for sample_ps, expected_phase, expected_eye in ((100.0, 200.0, 80.0), (60.0, 160.0, 16.0)):
        instants = 30e-12 + 1e-12 * sample_ps + 2 * UI * np.arange(40, 100)
        eye, phase = lane.lane_phase_eye(pulse_parameters(), instants, time, pad, 80.0, 0.0, Guards(), 2 * UI)
        assert phase == pytest.approx(expected_phase, abs=2.0)
        assert eye == pytest.approx(expected_eye, abs=2.0)


# ---- half speed ---------------------------------------------------------------------------------

SETTING = {"process": "tt", "vdd": 0.7, "temp": 25, "rfac": 1.0, "cfac": 1.0, "wirefac": 1.0, "weak_mvpp": 80.0,
           "corner": "tt"}


def test_bit_time_of_each_rate():
    from hohen_burst.stimulus import UI
    assert lanedeck.bit_time(SETTING | {"rate": 10.0}) == pytest.approx(UI)
    assert lanedeck.bit_time(SETTING | {"rate": 5.0}) == pytest.approx(2 * UI)
    assert lanedeck.half(SETTING | {"rate": 5.0}) == 1 and lanedeck.half(SETTING | {"rate": 10.0}) == 0
    with pytest.raises(lanedeck.LaneError, match="2.5 Gb/s"):
        lanedeck.bit_time(SETTING | {"rate": 2.5})


def lane_text(rate, monkeypatch):
    monkeypatch.setattr(deck, "header", lambda setting: "* header")
    replay = lanedeck.Replay(record())
    bit = lanedeck.bit_time(SETTING | {"rate": rate})
    edges = lanedeck.predicted_edges(3e-9, replay, bit)
    start = lanedeck.grid_start(3e-9, bit)
    return lanedeck.lane_deck(SETTING | {"rate": rate}, "* cells", replay, start, edges), replay, start, edges


@pytest.mark.parametrize("rate, period, half", [(10.0, 200e-12, "{0}"), (5.0, 400e-12, "{vdd}")])
def test_lane_deck_clock_half_and_length_follow_the_rate(rate, period, half, monkeypatch):
    text, replay, start, edges = lane_text(rate, monkeypatch)
    clock = next(line for line in text.splitlines() if line.startswith("Vckp"))
    assert float(clock.split()[-1].rstrip(")")) == pytest.approx(period)
    assert f"VHALF_src half_src 0 {half}" in text
    stop = next(line for line in text.splitlines() if line.startswith(".tran")).split()[2]
    bit = period / 2
    assert float(stop) == pytest.approx(start + (replay.bits + lanedeck.FLUSH_BITS) * bit, rel=1e-4)
    # every request changes half a word before the edge that registers it
    times, _ = lanedeck.request_pwl(edges, replay.requests["pdrstreq"], 16 * bit)
    assert times[1] == pytest.approx(edges[replay.requests["pdrstreq"].index(1)] - 8 * bit)


def test_ff_starts_one_step_finer_than_the_other_corners():
    assert lanedeck.transient_steps({"process": "tt"}) == list(lanedeck.STEPS)
    assert lanedeck.transient_steps({"process": "ff"}) == list(lanedeck.STEPS[1:])


def run_stopping_at(coarse, message):
    """A stand-in for spice.run that stops every step coarser than the given one with the given log text."""
    tried = []

    def run(text, folder, name, timeout=None):
        step = float(text)
        tried.append(step)
        if step > coarse:
            (folder / f"{name}.log").write_text(message)
            raise lanedeck.spice.SpiceError("stopped")
    return run, tried


def test_a_stalled_step_runs_again_at_the_next_finer_one(tmp_path, monkeypatch):
    run, tried = run_stopping_at(2.5e-12, "Error: Timestep too small")
    monkeypatch.setattr(lanedeck.spice, "run", run)
    step = lanedeck.stepped({"process": "tt"}, tmp_path, "lane", lambda step: repr(step))
    assert step == 2e-12 and tried == [4e-12, 3e-12, 2e-12]


def test_a_stall_at_the_finest_step_or_another_error_fails(tmp_path, monkeypatch):
    run, tried = run_stopping_at(1e-12, "Error: Timestep too small")
    monkeypatch.setattr(lanedeck.spice, "run", run)
    with pytest.raises(lanedeck.spice.SpiceError):
        lanedeck.stepped({"process": "ff"}, tmp_path, "lane", lambda step: repr(step))
    assert tried == [3e-12, 2e-12]
    run, tried = run_stopping_at(3.5e-12, "Error: singular matrix")
    monkeypatch.setattr(lanedeck.spice, "run", run)
    with pytest.raises(lanedeck.spice.SpiceError):
        lanedeck.stepped({"process": "tt"}, tmp_path, "lane", lambda step: repr(step))
    assert tried == [4e-12]


# ---- dark reference -----------------------------------------------------------------------------

class FixedNull:
    """A pad null that returns one level, in place of the ngspice session."""

    def __init__(self, *arguments):
        pass

    def __call__(self, name, top, bottom):
        return 0.352

    def close(self):
        pass


def power_up_table(glitch):
    """A pad that rises from zero over the first 0.5 ns, and PDHOLD rising at 6 ns, with a pulse at 70 ps if asked."""
    time = np.linspace(0, 10e-9, 10001)
    pad = np.minimum(time / 0.5e-9, 1.0) * 0.35
    hold = np.where(time > 6e-9, 0.7, 0.0)
    if glitch:
        hold = np.where((time > 50e-12) & (time < 100e-12), 0.7, hold)
    return {"time": time, "v(pad)": pad, "v(xlane.pdhold)": hold, "v(xlane.xfe.top)": np.full_like(time, 0.34),
            "v(xlane.xfe.bot)": np.full_like(time, 0.346)}


@pytest.mark.parametrize("glitch", [False, True])
def test_the_dark_level_is_taken_from_the_hold_after_the_start(glitch, tmp_path, monkeypatch):
    monkeypatch.setattr(lanedeck, "PadNull", FixedNull)
    reference = lanedeck.DarkReference(SETTING, "* cells", tmp_path, power_up_table(glitch), 128)
    reference.take(2e-9, 8e-9, "the first guard")
    assert reference.level == pytest.approx(0.35)
    assert reference.null == pytest.approx(0.352)


def test_a_dark_hold_after_the_latest_instant_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(lanedeck, "PadNull", FixedNull)
    reference = lanedeck.DarkReference(SETTING, "* cells", tmp_path, power_up_table(True), 128)
    with pytest.raises(lanedeck.LaneError, match="comes after the first guard"):
        reference.take(2e-9, 5e-9, "the first guard")


# ---- side runs ----------------------------------------------------------------------------------

@pytest.mark.parametrize("rate", [10.0, 5.0])
def test_timing_deck_stops_a_quarter_word_after_the_second_edge(rate, monkeypatch):
    monkeypatch.setattr(deck, "header", lambda setting: "* header")
    text = lanedeck.timing_deck(SETTING | {"rate": rate}, "* cells", 2e-12)
    words = next(line for line in text.splitlines() if line.startswith(".tran")).split()
    word = 16 * lanedeck.bit_time(SETTING | {"rate": rate})
    assert float(words[2]) == pytest.approx(deck.POR_RELEASE + 2.25 * word, rel=1e-4)
    assert float(words[4]) == pytest.approx(2e-12) and words[5] == "uic"
    assert ".save v(wclk)" in text


def test_ff_timing_run_starts_one_step_finer():
    assert lanedeck.transient_steps({"process": "tt"}, lanedeck.TIMING_STEPS) == [2e-12, 1.5e-12, 1e-12]
    assert lanedeck.transient_steps({"process": "ff"}, lanedeck.TIMING_STEPS) == [1.5e-12, 1e-12]


class FakeSession:
    """Stands in for ngspice in pipe mode, with the front end's offset a given function of the pad."""

    offset = None
    sweeps = []

    def __init__(self, folder, name, text):
        self.folder = folder
        assert ".nodeset v(vbn)=0.300000" in text

    def send(self, lines):
        for line in lines:
            words = line.split()
            if words[0] == "dc":
                low, high, step = (float(word) for word in words[2:5])
                self.points = low + step * np.arange(int(np.floor((high - low) / step + 1e-6)) + 1)
                FakeSession.sweeps.append((low, high, step))
            elif words[0] == "wrdata":
                rows = [f"{point:.9e} {FakeSession.offset(point):.9e}" for point in self.points]
                (self.folder / words[1]).write_text("\n".join(["v-sweep offset", *rows]) + "\n")
        return ""

    def close(self):
        pass


def pad_null(tmp_path, monkeypatch, offset):
    monkeypatch.setattr(deck, "header", lambda setting: "* header")
    monkeypatch.setattr(lanedeck.spice, "run", lambda text, folder, name: "vbn = 3.0e-01\nvbp = 4.0e-01\n")
    monkeypatch.setattr(lanedeck.spice, "Session", FakeSession)
    monkeypatch.setattr(FakeSession, "offset", staticmethod(offset))
    monkeypatch.setattr(FakeSession, "sweeps", [])
    return lanedeck.PadNull(SETTING, "* cells", tmp_path, 119)


def test_pad_null_sweeps_finely_only_around_the_coarse_crossing(tmp_path, monkeypatch):
    null = pad_null(tmp_path, monkeypatch, lambda pad: 0.8 * (pad - 0.3512345))
    assert null("null_dark", 0.34, 0.36) == pytest.approx(0.3512345, abs=1e-9)
    (low, high, coarse), (first, last, fine) = FakeSession.sweeps
    assert (low, high, coarse, fine) == (pytest.approx(0.28), pytest.approx(0.42), 1e-3, 0.05e-3)
    assert first <= 0.351 and last >= 0.352 and last - first < 1.5e-3
    assert (first - low) / fine == pytest.approx(round((first - low) / fine), abs=1e-6)
    assert null.levels == {"null_dark": pytest.approx(0.3512345, abs=1e-9)}


def test_pad_null_with_two_crossings_fails(tmp_path, monkeypatch):
    null = pad_null(tmp_path, monkeypatch, lambda pad: (pad - 0.3303) * (pad - 0.3707))
    with pytest.raises(lanedeck.measure.MeasureError, match="crosses zero 2 times"):
        null("null_dark", 0.34, 0.36)
