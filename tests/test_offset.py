# ---------------------------------------------------------------------------
# test_offset.py  hb_ctrl's steps, trip brackets, clock edges and decks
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


# ---- known and estimated decisions --------------------------------------------------------------

def model_gain():
    """Growth of a model slicer's decision node difference a volt of input, by delay after the clock edge."""
    return 7.0 * np.exp((offset.WAVE_DELAYS - 50e-12) / 2.7e-12)


def model_wave(distance):
    """A model slicer's node difference for a level the given distance above its trip point. The latch's own
    imbalance lifts the apparent trip point by 0.6 mV at 50 ps, less later."""
    lift = 0.6e-3 * np.exp(-(offset.WAVE_DELAYS - 50e-12) / 3e-12)
    return 0.7 * np.tanh(model_gain() * (distance - lift) / 0.7)


def model_trips(trip16, step):
    """Trip points of a model slicer by trim code, the step from code 15 to 16 two thirds of the others."""
    steps = [step * (0.65 if code == 15 else 1.0) for code in range(offset.TRIM_TOP)]
    return {code: trip16 + sum(steps[code:16]) - sum(steps[16:code]) for code in range(offset.TRIM_TOP + 1)}


def model_levels(chain, jump=8e-3):
    """Limiter levels of a model chain by DAC code, with a jump at the major carry and the limiter's swing."""
    def level(code):
        difference = 0.18 * np.tanh((2.8e-3 * (code - offset.DAC_ZERO) + (jump if code >= 128 else 0.0) + chain)
                                    / 0.18)
        return 0.222 + difference / 2, 0.222 - difference / 2
    return level


def test_decisions_settle_others_across_levels_and_trim_codes():
    slicer = offset.Slicer()
    slicer.add(16, 2e-3, 1, np.zeros(len(offset.WAVE_DELAYS)))
    slicer.add(20, -3e-3, 0, np.zeros(len(offset.WAVE_DELAYS)))
    assert slicer.infer(16, 2.5e-3) == 1 and slicer.infer(18, 2e-3) == 1 and slicer.infer(12, 2e-3) is None
    assert slicer.infer(20, -4e-3) == 0 and slicer.infer(14, -3e-3) == 0 and slicer.infer(24, -3e-3) is None
    assert slicer.bounds(18) == (-3e-3, 2e-3) and slicer.bounds(24) == (None, 2e-3)


def test_a_later_decision_overrules_one_it_contradicts():
    slicer = offset.Slicer()
    slicer.add(16, 1.00e-3, 1, np.zeros(len(offset.WAVE_DELAYS)))
    slicer.add(16, 1.02e-3, 0, np.zeros(len(offset.WAVE_DELAYS)))
    assert slicer.infer(16, 1.01e-3) == 0 and slicer.bounds(16) == (1.02e-3, None)


def test_probes_guide_the_estimate_but_settle_nothing():
    slicer = offset.Slicer(model_gain())
    slicer.add(16, 0.0, 0, model_wave(-1e-3), settled=False)
    assert slicer.infer(16, -0.5e-3) is None and slicer.bounds(16) == (None, None)
    assert slicer.estimate(16) == pytest.approx(1e-3, abs=0.1e-3)


@pytest.mark.parametrize("distance", [-2e-3, -0.7e-3, 0.3e-3, 1.5e-3])
def test_one_decision_and_the_gain_place_the_trip(distance):
    slicer = offset.Slicer(model_gain())
    slicer.add(16, 5e-3 + distance, int(distance > 0), model_wave(distance))
    assert slicer.estimate(16) == pytest.approx(5e-3, abs=0.15e-3)


def test_a_straddling_pair_places_the_trip_without_a_gain():
    slicer = offset.Slicer()
    slicer.add(16, 4.6e-3, 0, model_wave(-0.4e-3))
    slicer.add(16, 5.3e-3, 1, model_wave(0.3e-3))
    assert slicer.estimate(16) == pytest.approx(5e-3, abs=0.05e-3)
    assert slicer.gain is not None and np.any(np.isfinite(slicer.gain))


def test_strongest_keeps_the_guesses_that_imply_the_rest():
    guesses = [offset.Question(16, 130, 1e-3, 0), offset.Question(16, 131, 3e-3, 0), offset.Question(20, 0, 2e-3, 0),
               offset.Question(16, 132, 6e-3, 1), offset.Question(16, 140, 9e-3, 1)]
    assert set(offset.strongest(guesses)) == {guesses[1], guesses[2], guesses[3]}


def test_a_bracket_closes_from_a_near_bound():
    slicer = offset.Slicer(model_gain())
    slicer.add(16, 4.95e-3, 0, model_wave(-0.05e-3))
    level = offset.bracket_level(slicer, 16, offset.TRIP_WIDTH)
    assert level == pytest.approx(4.95e-3 + 0.9 * offset.TRIP_WIDTH)
    slicer.add(16, level, 1, model_wave(level - 5e-3))
    assert offset.bracket_level(slicer, 16, offset.TRIP_WIDTH) is None


def drive(trips, level, settling=4, limit=40):
    """hb_ctrl's calibration through questions(), each answered by a model slicer. Returns the plan at the end,
    the slicers and the questions asked of each side."""
    slicers = {side: offset.Slicer(model_gain()) for side in offset.SIDES}
    trims = {side: offset.TRIM_ZERO for side in offset.SIDES}
    asked = {side: (offset.TRIM_ZERO, offset.DAC_ZERO, 0.0) for side in offset.SIDES}
    counts = {side: 0 for side in offset.SIDES}
    for step in range(limit):
        for side, (trim, dac, difference) in asked.items():
            slicers[side].add(trim, difference, int(difference > trips[side][trim]),
                              model_wave(difference - trips[side][trim]), step >= settling)
            counts[side] += 1
            trims[side] = trim
        asked = offset.questions(slicers, level, {side: step + 1 < settling for side in offset.SIDES}, trims,
                                 {side: (trim, difference) for side, (trim, dac, difference) in asked.items()})
        if not asked:
            return offset.plan(slicers, level), slicers, counts
    raise AssertionError("the questions did not end")


@pytest.mark.parametrize("seed", range(12))
def test_the_questions_reach_hb_ctrls_codes_on_a_model_slicer(seed):
    rng = np.random.default_rng(seed)
    level = model_levels(rng.normal(0, 40e-3))
    trips = {side: model_trips(rng.normal(0, 15e-3), rng.uniform(3.2e-3, 4.8e-3)) for side in offset.SIDES}
    (codes, guesses, waiting), slicers, counts = drive(trips, level)
    expected = offset.lockstep(lambda side, dac, trim: int(level(dac)[0] - level(dac)[1] > trips[side][trim]))
    assert not waiting and not any(guesses.values())
    assert codes == expected
    for side in offset.SIDES:
        low, high = slicers[side].bounds(codes["trim_even" if side == "e" else "trim_odd"])
        trim = codes["trim_even" if side == "e" else "trim_odd"]
        assert low < trips[side][trim] <= high and high - low <= offset.TRIP_WIDTH
        assert counts[side] <= 20


def test_the_precharge_fit_recovers_the_clocked_level():
    times = 130e-12 + 200e-12 * np.arange(8)
    left = 0.9 * np.exp(-times / 0.75e-9)
    plain = 0.243 + 7.3e-3 * left
    precharged = 0.243 + (7.3e-3 - 6e-3) * left
    precharge, tau = offset.precharge_fit(times, 6e-3, plain, precharged)
    assert precharge == pytest.approx(7.3e-3) and tau == pytest.approx(0.75e-9)
    with pytest.raises(deck.DeckError):
        offset.precharge_fit(times, 6e-3, plain, plain)


def test_waves_are_read_at_the_delays_after_the_edge():
    times = np.linspace(0.0, 400e-12, 401)
    wave = offset.wave_after(times, 1e9 * times, 100e-12)
    assert wave[0] == pytest.approx(0.1) and wave[20] == pytest.approx(0.12)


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


# ---- clock edges and loads ----------------------------------------------------------------------

def trapezoid(delay, rise, fall, high, vdd=0.7, end=700e-12, step=0.1e-12):
    """A PULSE's waveform sampled finely, as ngspice would write it."""
    time = np.arange(0.0, end, step)
    phase = np.mod(time - delay, offset.PERIOD)
    value = np.select([phase < rise, phase < rise + high, phase < rise + high + fall],
                      [phase / rise, 1.0, 1.0 - (phase - rise - high) / fall], 0.0)
    return time, vdd * np.where(time < delay, 0.0, value)


def test_clock_edges_are_read_back_from_a_pulse():
    time, value = trapezoid(131e-12, 5.6e-12, 5.7e-12, 96e-12)
    edges = offset.clock_edges(time, value, 0.7, deck.CLOCK_START + offset.PERIOD)
    assert edges["rise"] == pytest.approx(5.6e-12, rel=0.02)
    assert edges["fall"] == pytest.approx(5.7e-12, rel=0.02)
    assert edges["high"] == pytest.approx(96e-12, abs=0.1e-12)
    assert (edges["delay"] - 131e-12) % offset.PERIOD == pytest.approx(0.0, abs=0.1e-12)


def test_clock_edges_skip_a_high_phase_that_runs_past_the_end():
    time, value = trapezoid(231e-12, 5.5e-12, 5.5e-12, 96e-12, end=600e-12)
    edges = offset.clock_edges(time, value, 0.7, deck.CLOCK_START + offset.PERIOD)
    assert edges["delay"] == pytest.approx(431e-12, abs=0.2e-12)
    with pytest.raises(offset.measure.MeasureError):
        offset.clock_edges(time, value, 0.7, 500e-12)


def test_clock_source_starts_its_ramp_in_the_given_period():
    edges = {"delay": 529e-12, "rise": 5e-12, "fall": 5e-12, "high": 96e-12}
    words = offset.clock_source(edges, 0.7, deck.CLOCK_START).strip("PULSE()").split()
    assert float(words[2]) == pytest.approx(129e-12)
    assert float(words[-1]) == pytest.approx(offset.PERIOD)


def test_load_of_an_admittance_less_its_wire():
    frequency = offset.LOAD_FREQUENCY
    admittance = 1 / 180.0 + 2j * np.pi * frequency * 8.2e-15
    ohms, farads = offset.load_of(admittance, frequency, 0.15e-15)
    assert ohms == pytest.approx(180.0) and farads == pytest.approx(8.05e-15)
    assert offset.farads("0.15f") == pytest.approx(0.15e-15)
    with pytest.raises(deck.DeckError):
        offset.farads("wide")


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

@pytest.fixture
def preamble_deck(monkeypatch, tmp_path):
    """The preamble run's deck lines, caught before ngspice would run them."""
    setting = deck.settings(argparse.Namespace(corner="tt", wire=1.0, weak=80.0, rate=10.0))
    bench = offset.OffsetBench(setting, deck.lane_netlist(), tmp_path)
    decks = []

    def refuse(name, title, body, extra=(), figure=None):
        decks.append(body)
        raise spice.SpiceError("not run")

    monkeypatch.setattr(bench, "run", refuse)
    with pytest.raises(deck.DeckError):
        bench.preamble("preamble", None)
    return decks[0]


def test_the_preamble_run_keeps_only_the_vectors_it_writes(preamble_deck):
    decks = [preamble_deck]
    saves = [line.split()[1:] for line in decks[0] if line.startswith(".save")]
    writes = [line.split()[2:] for line in decks[0] if line.startswith("wrdata")]
    assert len(saves) == 1 and saves == writes
    assert saves[0][0] == "v(pad)" and len(saves[0]) == 3


def test_the_preamble_starts_from_its_dc_point(preamble_deck):
    decks = [preamble_deck]
    transient = [line for line in decks[0] if line.startswith(".tran")]
    assert len(transient) == 1 and "uic" not in transient[0]
    assert not any(line.startswith(".ic") for line in decks[0])


@pytest.fixture
def slicer_bench(monkeypatch, tmp_path):
    monkeypatch.setattr(deck, "header", lambda setting: "")
    setting = deck.settings(argparse.Namespace(corner="tt", wire=1.0, weak=80.0, rate=10.0))
    bench = offset.OffsetBench(setting, deck.lane_netlist(), tmp_path)
    bench.limiter_load = (180.0, 8e-15)
    return bench


def test_the_slicer_deck_reaches_inside_a_slicer_only_to_save_and_precharge(slicer_bench, cells):
    draws = offset.sample_draws(cells, 1, 0)
    clocks = {side: "PULSE(0 0.7 130p 5p 5p 96p 200p)" for side in offset.SIDES}
    levels = {"e": (0.2, 0.25), "o": (0.25, 0.2)}
    bias = {"vbn": 0.34, "vbp": 0.34}
    for precharge in (False, True):
        text = slicer_bench.slicer_deck(draws, levels, {"e": 16, "o": 3}, clocks, bias, precharge=precharge)
        body = text[text.index("Vcke"):]
        inside = [line for line in body.splitlines() if any(f"xs{side}." in line for side in offset.SIDES)]
        assert all(line.startswith((".save", ".ic ")) for line in inside)
        assert [line for line in inside if line.startswith(".ic ")] == (
            [".ic v(xse.trimcm)={trimcme} v(xso.trimcm)={trimcmo}"] if precharge else [])
        assert "uic" not in body
        assert "Vto0_src to0 0 0.7" in body and "Vto2_src to2 0 0" in body
        assert "clkbuf" not in body and "limamp" not in body


def test_the_static_chain_holds_no_code_drivers(slicer_bench):
    text = slicer_bench.static_deck(None, 0.33, 0.34)
    body = text[text.index("Vemf"):]
    assert "bench_buffer" not in body
    assert "RD7_drv d7_src d7 1" in body and "Iload 0 limp dc 0 ac 1" in body


@pytest.mark.parametrize("chain, trip16", [(-0.2, 0.0), (0.0, 80e-3), (0.0, -75e-3)])
def test_the_questions_end_at_a_dac_end_or_a_saturated_trim(chain, trip16):
    level = model_levels(chain, jump=0.0)
    trips = {side: model_trips(trip16, 3.5e-3) for side in offset.SIDES}
    (codes, guesses, waiting), slicers, counts = drive(trips, level)
    expected = offset.lockstep(lambda side, dac, trim: int(level(dac)[0] - level(dac)[1] > trips[side][trim]))
    assert codes == expected and not any(guesses.values())


def test_a_bracket_that_keeps_missing_doubles_its_step():
    slicer = offset.Slicer()
    for level in (1.0e-3, 1.1e-3, 1.2e-3):
        slicer.add(16, level, 0, np.zeros(len(offset.WAVE_DELAYS)))
    slicer.add(16, 30e-3, 1, np.zeros(len(offset.WAVE_DELAYS)))
    slicer.add(16, 20e-3, 1, np.zeros(len(offset.WAVE_DELAYS)))
    slicer.add(16, 10e-3, 1, np.zeros(len(offset.WAVE_DELAYS)))
    assert offset.bracket_level(slicer, 16, offset.TRIP_WIDTH) == pytest.approx(10e-3 - 2 * offset.TRIP_WIDTH)
