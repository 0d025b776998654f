# ---------------------------------------------------------------------------
# test_lane.py  lane bench with hb_ctrl in the loop
# ---------------------------------------------------------------------------
import shutil
import subprocess

import numpy as np

import pytest

from hohen_burst import deck, lane, lanedeck, logic
from hohen_burst.lanemodel import READ_LATENCY
from hohen_burst.stimulus import DARK, PREAMBLE, UI, WORD_BITS, prbs7

CODES = (131, 15, 17)

SETTING = {"process": "tt", "vdd": 0.7, "temp": 25, "rfac": 1.0, "cfac": 1.0, "wirefac": 1.0, "weak_mvpp": 80.0,
           "corner": "tt"}


# ---- burst timeline -----------------------------------------------------------------------------

@pytest.mark.parametrize("prelude, strobes, guards", [(0, [2, 11], [104, 248]), (6, [8, 17], [200, 344])])
def test_each_burst_starts_8_bits_into_its_guard_word(prelude, strobes, guards):
    timeline = lanedeck.Timeline(prelude)
    assert timeline.strobes == strobes
    assert timeline.guard_edges == [strobe + 4 for strobe in strobes]
    assert timeline.guards == guards
    assert [guard - WORD_BITS * edge for guard, edge in zip(guards, timeline.guard_edges)] == [8, 8]
    assert timeline.preambles == [guard + 16 for guard in guards]


def test_the_second_guard_follows_the_gap_and_the_run_the_tail():
    timeline = lanedeck.Timeline()
    assert timeline.guards[1] - timeline.ends[0] == WORD_BITS * lanedeck.BURST_GAP_WORDS
    assert timeline.strobes[1] - timeline.strobes[0] == 4 + lanedeck.BURST_GAP_WORDS
    assert timeline.bits == timeline.ends[1] + 5 * WORD_BITS == 392


def test_sent_bits_hold_both_bursts_on_the_timeline():
    timeline = lanedeck.Timeline()
    bits, swing = lanedeck.sent_bits(SETTING, timeline)
    first, second = timeline.guards
    assert len(bits) == timeline.bits
    assert set(bits[:first + WORD_BITS]) == {DARK} and set(bits[first + 64:second + WORD_BITS]) == {DARK}
    assert list(bits[first + 16:first + 32]) == PREAMBLE and list(bits[second + 16:second + 32]) == PREAMBLE
    assert list(bits[first + 32:first + 64]) == prbs7(64)[:32] and list(bits[second + 32:second + 64]) == prbs7(64)[32:]
    assert swing[first + 20] == pytest.approx(0.4) and swing[second + 20] == pytest.approx(0.08)


def test_the_first_expected_word_is_the_lock_pattern_upper_half():
    words = lanedeck.expected_words()
    assert len(words) == 4 and words[0] == 0x207F


# ---- hb_ctrl's log ------------------------------------------------------------------------------

def log_line(edge, **values):
    fields = {"edge": edge, "time": 1761 + 1600 * edge, "de": "3a", "dodd": "c5", "pdrstreq": 0, "pdholdreq": 0,
              "slip": 0, "idle": 0, "half": 0, "dac": 131, "trime": 15, "trimo": 17, "calibrated": int(edge >= 1),
              "word_valid": 0, "word": "0000", "locked": 0, "slip_found": 0, "timeouts": 0, "error_words": 0,
              "error_bits": 0, "checked_words": 0} | values
    return " ".join(f"{name} {value}" for name, value in fields.items())


def test_the_log_reads_as_numbers_and_seconds():
    entries = lanedeck.parse_ctrl_log("\n".join([log_line(0), "", log_line(1, word="207f", word_valid=1)]))
    assert [entry["edge"] for entry in entries] == [0, 1]
    assert entries[0]["time"] == pytest.approx(1761e-12)
    assert entries[0]["de"] == 0x3A and entries[0]["dodd"] == 0xC5
    assert entries[1]["word"] == 0x207F and entries[1]["word_valid"] == 1 and entries[1]["dac"] == 131


@pytest.mark.parametrize("line, message", [
    ("edge 0 time 1761 de 3a", "does not read"),
    (log_line(0).replace("dodd", "odd"), "does not read"),
    (log_line(0, de="x1"), "not a number"),
    (log_line(0, slip=2), "not a number"),
    ("error calibrated is low at the strobe edge 2", "calibrated is low"),
])
def test_a_malformed_or_error_line_fails(line, message):
    with pytest.raises(lanedeck.LaneError, match=message):
        lanedeck.parse_ctrl_log("\n".join([line, log_line(1)]))


def test_a_skipped_edge_or_an_empty_log_fails():
    with pytest.raises(lanedeck.LaneError, match="skips or repeats"):
        lanedeck.parse_ctrl_log("\n".join([log_line(0), log_line(2)]))
    with pytest.raises(lanedeck.LaneError, match="no edge"):
        lanedeck.parse_ctrl_log("\n")


def entries(count=24, **changes):
    """Log entries of a run at prelude 0 with burst resets ahead of guards 6 and 15, changed at given edges."""
    found = lanedeck.parse_ctrl_log("\n".join(log_line(edge, pdrstreq=int(edge in (5, 14)),
                                                       pdholdreq=int(edge in (0, 7, 16)))
                                              for edge in range(count)))
    for name, edges in changes.items():
        for edge, value in edges.items():
            found[edge][name] = value
    return found


def test_a_log_on_the_timeline_passes():
    lane.check_log(entries(), lanedeck.Timeline(), CODES, 0)


@pytest.mark.parametrize("changes, message", [
    ({"trimo": {9: 18}}, "trimo left code 17 for \\[18\\]"),
    ({"half": {3: 1}}, "HALF"),
    ({"calibrated": {1: 0}}, "calibrated rose at edge 2"),
    ({"pdrstreq": {14: 0, 12: 1}}, "edges \\[5, 12\\]"),
])
def test_a_log_off_the_timeline_fails(changes, message):
    with pytest.raises(lanedeck.LaneError, match=message):
        lane.check_log(entries(**changes), lanedeck.Timeline(), CODES, 0)


# ---- word clock ---------------------------------------------------------------------------------

def test_logged_edges_find_their_crossings():
    log = entries(6)
    crossings = np.array([0.5e-9] + [entry["time"] - 3e-12 for entry in log] + [20e-9])
    matched, first = lane.match_edges(crossings, log)
    assert first == 1 and len(matched) == 6
    with pytest.raises(lanedeck.LaneError, match="do not match"):
        lane.match_edges(np.delete(crossings, 3), log)


def edges_of(periods, bit=UI):
    return 2e-9 + bit * np.concatenate([[0], np.cumsum(periods)]) + np.random.default_rng(5).normal(0, 2e-12, len(periods) + 1)


def test_periods_follow_the_slips():
    slips = [0, 0, 1, 1, 0, 0]
    lane.check_periods(edges_of([16, 16, 18, 18, 16]), slips, UI)
    lane.check_periods(edges_of([16, 16, 18, 18, 16], 2 * UI), slips, 2 * UI)


@pytest.mark.parametrize("periods", [[16, 16, 16, 18, 16], [16, 18, 18, 18, 16], [16, 16, 18, 18, 15]])
def test_a_period_off_the_slips_fails(periods):
    with pytest.raises(lanedeck.LaneError, match="does not follow"):
        lane.check_periods(edges_of(periods), [0, 0, 1, 1, 0, 0], UI)


def test_slips_between_the_bursts_drop_two_bits_each():
    edges = 1e-9 * np.arange(10)
    assert lane.lost_bits(edges, [0, 1, 1, 0, 1, 1, 0, 0, 1, 0], 2e-9, 6e-9) == 6


# ---- words --------------------------------------------------------------------------------------

EXPECTED = [0x207F, 0x8A18, 0x9A27, 0x5F2B]


@pytest.mark.parametrize("received, errors", [
    (EXPECTED, 0),
    ([], 4),
    (EXPECTED[:3], 1),
    ([EXPECTED[0], 0x1234, *EXPECTED[2:]], 1),
    ([*EXPECTED, 0x5F2B], 1),
    ([0x1234, *EXPECTED], 5),
])
def test_word_errors_count_missing_wrong_and_extra_words(received, errors):
    assert lane.word_errors(received, EXPECTED) == errors


def test_word_errors_never_fall_below_the_checker():
    assert lane.word_errors(EXPECTED, EXPECTED, checker_errors=1, checked=4) == 1
    assert lane.word_errors(EXPECTED, EXPECTED, checker_errors=0, checked=3) == 1
    assert lane.word_errors([], EXPECTED, checker_errors=0, checked=0) == 4


def test_delivered_words_split_at_each_first_data_word():
    delivered = [(4, 1), (9, 2), (10, 3), (16, 4), (21, 5)]
    assert lane.burst_words(delivered, [6, 14]) == [[1, 2, 3], [4, 5]]


# ---- detector windows and read latency ----------------------------------------------------------

def test_windows_are_placed_against_each_preamble():
    time = np.arange(0.0, 40e-9, 1e-12)
    reset = np.zeros_like(time)
    hold = np.zeros_like(time)
    for begin, end in ((2e-9, 3e-9), (10e-9, 11.6e-9), (27e-9, 28.6e-9)):
        reset[(time > begin) & (time < end)] = 0.7
    for begin in (3.5e-9, 13.2e-9, 30e-9):
        hold[(time > begin) & (time < begin + 1.6e-9)] = 0.7
    preambles = [(12e-9, 13.6e-9), (28.8e-9, 30.4e-9)]
    found = lane.window_positions(time, reset, hold, 0.35, preambles, [1e-9, 14e-9])
    assert np.array(found) == pytest.approx(np.array([[-2e-9, -0.4e-9, 1.2e-9], [-1.8e-9, -0.2e-9, 1.2e-9]]), abs=2e-12)
    with pytest.raises(lanedeck.LaneError, match="no reset window opens for burst 2"):
        lane.window_positions(time, reset, hold, 0.35, preambles, [1e-9, 28e-9])


@pytest.mark.parametrize("pairing, youngest", [(0, 15), (1, 14), (-1, 17)])
def test_read_latency_counts_from_the_youngest_bit(pairing, youngest):
    # word j is read at edge j, at pad bit 16 j, 11 bits after stream bit 16 j + 15 ends at pad bit 16 j - 11
    offset, guard = 40, 13
    latency = lane.read_latency(range(20), pairing, [offset], [guard], [0] * 20)
    assert latency == pytest.approx(11 + 15 - youngest)


def test_read_latency_counts_the_slips_ahead_of_each_edge():
    offset, guard = 40, 13
    slipped = lane.read_latency(range(20), 0, [offset], [guard], [1] + [0] * 19)
    assert slipped == pytest.approx(13)


def test_window_error_is_the_largest_distance_outside_guard_and_preamble():
    found = {"burst1_reset_end_bits": -9.2, "burst1_hold_bits": 9.0, "burst2_reset_end_bits": -1.2,
             "burst2_hold_bits": 17.0}
    assert lane.window_error(found) == 0.0
    assert lane.window_error(found | {"burst2_hold_bits": 9.0}) == pytest.approx(6.0)
    assert lane.window_error(found | {"burst2_reset_end_bits": 7.0, "burst2_hold_bits": 26.0}) == pytest.approx(8.0)
    assert lane.window_error(found | {"burst1_hold_bits": 0.25}) == pytest.approx(0.75)


# ---- deck ---------------------------------------------------------------------------------------

def test_hb_ctrl_drives_the_lane_pins_through_bridges(monkeypatch, tmp_path):
    monkeypatch.setattr(deck, "header", lambda setting: "* header")
    timeline = lanedeck.Timeline()
    text = lanedeck.lane_deck(SETTING | {"rate": 10.0}, "* cells", timeline, 3e-9, tmp_path / "hb_ctrl_lane", 4e-12)
    lines = text.splitlines()
    bridge = next(line for line in lines if line.startswith("Actrl_in"))
    inputs = bridge[bridge.index("[") + 1:bridge.index("]")].split()
    assert inputs == ["wclk", "por", *(f"de{index}" for index in range(7, -1, -1)),
                      *(f"do{index}" for index in range(7, -1, -1))]
    cosim = next(line for line in lines if line.startswith("Actrl "))
    ports = [part.split() for part in cosim[cosim.index("[") + 1:cosim.rindex("]")].split("] [")]
    assert len(ports[0]) == 18 and len(ports[1]) == 23
    assert ports[1][:6] == ["ctrl_pdrstreq", "ctrl_pdholdreq", "ctrl_slip", "ctrl_idle", "ctrl_half", "ctrl_d7"]
    for pin in ("pdrstreq", "slip", "idle", "half", "d0", "te4", "to0"):
        assert f"Rctrl_{pin} ctrl_{pin}_drive {pin} 1000" in lines
    assert "in_low=0.35 in_high=0.35 rise_delay=1e-12 fall_delay=1e-12" in text
    assert f'sim_args=["{tmp_path / "hb_ctrl_lane"}"] delay=1e-12' in text
    assert "VIDLE_src" not in text and "VD0_src" not in text and "bench_dff" not in text
    assert lines.index("set xtrtol=7") < lines.index("run")
    stop = next(line for line in lines if line.startswith(".tran")).split()[2]
    assert float(stop) == pytest.approx(3e-9 + timeline.bits * UI, rel=1e-4)


@pytest.mark.parametrize("rate, period", [(10.0, 200e-12), (5.0, 400e-12)])
def test_lane_deck_clock_and_length_follow_the_rate(rate, period, monkeypatch, tmp_path):
    monkeypatch.setattr(deck, "header", lambda setting: "* header")
    timeline = lanedeck.Timeline(lanedeck.DARK_PRELUDE_WORDS[int(rate)])
    text = lanedeck.lane_deck(SETTING | {"rate": rate}, "* cells", timeline, 3e-9, tmp_path / "program", 4e-12)
    clock = next(line for line in text.splitlines() if line.startswith("Vckp"))
    assert float(clock.split()[-1].rstrip(")")) == pytest.approx(period)
    stop = next(line for line in text.splitlines() if line.startswith(".tran")).split()[2]
    assert float(stop) == pytest.approx(3e-9 + timeline.bits * period / 2, rel=1e-4)


def test_co_simulation_warnings_fail_the_run(tmp_path, monkeypatch):
    monkeypatch.setattr(lanedeck, "stepped", lambda *arguments: 4e-12)
    (tmp_path / "lane.log").write_text("Warning: mismatched XSPICE/co-simulator input counts: 17/18.\n")
    with pytest.raises(lanedeck.LaneError, match="mismatched"):
        lanedeck.transient(SETTING, "* cells", lanedeck.Timeline(), 3e-9, tmp_path / "program", tmp_path)


# ---- hb_ctrl wrapper ----------------------------------------------------------------------------

def test_the_wrapper_compiles_with_the_run_parameters(tmp_path):
    program = lanedeck.build_ctrl(tmp_path, lanedeck.Timeline(6), CODES, 1)
    assert program.is_file()
    command = (tmp_path / "ctrl_build.log").read_text().splitlines()[0]
    for parameter in ("DAC=131", "TRIME=15", "TRIMO=17", "PRELUDE=6", "HALF=1", "STROBE1=8", "STROBE2=17",
                      "REQUEST_DELAY_PS=300"):
        assert f"-Phb_ctrl_lane.{parameter}" in command


def test_a_compile_error_fails(tmp_path):
    rtl = tmp_path / "rtl"
    rtl.mkdir()
    for name in logic.SOURCES:
        shutil.copy(logic.RTL / name, rtl / name)
    (rtl / "hb_ctrl.sv").write_text((rtl / "hb_ctrl.sv").read_text().replace("endmodule", "endmodul"))
    with pytest.raises(lanedeck.LaneError, match="did not compile"):
        lanedeck.build_ctrl(tmp_path / "run", lanedeck.Timeline(), CODES, 0, rtl=rtl)


# An ideal lane around the wrapper: a SLIP registered at edge k lengthens period k to 18 bits, and edge k + 1 reads the
# 16 pad bits that end the read latency before it, with stream bit 2 i on DE[i] and 2 i + 1 on DO[i].
IDEAL_LANE = """`timescale 1ps/1ps
module ideal_lane;
  logic wclk = 0, por = 0;
  logic [7:0] de = 0, dodd = 0;
  wire pdrstreq, pdholdreq, slip, idle, half;
  wire [7:0] dac;
  wire [4:0] trime, trimo;
  int pad [0:1023];
  int guards [2] = '{`GUARD1, `GUARD2};

  function automatic logic pad_bit(int index);
    return (index >= 0) ? logic'(pad[index]) : 1'b0;
  endfunction

  hb_ctrl_lane #(.DAC(131), .TRIME(15), .TRIMO(17), .PRELUDE(`PRELUDE), .STROBE1(`STROBE1),
                 .STROBE2(`STROBE2)) u_lane (.*);

  initial begin
    int state, first, next_first;
    for (int i = 0; i < 1024; i++) pad[i] = 0;
    state = 7'h7F;
    foreach (guards[j]) begin
      for (int i = 0; i < 16; i++) pad[guards[j] + 16 + i] = (i % 4) < 2;
      for (int i = 0; i < 32; i++) begin
        pad[guards[j] + 32 + i] = (state >> 6) & 1;
        state = ((state << 1) | (((state >> 6) ^ (state >> 5)) & 1)) & 7'h7F;
      end
    end
    #100 por = 1;
    #900 por = 0;
    #760;
    first = 0;
    repeat (`WORDS) begin
      wclk = 1;
      #1;
      next_first = first + (u_lane.ctrl_slip ? 18 : 16);
      #699;
      for (int i = 0; i < 8; i++) begin
        de[i]   = pad_bit(next_first - 16 - `LATENCY + 2 * i);
        dodd[i] = pad_bit(next_first - 15 - `LATENCY + 2 * i);
      end
      #100 wclk = 0;
      #((next_first - first) * 100 - 800);
      first = next_first;
    end
    $finish;
  end
endmodule
"""


@pytest.mark.parametrize("prelude", [0, 6])
def test_hb_ctrl_delivers_both_bursts_from_an_ideal_lane(prelude, tmp_path):
    timeline = lanedeck.Timeline(prelude)
    bench = tmp_path / "ideal_lane.sv"
    bench.write_text(IDEAL_LANE)
    defines = {"PRELUDE": prelude, "STROBE1": timeline.strobes[0], "STROBE2": timeline.strobes[1],
               "GUARD1": timeline.guards[0], "GUARD2": timeline.guards[1], "WORDS": timeline.bits // WORD_BITS,
               "LATENCY": READ_LATENCY[10]}
    program = tmp_path / "ideal_lane"
    subprocess.run(["iverilog", "-g2012", "-o", str(program), "-s", "ideal_lane",
                    *(f"-D{name}={value}" for name, value in defines.items()),
                    *(str(logic.RTL / name) for name in logic.SOURCES), str(lanedeck.WRAPPER), str(bench)],
                   check=True, capture_output=True)
    subprocess.run(["vvp", "-n", str(program)], cwd=tmp_path, check=True, capture_output=True)
    log = lanedeck.parse_ctrl_log((tmp_path / "ctrl.log").read_text())
    lane.check_log(log, timeline, CODES, 0)
    assert [entry["pdrstreq"] for entry in log[:prelude + 1]] == [1] * prelude + [0]
    assert [entry["word"] for entry in log if entry["word_valid"]] == lanedeck.expected_words()
    assert log[-1]["slip_found"] == lanedeck.LATE_POR_BITS and sum(entry["slip"] for entry in log) == 4
    assert log[-1]["checked_words"] == 4 and log[-1]["error_words"] == 0 and log[-1]["timeouts"] == 0


# ---- the model's eye at the lane's phase ---------------------------------------------------------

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
    eye, phase = lane.lane_phase_eye(pulse_parameters(), instants, time, pad, 80.0, start, 32)
    # pulse time counts from 100 ps before the pad's boundary, so a sample on the boundary lies at 100 ps + k UI
    assert phase % 100.0 == pytest.approx((100.0 + sample_ps) % 100.0, abs=2.0)
    assert phase == pytest.approx(expected_phase, abs=2.0)
    assert eye == pytest.approx(expected_eye, abs=2.0)


def test_model_eye_needs_pad_transitions():
    from hohen_burst.stimulus import UI
    time = np.arange(0.0, 12e-9, 1e-12)
    pad = np.full_like(time, 0.35)
    with pytest.raises(lanedeck.LaneError, match="transitions"):
        lane.lane_phase_eye(pulse_parameters(), UI * np.arange(40, 100), time, pad, 80.0, 0.0, 32)


def test_half_rate_model_eye_takes_two_pulses_back_to_back():
    from hohen_burst.stimulus import UI
    time = np.arange(0.0, 24e-9, 1e-12)
    bits = np.floor((time - 30e-12) / (2 * UI)).astype(int)
    pad = 0.35 + 0.04 * np.where(bits % 2 == 0, 1.0, -1.0)
    for sample_ps, expected_phase, expected_eye in ((100.0, 200.0, 80.0), (60.0, 160.0, 16.0)):
        instants = 30e-12 + 1e-12 * sample_ps + 2 * UI * np.arange(40, 100)
        eye, phase = lane.lane_phase_eye(pulse_parameters(), instants, time, pad, 80.0, 0.0, 32, 2 * UI)
        assert phase == pytest.approx(expected_phase, abs=2.0)
        assert eye == pytest.approx(expected_eye, abs=2.0)


# ---- half speed ---------------------------------------------------------------------------------

def test_bit_time_of_each_rate():
    from hohen_burst.stimulus import UI
    assert lanedeck.bit_time(SETTING | {"rate": 10.0}) == pytest.approx(UI)
    assert lanedeck.bit_time(SETTING | {"rate": 5.0}) == pytest.approx(2 * UI)
    assert lanedeck.half(SETTING | {"rate": 5.0}) == 1 and lanedeck.half(SETTING | {"rate": 10.0}) == 0
    with pytest.raises(lanedeck.LaneError, match="2.5 Gb/s"):
        lanedeck.bit_time(SETTING | {"rate": 2.5})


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


def test_a_time_reversal_in_hb_ctrl_runs_again_at_the_next_finer_step(tmp_path, monkeypatch):
    run, tried = run_stopping_at(3.5e-12, "Error: time reversal (1.5919e-08->1.591791585e-08) in Icarus Shim VPI!")
    monkeypatch.setattr(lanedeck.spice, "run", run)
    step = lanedeck.stepped({"process": "tt"}, tmp_path, "lane", lambda step: repr(step))
    assert step == 3e-12 and tried == [4e-12, 3e-12]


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
