# ---------------------------------------------------------------------------
# test_offset.py  hb_ctrl's steps, trip brackets and residual arithmetic
# ---------------------------------------------------------------------------
import argparse

import numpy as np
import pytest

from hohen_burst import blocks, deck, offset, spice


def linear(own, dac_step=2.0, trim_step=1.0, zero=offset.DAC_ZERO):
    """A slicer model: the input is linear in both codes and reads high above zero."""
    return lambda side, dac, trim: int(dac_step * (dac - zero) + trim_step * (trim - offset.TRIM_ZERO) + own[side] > 0)


# ---- calibration --------------------------------------------------------------------------------

def test_each_dac_search_ends_on_the_last_code_that_reads_low():
    found = offset.lockstep(linear({"e": 10.3, "o": -7.6}))
    assert (found["dac_even"], found["dac_odd"]) == (122, 131)
    assert found["dac"] == 127


def test_the_mean_of_both_codes_rounds_up():
    found = offset.lockstep(linear({"e": 10.3, "o": -9.6}))
    assert (found["dac_even"], found["dac_odd"]) == (122, 132)
    assert found["dac"] == 127


def test_each_trim_ends_on_the_last_code_that_reads_low_at_the_mean():
    found = offset.lockstep(linear({"e": 10.3, "o": -7.6}))
    assert (found["trim_even"], found["trim_odd"]) == (7, 25)
    assert found["reads_high"] == {"e": False, "o": False}
    assert not found["trim_saturated"] and not found["offset_flag"] and not found["dac_end"]


@pytest.mark.parametrize("seed", range(20))
def test_noiseless_trims_leave_less_than_a_step(seed):
    rng = np.random.default_rng(seed)
    chain = rng.normal(0, 40)
    own = {"e": chain + rng.normal(0, 3), "o": chain + rng.normal(0, 3)}
    found = offset.lockstep(linear(own))
    for side, trim in (("e", found["trim_even"]), ("o", found["trim_odd"])):
        left = 2.0 * (found["dac"] - offset.DAC_ZERO) + (trim - offset.TRIM_ZERO) + own[side]
        assert -1.0 < left <= 0.0


def test_the_search_follows_a_code_that_breaks_monotonicity():
    # The big step at 128 reads high at 128 and above; below it the curve rises slowly
    def decide(side, dac, trim):
        level = (dac - 100) * 0.5 if dac < 128 else 30.0 + (dac - 128)
        return int(level + (trim - offset.TRIM_ZERO) > 20.0)

    found = offset.lockstep(decide)
    assert found["dac_even"] == found["dac_odd"] == 127
    assert found["trim_even"] == found["trim_odd"] == 22


def test_a_slicer_beyond_its_trim_saturates_and_flags_at_the_dac_end():
    found = offset.lockstep(linear({"e": -600.0, "o": -600.0}))
    assert found["dac"] == 255 and found["dac_end"]
    assert found["trim_even"] == found["trim_odd"] == offset.TRIM_TOP
    assert found["trim_saturated"] and found["offset_flag"]


def test_a_trim_that_reads_high_everywhere_saturates_low():
    found = offset.lockstep(linear({"e": 500.0, "o": 0.0}))
    assert found["dac_even"] == 0 and found["dac"] == 64
    assert found["trim_even"] == 0 and found["trim_saturated"] and not found["offset_flag"]


def test_refinement_walks_after_the_slicer_drifts():
    # Both slicers drift two trim steps between the searches and the refinement, so each walks up twice.
    calls = {"e": 0, "o": 0}

    def decide(side, dac, trim):
        calls[side] += 1
        drift = 2.0 if calls[side] > offset.DAC_BITS + offset.TRIM_BITS else 0.0
        return int(2.0 * (dac - offset.DAC_ZERO) + (trim - offset.TRIM_ZERO) - 0.5 - drift > 0)

    found = offset.lockstep(decide)
    assert found["dac"] == offset.DAC_ZERO
    assert found["trim_even"] == found["trim_odd"] == 18
    assert calls["e"] == offset.DAC_BITS + offset.TRIM_BITS + 2 * 3


def test_refinement_stops_at_the_walk_limit():
    calls = {"e": 0, "o": 0}

    def decide(side, dac, trim):
        calls[side] += 1
        drift = 10.0 if calls[side] > offset.DAC_BITS + offset.TRIM_BITS else 0.0
        return int(2.0 * (dac - offset.DAC_ZERO) + (trim - offset.TRIM_ZERO) - 0.5 - drift > 0)

    found = offset.lockstep(decide)
    assert found["trim_even"] == found["trim_odd"] == offset.TRIM_ZERO + offset.WALK_LIMIT + 1
    assert calls["o"] == offset.DAC_BITS + offset.TRIM_BITS + 2 * (offset.WALK_LIMIT + 1)


@pytest.mark.parametrize("code, low, high, expected", [
    (10, 8, 8, 10),
    (10, 0, 0, 11),
    (10, 0, 8, 10),
    (10, 2, 4, 11),
    (10, 4, 4, 10),
    (31, 0, 0, 31),
])
def test_nearest_as_hb_ctrl_chooses(code, low, high, expected):
    assert offset.nearest(code, low, high, 4, 8) == expected


# ---- trip bracket -------------------------------------------------------------------------------

def run_bracket(trip, start, known=None, **options):
    search = offset.bracket(start, int(start > trip) if known is None else known, **options)
    levels = []
    try:
        level = next(search)
        while True:
            levels.append(level)
            level = search.send(int(level > trip))
    except StopIteration as finished:
        return finished.value, levels


@pytest.mark.parametrize("trip", [3.3e-3, -0.7e-3, 13.1e-3, -40e-3])
def test_bracket_holds_the_trip_at_its_resolution(trip):
    (low, high), levels = run_bracket(trip, 0.0)
    assert low <= trip < high
    assert len(levels) <= offset.BRACKET_DOUBLINGS + 1 + offset.BISECTIONS
    assert high - low <= max(abs(trip), offset.BRACKET_START) / 2 ** (offset.BISECTIONS - 1)


def test_bracket_starting_on_a_known_high_steps_down():
    (low, high), levels = run_bracket(-1e-3, 0.0)
    assert levels[0] == pytest.approx(-offset.BRACKET_START)
    assert low <= -1e-3 < high


def test_bracket_fails_when_the_trip_is_out_of_reach():
    with pytest.raises(deck.DeckError):
        run_bracket(1.0, 0.0)


# ---- arithmetic and parsing ---------------------------------------------------------------------

def test_residual_is_the_trip_less_the_preamble_mid_level():
    assert offset.residual(0.352, 0.39, 0.31) == pytest.approx(0.002)
    assert offset.residual(0.345, 0.37, 0.33) == pytest.approx(-0.005)


def test_crossing_level_interpolates_and_refuses_a_sweep_that_misses():
    sweep = np.linspace(0.30, 0.40, 11)
    output = 4.0 * (sweep - 0.3512)
    assert offset.crossing_level(sweep, output, 0.002) == pytest.approx(0.3517)
    with pytest.raises(offset.measure.MeasureError):
        offset.crossing_level(sweep, output, 1.0)


def test_next_edge_leaves_the_lead_before_each_slicer_evaluates():
    start = deck.CLOCK_START
    assert offset.next_edge(start - offset.ALTER_LEAD, "e") == pytest.approx(start)
    assert offset.next_edge(start - offset.ALTER_LEAD + 1e-12, "e") == pytest.approx(start + offset.PERIOD)
    assert offset.next_edge(start + 150e-12, "o") == pytest.approx(start + offset.PERIOD + offset.UI)
    assert offset.next_edge(start + 50e-12, "o") == pytest.approx(start + offset.UI)


TRANSCRIPT = """ngspice 20 -> let probe0 = v(qe)[last]
ngspice 21 -> print probe0 probe1
probe0 = 7.000624e-01
probe1 = -3.5e-03
"""


def test_probes_are_read_from_the_pipe_transcript():
    assert offset.read_probes(TRANSCRIPT, ["probe0", "probe1"], "test") == [pytest.approx(0.7000624), -3.5e-3]
    with pytest.raises(spice.SpiceError):
        offset.read_probes(TRANSCRIPT, ["probe2"], "test")


def test_dac_alters_set_every_bit():
    lines = offset.dac_alters(0.7, 0b10010011)
    assert lines[0] == "alter vd0_src dc = 0.7" and lines[2] == "alter vd2_src dc = 0"
    assert len(lines) == offset.DAC_BITS and lines[7] == "alter vd7_src dc = 0.7"


# ---- draws --------------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def cells():
    from hohen_burst import netlist
    return netlist.read(deck.lane_netlist())[0]


def test_seeds_name_fixed_sets(cells):
    first = offset.sample_draws(cells, 1, 0)
    assert first == offset.sample_draws(cells, 1, 0)
    assert first != offset.sample_draws(cells, 3, 0)
    assert first != offset.sample_draws(cells, 1, 1)
    assert any(key.startswith("xse.") for key in first) and any(key.startswith("xclk.") for key in first)
    assert np.std(list(first.values())) == pytest.approx(deck.MISMATCH_SIGMA, rel=0.3)


def test_the_planted_sample_shifts_one_ctle_tail_alone(cells):
    draws = offset.planted_draws(cells)
    shifted = {key: value for key, value in draws.items() if value}
    assert shifted == {offset.PLANTED_DEVICE: pytest.approx(0.020)}


def test_signoff_runs_seed_one_only(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert offset.main(["--seed", "3"]) == 2


# ---- decks --------------------------------------------------------------------------------------

def test_the_preamble_run_keeps_only_the_vectors_it_writes(monkeypatch, tmp_path):
    setting = deck.settings(argparse.Namespace(corner="tt", wire=1.0, weak=80.0, rate=10.0))
    bench = offset.OffsetBench(setting, deck.lane_netlist(), tmp_path)
    decks = []

    def refuse(name, title, body, extra=(), figure=None):
        decks.append(body)
        raise spice.SpiceError("not run")

    monkeypatch.setattr(bench, "run", refuse)
    with pytest.raises(deck.DeckError):
        bench.preamble("preamble", None, {"nodes": {}, "top_held": 0.38, "bottom_held": 0.32})
    saves = [line.split()[1:] for line in decks[0] if line.startswith(".save")]
    writes = [line.split()[2:] for line in decks[0] if line.startswith("wrdata")]
    assert len(saves) == 1 and saves == writes
    assert saves[0][0] == "v(pad)" and len(saves[0]) == 3
