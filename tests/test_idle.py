# ---------------------------------------------------------------------------
# test_idle.py  idle bench measurements and replay
# ---------------------------------------------------------------------------
import math

import numpy as np
import pytest

from hohen_burst import deck, idle, lane, lanedeck, measure, netlist
from hohen_burst.stimulus import UI, WORD, WORD_BITS

VDD = 0.7


# ---- mean power ---------------------------------------------------------------------------------

def test_mean_power_of_a_known_current():
    time = np.linspace(0, 10e-9, 1001)
    current = np.where(time < 5e-9, -2e-3, -0.5e-3)
    assert measure.mean_power(time, current, VDD, 1e-9, 4e-9) == pytest.approx(1.4e-3, rel=1e-6)
    assert measure.mean_power(time, current, VDD, 6e-9, 9e-9) == pytest.approx(0.35e-3, rel=1e-6)
    assert measure.mean_power(time, current, VDD, 3e-9, 7e-9) == pytest.approx(0.875e-3, rel=3e-3)


def test_mean_power_refuses_a_source_that_absorbs():
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(measure.MeasureError):
        measure.mean_power(time, np.full(101, 2e-3), VDD, 1e-9, 4e-9)


@pytest.mark.parametrize("begin, end", [(-1e-9, 4e-9), (4e-9, 4e-9), (8e-9, 12e-9)])
def test_mean_power_refuses_a_window_outside_the_run(begin, end):
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(measure.MeasureError):
        measure.mean_power(time, np.full(101, -1e-3), VDD, begin, end)


def test_mean_power_refuses_a_garbled_current():
    time = np.linspace(0, 10e-9, 101)
    current = np.full(101, -1e-3)
    current[40] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.mean_power(time, current, VDD, 1e-9, 9e-9)
    with pytest.raises(measure.MeasureError):
        measure.mean_power(time, current[:50], VDD, 1e-9, 4e-9)


# ---- settling -----------------------------------------------------------------------------------

def decay(sign=1.0, tau=0.5e-9, height=5e-3, begin=2e-9):
    time = np.linspace(0, 10e-9, 20001)
    value = 1e-3 + sign * np.where(time < begin, 0.0, height * np.exp(-(time - begin) / tau))
    return time, value


def expected_settle(tau, height, tolerance, window):
    # the trailing mean of an exponential is the exponential times tau (e^(w/tau) - 1) / w
    return tau * math.log(height * tau * (math.exp(window / tau) - 1) / window / tolerance)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_settle_time_of_an_exponential(sign):
    time, value = decay(sign)
    settle, residual, _ = measure.settle_time(time, value, 0.25e-3, 2e-9, 9e-9, 200e-12, 1e-3)
    assert settle == pytest.approx(expected_settle(0.5e-9, 5e-3, 0.25e-3, 200e-12), abs=5e-12)
    assert abs(residual) < 1e-6
    assert residual * sign > 0


def test_settle_time_scales_with_the_time_constant():
    short, _, _ = measure.settle_time(*decay(tau=0.5e-9), 0.25e-3, 2e-9, 9e-9, 200e-12, 1e-3)
    long, _, _ = measure.settle_time(*decay(tau=1.0e-9), 0.25e-3, 2e-9, 9.9e-9, 200e-12, 1e-3)
    assert long / short == pytest.approx(expected_settle(1e-9, 5e-3, 0.25e-3, 200e-12)
                                         / expected_settle(0.5e-9, 5e-3, 0.25e-3, 200e-12), rel=0.01)
    assert long > 1.7 * short


def test_settle_time_is_none_when_still_outside_at_the_end():
    time, value = decay(tau=3e-9)
    settle, residual, _ = measure.settle_time(time, value, 0.25e-3, 2e-9, 6e-9, 200e-12, 1e-3)
    assert settle is None
    assert residual == pytest.approx(5e-3 * math.exp(-4 / 3), rel=0.1)


def test_settle_time_takes_a_plateau_with_a_slow_drift_as_settled():
    time, value = decay(tau=0.2e-9)
    drifting = value + 2e-6 * (time / 1e-9) + 1e-7 * np.sin(time / 37e-12)
    settle, residual, _ = measure.settle_time(time, drifting, 0.25e-3, 2e-9, 9e-9, 200e-12)
    assert settle == pytest.approx(expected_settle(0.2e-9, 5e-3, 0.25e-3, 200e-12), abs=30e-12)
    assert abs(residual) < 1e-5


def test_settle_time_counts_a_late_excursion():
    time, value = decay(tau=0.2e-9)
    value = value + np.where((time > 6e-9) & (time < 6.5e-9), 1e-3, 0.0)
    settle, _, _ = measure.settle_time(time, value, 0.25e-3, 2e-9, 9e-9, 200e-12, 1e-3)
    assert settle == pytest.approx(4.5e-9 + 200e-12 - 0.25 * 200e-12, abs=20e-12)


def test_settle_time_refuses_bad_windows_and_input():
    time, value = decay()
    for begin, end in ((0.1e-9, 9e-9), (5e-9, 4e-9), (2e-9, 11e-9)):
        with pytest.raises(measure.MeasureError):
            measure.settle_time(time, value, 0.25e-3, begin, end, 200e-12, 1e-3)
    garbled = value.copy()
    garbled[100] = np.inf
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, garbled, 0.25e-3, 2e-9, 9e-9, 200e-12, 1e-3)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_settle_time_extrapolates_the_final_value(sign):
    time, value = decay(sign, tau=0.6e-9)
    settle, residual, final = measure.settle_time(time, value, 0.25e-3, 2e-9, 5.5e-9, 200e-12)
    assert final == pytest.approx(1e-3, abs=2e-6)
    assert settle == pytest.approx(expected_settle(0.6e-9, 5e-3, 0.25e-3, 200e-12), abs=10e-12)
    assert residual == pytest.approx(sign * 5e-3 * 0.6 / 0.2 * (math.exp(1 / 3) - 1) * math.exp(-3.5 / 0.6), rel=0.02)


def test_settle_time_with_a_growing_tail_never_settles():
    time = np.linspace(0, 10e-9, 20001)
    value = 1e-3 * np.exp(np.clip(time - 2e-9, 0, None) / 1e-9)
    settle, step, _ = measure.settle_time(time, value, 0.25e-3, 2e-9, 6e-9, 200e-12)
    assert settle is None and step > 0


def test_final_value_of_a_geometric_tail():
    assert measure.final_value(1.0 + 0.125, 1.0 + 0.25, 1.0 + 0.5) == pytest.approx(1.0)
    assert measure.final_value(1.0 - 0.125, 1.0 + 0.25, 1.0 - 0.5) == pytest.approx(1.0)
    assert measure.final_value(3.0, 2.0, 1.0) is None
    assert measure.final_value(2.0, 2.0, 1.0) == 2.0


# ---- replay -------------------------------------------------------------------------------------

def record(idle_levels=None, slip_at=14, codes=None, guard_cycle=29):
    """A record shaped as hb_ctrl's with idle enabled: calibration ends at edge 21, the guard word at edge 29."""
    count = 40
    cycles = {name: [0] * count for name in ("pdrstreq", "pdholdreq", "slip", "idle", "half")}
    cycles["dac"], cycles["trime"], cycles["trimo"] = codes or [120] * count, [16] * count, [17] * count
    for edge in (20, 21, guard_cycle - 1):
        cycles["pdrstreq"][edge] = 1
    cycles["pdholdreq"][22] = cycles["pdholdreq"][guard_cycle + 1] = 1
    levels = {edge: 1 for edge in range(24, guard_cycle - 3)} if idle_levels is None else idle_levels
    for edge, level in levels.items():
        cycles["idle"][edge] = level
    bits = [16 * edge for edge in range(count)]
    if slip_at is not None:
        for edge in range(21 + slip_at + 1, count):
            bits[edge] += 2
        cycles["slip"][21 + slip_at] = 1
    return {"cycles": cycles, "edge_bits": bits, "calibration_end": 22, "guard_cycles": [guard_cycle],
            "guard_bits": [16 * guard_cycle + 8], "dac": 120, "trime": 16, "trimo": 17}


def test_replay_places_idle_and_the_guard():
    replay = idle.WakeReplay(record())
    assert (replay.idle_rise, replay.idle_fall, replay.guard_edge, replay.lead_words) == (3, 5, 8, 3)
    assert replay.guard == 8 * 16 + 8
    assert replay.codes == (120, 16, 17)
    assert replay.requests["idle"][:9] == [0, 0, 0, 1, 1, 0, 0, 0, 0]
    # last data bit 199, +2 for the slicer, closed at edge 13 (208) and read at edge 14 (224)
    assert (replay.words, replay.bits) == (14, 224)
    assert replay.sleep is None


def test_replay_lead_follows_the_record():
    replay = idle.WakeReplay(record({edge: 1 for edge in range(24, 25)} | {25: 0}, guard_cycle=30))
    assert replay.lead_words == 5


def test_replay_refuses_a_record_without_idle():
    with pytest.raises(idle.IdleError, match="never rises"):
        idle.WakeReplay(record({}))


def test_replay_refuses_idle_at_the_guard():
    with pytest.raises(idle.IdleError, match="still high"):
        idle.WakeReplay(record({edge: 1 for edge in range(24, 29)}))


def test_replay_refuses_a_moving_code():
    codes = [120] * 40
    codes[30] = 121
    with pytest.raises(idle.IdleError, match="dac"):
        idle.WakeReplay(record(codes=codes))


def test_replay_refuses_a_slip_inside_the_burst():
    with pytest.raises(idle.IdleError, match="SLIP"):
        idle.WakeReplay(record(slip_at=10))


def test_a_prelude_shifts_every_edge_of_the_replay():
    plain = idle.WakeReplay(record())
    replay = idle.WakeReplay(record(), prelude=6)
    assert replay.kept[:8] == [21] * 7 + [22]
    assert replay.requests["pdrstreq"][:8] == [1] * 7 + [0]
    assert replay.edge_bits[:8] == [16 * edge for edge in range(8)]
    assert (replay.idle_rise, replay.idle_fall, replay.guard_edge) == (9, 11, 14)
    assert replay.lead_words == plain.lead_words
    assert replay.guard == plain.guard + 6 * 16
    assert (replay.words, replay.bits) == (plain.words + 6, plain.bits + 6 * 16)


def test_replay_notes_idle_rising_after_the_guard():
    levels = {edge: 1 for edge in range(24, 26)} | {33: 1}
    assert idle.WakeReplay(record(levels)).sleep == 33 - 21
    levels = {edge: 1 for edge in range(24, 26)} | {36: 1}
    assert idle.WakeReplay(record(levels)).sleep is None


# ---- powers -------------------------------------------------------------------------------------

class Timeline:
    idle_rise, idle_fall, guard, sleep = 3, 6, 152, None


def test_powers_of_a_known_supply():
    edges = 1e-9 + WORD * np.arange(20)
    time = np.linspace(0, 40e-9, 40001)
    asleep = (time > edges[3] + 50e-12) & (time < edges[6] + 50e-12)
    current = np.where(asleep, -0.3e-3, -6e-3)
    active, idle_power = idle.powers(time, current, VDD, edges, Timeline(), 0.0)
    assert active == pytest.approx(4.2e-3, rel=1e-6)
    assert idle_power == pytest.approx(0.21e-3, rel=0.02)
    assert 100 * idle_power / active == pytest.approx(5.0, rel=0.02)


def test_active_power_stops_where_idle_rises_again():
    start = 0.0
    edges = UI * (8 + WORD_BITS * np.arange(20))
    time = np.linspace(0, 40e-9, 40001)
    timeline = Timeline()
    timeline.sleep = 12
    asleep = ((time > edges[3]) & (time < edges[6])) | (time > edges[12] + 50e-12)
    current = np.where(asleep, -0.3e-3, -6e-3)
    active, _ = idle.powers(time, current, VDD, edges, timeline, start)
    assert active == pytest.approx(4.2e-3, rel=0.02)
    timeline.sleep = 11
    with pytest.raises(idle.IdleError, match="no active window"):
        idle.powers(time, current, VDD, edges, timeline, start)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_powers_refuse_an_idle_current_still_moving(sign):
    edges = 1e-9 + WORD * np.arange(20)
    time = np.linspace(0, 40e-9, 40001)
    asleep = (time > edges[3]) & (time < edges[6])
    current = np.where(asleep, -0.3e-3 - sign * 0.25e-3 * np.exp(-(time - edges[3]) / 2e-9), -6e-3)
    with pytest.raises(idle.IdleError, match="still moves"):
        idle.powers(time, current, VDD, edges, Timeline(), 0.0)


def test_powers_take_an_idle_current_settled_within_half_a_point():
    edges = 1e-9 + WORD * np.arange(20)
    time = np.linspace(0, 40e-9, 40001)
    asleep = (time > edges[3]) & (time < edges[6])
    current = np.where(asleep, -0.3e-3 - 0.05e-3 * np.exp(-(time - edges[3]) / 2e-9), -6e-3)
    active, idle_power = idle.powers(time, current, VDD, edges, Timeline(), 0.0)
    assert 100 * idle_power / active == pytest.approx(5.1, abs=0.1)


# ---- words around idle --------------------------------------------------------------------------

def square(time, period, first, stop=None, start_after=None):
    phase = ((time - first) % period) < period / 2
    level = np.where(phase & (time >= first), VDD, 0.0)
    if stop is not None:
        level = np.where((time > stop) & (time < (start_after or np.inf)), 0.0, level)
    return level


def words_table(even_word, odd_word, broken=None):
    time = np.linspace(0, 20e-9, 20001)
    idle_rise, idle_fall = 4.05e-9, 8.05e-9
    table = {"time": time, "v(wclk)": square(time, WORD, 0.8e-9),
             "v(xlane.cke)": square(time, 2 * UI, 0.1e-9, idle_rise + 0.1e-9, idle_fall + 0.15e-9),
             "v(idle)": np.where((time > idle_rise) & (time < idle_fall), VDD, 0.0)}
    after = time > idle_fall + 0.5e-9
    for index in range(8):
        table[f"v(de{index})"] = np.where(after, VDD * ((even_word >> index) & 1), VDD * (index % 2))
        table[f"v(do{index})"] = np.where(after, VDD * ((odd_word >> index) & 1), 0.0)
    if broken:
        table[broken] = np.where((time > 8.7e-9) & (time < 9e-9), VDD / 2, table[broken])
    return table, idle_fall


def test_first_word_after_idle():
    table, idle_fall = words_table(0xA5, 0x3C)
    found, _ = idle.first_word(table["time"], table, VDD, idle_fall)
    # clock back at 8.3 ns, outputs changed at 8.55 ns, next word clock edge at 8.8 ns
    assert (found["first_word_even"], found["first_word_odd"], found["first_word_valid"]) == (0xA5, 0x3C, 1)
    assert found["first_word_after_ns"] == pytest.approx(0.75, abs=0.01)
    assert found["idle_words"] == 2 and found["idle_invalid_bits"] == 0


def test_first_word_with_a_floating_bit_is_invalid():
    table, idle_fall = words_table(0xA5, 0x3C, broken="v(do6)")
    found, _ = idle.first_word(table["time"], table, VDD, idle_fall)
    assert found["first_word_valid"] == 0
    assert found["first_word_odd"] == -1 and found["first_word_even"] == 0xA5


def test_words_floating_in_idle_are_counted():
    table, idle_fall = words_table(0xA5, 0x3C)
    time = table["time"]
    table["v(de3)"] = np.where((time > 4.5e-9) & (time < 8e-9), VDD / 2, table["v(de3)"])
    found, _ = idle.first_word(time, table, VDD, idle_fall)
    assert found["idle_invalid_bits"] == 2


def test_first_word_needs_the_clock_back():
    table, idle_fall = words_table(0xA5, 0x3C)
    table["v(xlane.cke)"] = np.where(table["time"] > 4.1e-9, 0.0, table["v(xlane.cke)"])
    with pytest.raises(idle.IdleError, match="never comes back"):
        idle.first_word(table["time"], table, VDD, idle_fall)


# ---- decks and cells ----------------------------------------------------------------------------

def test_lane_and_idle_benches_share_one_threshold_measurement():
    for bench in (lane, idle):
        assert bench.lanedeck.DarkReference is lanedeck.DarkReference
        assert not hasattr(bench, "pad_null")


def test_idle_deck_registers_idle_like_the_requests(monkeypatch):
    monkeypatch.setattr(deck, "header", lambda setting: "* header")
    setting = {"vdd": VDD, "weak_mvpp": 80.0, "wirefac": 1.0}
    replay = idle.WakeReplay(record())
    edges = 3e-9 + WORD * np.arange(replay.words + 1)
    text = idle.idle_deck(setting, "* cells", replay, 2.9e-9, edges, 4e-12)
    assert "xidle_ff idle_d wclk idle vddb 0 bench_dff" in text
    assert "VIDLE_src" not in text and "xIDLE_drv" not in text
    assert "v(idle)" in text and "i(vlane)" in text


@pytest.mark.parametrize("rate, period, half", [(10.0, 200e-12, "{0}"), (5.0, 400e-12, "{vdd}")])
def test_idle_deck_clock_half_and_length_follow_the_rate(rate, period, half, monkeypatch):
    monkeypatch.setattr(deck, "header", lambda setting: "* header")
    setting = {"vdd": VDD, "weak_mvpp": 80.0, "wirefac": 1.0, "rate": rate}
    bit = period / 2
    replay = idle.WakeReplay(record(), prelude=lanedeck.DARK_PRELUDE_WORDS[int(rate)])
    edges = lanedeck.predicted_edges(3e-9, replay, bit)
    start = lanedeck.grid_start(3e-9, bit)
    lines = idle.idle_deck(setting, "* cells", replay, start, edges, 4e-12).splitlines()
    clock = next(line for line in lines if line.startswith("Vckp"))
    assert float(clock.split()[-1].rstrip(")")) == pytest.approx(period)
    assert f"VHALF_src half_src 0 {half}" in lines
    stop = next(line for line in lines if line.startswith(".tran")).split()[2]
    assert float(stop) == pytest.approx(start + (replay.bits + lanedeck.FLUSH_BITS) * bit, rel=1e-4)

    # IDLE changes half a word before the edge that registers it
    source = next(line for line in lines if line.startswith("Vidle_d"))
    points = [float(value) for value in source[source.index("(") + 1:-1].split()]
    assert points[2] == pytest.approx(edges[replay.requests["idle"].index(1)] - 8 * bit)


def test_limiter_load_through_an_idle_header():
    cells, _ = netlist.read("""
.subckt split inp outp idle vdd vss
Nhead pullup idle vdd vdd pmos_lvt l=20n nfin=384
Rdown outp vss {233*rfac}
Rup pullup outp {955*rfac}
.ends split
.subckt other inp outp idle awake vdd vss
Nhead pullup awake vdd vdd pmos_lvt l=20n nfin=384
Nfoot pulldown idle vss vss nmos_lvt l=20n nfin=4
Rdown outp pulldown {233*rfac}
Rup pullup outp {955*rfac}
.ends other
""")
    assert deck.load_ohms(cells["split"], "outp") == pytest.approx(1 / (1 / 233 + 1 / 955))
    assert deck.headers(cells["split"]) == {"pullup": "vdd"}
    assert deck.headers(cells["other"]) == {}
    with pytest.raises(deck.DeckError):
        deck.load_ohms(cells["other"], "outp")


def test_limiter_cuts_its_pull_ups_in_idle():
    cells, _ = netlist.read((deck.ROOT / "cells" / "limamp.sp").read_text())
    limiter = cells["limamp"]
    assert "idle" in limiter.ports
    assert set(deck.headers(limiter)) == {"pullup"}
    pull_ups = [element for element in limiter.elements if element.name.startswith("rup")]
    assert len(pull_ups) == 2 and all("pullup" in element.nodes and "vdd" not in element.nodes for element in pull_ups)
