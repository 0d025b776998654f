# ---------------------------------------------------------------------------
# lane.py  two-burst transistor lane bench with hb_ctrl
# ---------------------------------------------------------------------------
import argparse
import json
import os
import sys
from pathlib import Path

import numpy as np

from . import blocks, deck, lanedeck, logic, measure, model, netlist, spice
from .deck import DeckError
from .lanedeck import LaneError
from .stimulus import DARK, UI, WORD_BITS

# ---- constants ----------------------------------------------------------------------------------

# A logged edge is the digital event of the bridge, which comes up to a time step after the analog crossing.
EDGE_MATCH         = 10e-12
PERIOD_TOLERANCE   = 0.25
SLIP_BITS          = 2


# ---- training on the model ----------------------------------------------------------------------

def train(setting, text, folder):
    """The model of this lane from its blocks, and hb_ctrl's codes and requests found on it."""
    parameters, offsets, decks = blocks.measure_blocks(setting, text, folder / "blocks", mismatch=False)
    record = logic.lane_record(parameters, offsets, folder / "logic", por_late_bits=lanedeck.LATE_POR_BITS,
                               rate=int(setting["rate"]), burst_gap=lanedeck.BURST_GAP_WORDS)
    (folder / "record.json").write_text(json.dumps(record))
    return parameters, offsets, decks, record


# ---- hb_ctrl's log ------------------------------------------------------------------------------

def check_log(log, timeline, codes, half_rate):
    """hb_ctrl held the codes and HALF it was built with, calibrated on time and placed both guards where the pad
    has them."""
    for name, code in zip(("dac", "trime", "trimo"), codes):
        moved = sorted({entry[name] for entry in log} - {code})
        if moved:
            raise LaneError(f"hb_ctrl's {name} left code {code} for {moved}")
    if any(entry["half"] != half_rate for entry in log):
        raise LaneError(f"hb_ctrl's HALF left {half_rate}")
    calibrated = next((entry["edge"] for entry in log if entry["calibrated"]), None)
    if calibrated != timeline.strobes[0] - 1:
        raise LaneError(f"calibrated rose at edge {calibrated}, not at {timeline.strobes[0] - 1} ahead of the first "
                        f"strobe")
    resets = [entry["edge"] for entry in log if entry["pdrstreq"] and entry["edge"] > timeline.prelude]
    wanted = [edge - 1 for edge in timeline.guard_edges]
    if resets != wanted:
        raise LaneError(f"hb_ctrl requested burst resets at edges {resets}, not at {wanted} ahead of the guards")


def match_edges(crossings, log, tolerance=EDGE_MATCH):
    """The WCLK crossing of each logged edge, and the index of the first among all crossings."""
    crossings = np.asarray(crossings)
    times = np.array([entry["time"] for entry in log])
    first = int(np.argmin(np.abs(crossings - times[0]))) if len(crossings) else 0
    matched = crossings[first:first + len(times)]
    if len(matched) < len(times) or np.max(np.abs(matched - times)) > tolerance:
        raise LaneError("hb_ctrl's edges do not match the WCLK waveform's")
    return matched, first


def check_periods(edges, slips, bit):
    """Every WCLK period is a word, or a word and 2 bits where hb_ctrl registered SLIP at the edge that opens it."""
    lengths = np.diff(edges) / bit
    wanted = np.where(np.asarray(slips[:len(lengths)], dtype=bool), WORD_BITS + SLIP_BITS, WORD_BITS)
    wrong = np.nonzero(np.abs(lengths - wanted) > PERIOD_TOLERANCE)[0]
    if len(wrong):
        shown = ", ".join(f"edge {index}: {lengths[index]:.2f} bits for {wanted[index]}" for index in wrong[:4])
        raise LaneError(f"the word clock does not follow hb_ctrl's SLIPs ({shown})")


# ---- words --------------------------------------------------------------------------------------

def word_errors(received, expected, checker_errors=0, checked=None):
    """Words missing, wrong or extra against those expected in order, never fewer than the checker's own errors
    and the words it never checked, as the logic bench counts them."""
    return logic.word_errors({"expected_words": expected, "words": received, "checker_error_words": checker_errors,
                              "checked_words": len(expected) if checked is None else checked})


def burst_words(delivered, guard_edges):
    """Delivered (edge, word) pairs split by burst: a word belongs to the last burst whose first data word began at
    or before its edge, and an earlier word to the first burst."""
    split = [[] for _ in guard_edges]
    for edge, word in delivered:
        number = max([0] + [index for index, guard in enumerate(guard_edges) if edge >= guard + 2])
        split[number].append(word)
    return split


def lost_bits(edges, slips, begin, end):
    """Bits that SLIPs registered at edges between begin and end drop from the demux stream."""
    return SLIP_BITS * sum(1 for edge, slip in zip(edges, slips) if slip and begin <= edge < end)


def read_latency(edges, pairing, offsets, guards, slips):
    """Median bits from the end of the youngest pad bit in each burst word to the WCLK edge that reads it, on the
    pad's grid, where edge j lies at bit 16 j and 2 bits later for each SLIP registered before it.

    offsets[n] is the stream index of burst n's guard. Even bit k of the word read at edge j sits at stream index
    16 j + 2 k and odd bit k at 16 j + 2 k + 1 - 2 pairing."""
    found = []
    for offset, guard in zip(offsets, guards):
        for index in range(len(edges)):
            youngest = WORD_BITS * index + WORD_BITS - 1 - min(2 * pairing, 1)
            inside = WORD_BITS * index + WORD_BITS - 2 - offset
            if WORD_BITS <= inside < 4 * WORD_BITS:
                pad = guard + youngest - offset
                found.append(WORD_BITS * index + SLIP_BITS * sum(slips[:index]) - (pad + 1))
    if not found:
        raise LaneError("no WCLK edge reads a burst word")
    return float(np.median(found))


# ---- detector windows ---------------------------------------------------------------------------

def window_positions(time, reset, hold, level, preambles, after):
    """For each burst, the reset window's start and end and the next hold's start, as times less the preamble's
    start. The window is the last to open before the preamble ends, after the bound given."""
    rises = measure.crossings(time, reset, level, rising=True)
    falls = measure.crossings(time, reset, level, rising=False)
    holds = measure.crossings(time, hold, level, rising=True)
    found = []
    for number, (preamble, bound) in enumerate(zip(preambles, after), 1):
        opened = rises[(rises > bound) & (rises < preamble[1])]
        if len(opened) == 0:
            raise LaneError(f"no reset window opens for burst {number}")
        closed = falls[falls > opened[-1]]
        if len(closed) == 0:
            raise LaneError(f"the reset window of burst {number} never closes")
        held = holds[holds > closed[0]]
        if len(held) == 0:
            raise LaneError(f"the detectors are never held after burst {number}'s reset window")
        found.append((opened[-1] - preamble[0], closed[0] - preamble[0], held[0] - preamble[0]))
    return found


# Each burst's reset window must close before its preamble, and its hold open within the preamble and at most
# 2 bits after its end: clkdiv's hold follows the word clock edge by about a bit at the pad. The first burst comes
# before alignment, so its hold may open anywhere in the preamble, the second must be held within a bit of its end.
HOLD_BITS          = {1: (1, WORD_BITS + 2), 2: (WORD_BITS - 1, WORD_BITS + 2)}


def window_error(found):
    """Largest distance in bits by which a burst's reset window or hold falls outside its own guard and preamble."""
    worst = 0.0
    for number, (earliest, latest) in HOLD_BITS.items():
        hold = found[f"burst{number}_hold_bits"]
        worst = max(worst, found[f"burst{number}_reset_end_bits"], earliest - hold, hold - latest)
    return worst


# ---- model eye ----------------------------------------------------------------------------------

def half_rate_pulse(time_ps, pulse_mv, ui_ps, bit_ps):
    """The model's pulse for a bit of bit_ps, as full-rate pulses back to back."""
    total = np.array(pulse_mv, dtype=float)
    for shift in np.arange(ui_ps, bit_ps - 1e-9, ui_ps):
        total = total + np.interp(time_ps - shift, time_ps, pulse_mv, left=0.0, right=0.0)
    return total


def lane_phase_eye(parameters, instants, time, pad, swing_mv, start, guard, bit=UI):
    """The model's peak-distortion eye at the phase where the lane's slicers sample, for a burst of swing_mv whose
    guard starts at pad bit guard.

    The model's pulse time is counted from PULSE_LEAD before the pad's half-height crossing, so the phase is taken
    against the pad's own bit boundaries in the burst's data."""
    first = start + (guard + 2 * WORD_BITS) * bit
    last = start + (guard + 4 * WORD_BITS) * bit
    inside = (time >= first) & (time <= last)
    level = 0.5 * (pad[inside].max() + pad[inside].min())
    boundaries = np.concatenate([measure.crossings(time[inside], pad[inside], level, rising=edge) for edge in (True, False)])
    if len(boundaries) < 4:
        raise LaneError("the second burst's data has too few pad transitions to place the sampling phase")
    reference = boundaries[0]
    spread = ((boundaries - reference + bit / 2) % bit) - bit / 2
    reference += float(np.median(spread))
    offsets = ((instants[(instants > first) & (instants < last)] - reference) % bit)
    phase_in_bit = float(np.median(offsets))
    bit_ps = 1e12 * bit
    time_ps = parameters.pulse_time_ps
    pulse_mv = half_rate_pulse(time_ps, parameters.pulse_mv, parameters.ui_ps, bit_ps)
    peak = float(time_ps[np.argmax(pulse_mv)])
    lead = 1e12 * blocks.PULSE_LEAD
    candidates = lead + 1e12 * phase_in_bit + bit_ps * np.arange(-2, 8)
    phase = float(candidates[np.argmin(np.abs(candidates - peak))])
    scale = swing_mv / parameters.pulse_height_mv
    return scale * model.inner_eye(time_ps, pulse_mv, bit_ps, phase), phase


# ---- figures ------------------------------------------------------------------------------------

def figures(setting, table, log, start, text, folder, timeline, parameters, codes):
    vdd, time = setting["vdd"], table["time"]
    bit = lanedeck.bit_time(setting)
    bits, _ = lanedeck.sent_bits(setting, timeline)
    guards = timeline.guards
    burst_bits = [bits[guard:guard + 4 * WORD_BITS] for guard in guards]
    found = {}

    # hb_ctrl's view of the run
    check_log(log, timeline, codes, lanedeck.half(setting))
    crossings = measure.crossings(time, table["v(wclk)"], vdd / 2)
    edges, first = match_edges(crossings, log)
    slips = [entry["slip"] for entry in log]
    check_periods(edges, slips, bit)
    found["slip_requests"] = sum(slips)

    # words that hb_ctrl delivered and checked
    expected = lanedeck.expected_words()
    delivered = [(entry["edge"], entry["word"]) for entry in log if entry["word_valid"]]
    last = log[-1]
    found["word_errors"] = word_errors([word for _, word in delivered], expected, last["error_words"],
                                       last["checked_words"])
    found["data_bits"] = WORD_BITS * last["checked_words"]
    found["valid_words"] = len(delivered)
    found["ctrl_slip_found"] = last["slip_found"]
    found["timeouts"] = last["timeouts"]
    found["ctrl_error_bits"] = last["error_bits"]
    for number, words in enumerate(burst_words(delivered, timeline.guard_edges), 1):
        found[f"burst{number}_word_errors"] = word_errors(words, expected[2 * number - 2:2 * number])

    # the same DE and DO on the bench's own aligner
    _, even, odd = measure.demux_words(time, table["v(wclk)"], [table[f"v(de{index})"] for index in range(8)],
                                       [table[f"v(do{index})"] for index in range(8)], vdd)
    even, odd = even[first:first + len(log)], odd[first:first + len(log)]
    read = np.array([[(entry[name] >> index) & 1 for index in range(8)] for name in ("de", "dodd") for entry in log])
    bench = np.concatenate([even, odd])
    found["read_mismatch_bits"] = int(np.count_nonzero((bench != measure.INVALID) & (bench != read)))
    pairing, offset, _ = measure.align(even, odd, burst_bits[0])
    stream = measure.interleave(even, odd, pairing)
    lost = lost_bits(edges, slips, start + timeline.ends[0] * bit, start + timeline.preambles[1] * bit)
    offsets = [offset, offset + guards[1] - guards[0] - lost]
    total = 0
    for number, (place, sent) in enumerate(zip(offsets, burst_bits), 1):
        errors, _ = measure.word_errors(stream, place, sent)
        found[f"burst{number}_demux_word_errors"] = errors
        total += errors
    found["demux_word_errors"] = total
    found["read_latency_bits"] = read_latency(edges, pairing, offsets, guards, slips)

    # detector windows against each preamble at the pad
    preambles = [(start + preamble * bit, start + (preamble + WORD_BITS) * bit) for preamble in timeline.preambles]
    bounds = [start, start + timeline.ends[0] * bit]
    positions = window_positions(time, table["v(xlane.pdrst)"], table["v(xlane.pdhold)"], vdd / 2, preambles, bounds)
    for number, (opened, closed, held) in enumerate(positions, 1):
        found[f"burst{number}_reset_start_bits"] = opened / bit
        found[f"burst{number}_reset_end_bits"] = closed / bit
        found[f"burst{number}_hold_bits"] = held / bit
    found["window_error_bits"] = window_error(found)

    # eye at the slicers' sampling instants
    instants = np.sort(np.concatenate([measure.crossings(time, table[f"v(xlane.{clock})"], vdd / 2) for clock in ("cke", "cko")]))
    instants = instants[(instants > start) & (instants < time[-1])]
    eye_input = table["v(xlane.limp)"] - table["v(xlane.limn)"]
    values = measure.sample(time, eye_input, instants)
    latency = measure.bit_latency(instants, values, bits, start, bit=bit)
    index = np.floor((instants - start) / bit).astype(int) - latency
    for number, guard in enumerate(guards, 1):
        chosen = (index >= guard + WORD_BITS) & (index < guard + 4 * WORD_BITS)
        found[f"burst{number}_eye_mv"] = 1e3 * measure.inner_eye(values[chosen], bits[index[chosen]])
        if number == 2:
            shift, width = measure.sampling_offset(time, eye_input, instants[chosen], bits[index[chosen]], bit)
            found["sampling_offset_ps"], found["eye_open_ps"] = 1e12 * shift, 1e12 * width
    found["eye_mv"] = found["burst2_eye_mv"]

    # the model's eye at the same swing and phase
    found["eye_model_mv"], found["eye_model_phase_ps"] = lane_phase_eye(
        parameters, instants, time, table["v(pad)"], setting["weak_mvpp"], start, guards[1], bit)
    found["eye_model_error_pct"] = 100.0 * abs(found["eye_model_mv"] - found["eye_mv"]) / found["eye_mv"]

    # threshold against the dark reference
    with lanedeck.DarkReference(setting, text, folder, table, codes[0]) as reference:
        reference.take(start, start + guards[0] * bit, "the first guard")
        for number, preamble in enumerate(timeline.preambles, 1):
            error, swing = reference.burst(f"null_burst{number}", start + preamble * bit, bit)
            found[f"burst{number}_vth_error_pct"], found[f"burst{number}_swing_mv"] = error, 1e3 * swing
    found["vth_error_pct"] = found["burst2_vth_error_pct"]

    # energy over both bursts' data, a bit sent at a time
    windows = [(start + (guard + 2 * WORD_BITS) * bit, start + end * bit) for guard, end in zip(guards, timeline.ends)]
    sent = sum(int(np.count_nonzero(burst[2 * WORD_BITS:] != DARK)) for burst in burst_bits)
    found["energy_pj_bit"] = 1e12 * measure.energy_per_bit(time, table["i(vlane)"], vdd, windows, sent)
    return found


ORDER = ["word_errors", "data_bits", "valid_words", "ctrl_slip_found", "timeouts", "ctrl_error_bits",
         "demux_word_errors", "window_error_bits", "read_latency_bits", "read_mismatch_bits", "eye_mv", "vth_error_pct", "energy_pj_bit",
         "eye_model_error_pct", "eye_model_mv", "eye_model_phase_ps", "dac_code", "trim_even_code", "trim_odd_code",
         "offset_flag", "model_slip_found", "slip_requests", "model_word_errors", "burst1_word_errors",
         "burst2_word_errors", "burst1_demux_word_errors", "burst2_demux_word_errors", "burst1_reset_start_bits",
         "burst1_reset_end_bits", "burst1_hold_bits", "burst2_reset_start_bits", "burst2_reset_end_bits",
         "burst2_hold_bits", "burst1_eye_mv", "burst2_eye_mv", "burst1_vth_error_pct", "burst2_vth_error_pct",
         "burst1_swing_mv", "burst2_swing_mv", "step_ps", "cpu_s", "sampling_offset_ps", "eye_open_ps"]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m hohen_burst.lane")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--wire", type=float, default=1.0)
    parser.add_argument("--weak", type=float, default=80.0)
    parser.add_argument("--rate", type=float, default=10.0)
    parser.add_argument("--folder")
    parser.add_argument("--behavioural", action="store_true", help="behavioural views, never for sign-off")
    parser.add_argument("--cells", help="a folder of trial cells, never for sign-off")
    parser.add_argument("--request-delay", type=float, default=0.0,
                        help="clock-to-output of hb_ctrl's outputs beyond its own 300 ps, in seconds, never for sign-off")
    arguments = parser.parse_args(argv)
    setting = deck.settings(arguments)
    if setting["rate"] not in lanedeck.RATES:
        print(f"lane: the lane has no {setting['rate']:g} Gb/s mode", file=sys.stderr)
        return 2
    bit = lanedeck.bit_time(setting)
    if (arguments.behavioural or arguments.cells or arguments.request_delay) and os.environ.get("SIGNOFF_NETLIST"):
        print("lane: trial views and request delays never run under signoff", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR") or arguments.folder or
                  deck.ROOT / "build" / "lane" / (f"{setting['corner']}-wire{setting['wirefac']:g}-weak{setting['weak_mvpp']:g}"
                                                   + ("" if setting["rate"] == 10 else f"-rate{setting['rate']:g}")))
    folder.mkdir(parents=True, exist_ok=True)

    try:
        text = deck.lane_netlist(arguments.behavioural, arguments.cells)
        parameters, offsets, decks, record = train(setting, text, folder)
        codes = (record["dac"], record["trime"], record["trimo"])
        timeline = lanedeck.Timeline(lanedeck.DARK_PRELUDE_WORDS[int(setting["rate"])])
        program = lanedeck.build_ctrl(folder, timeline, codes, lanedeck.half(setting),
                                      lanedeck.CTRL_DELAY + arguments.request_delay)
        first = lanedeck.timing_run(setting, text, folder)
        start = lanedeck.grid_start(first, bit)
        (folder / lanedeck.CTRL_LOG).unlink(missing_ok=True)
        step = lanedeck.transient(setting, text, timeline, start, program, folder)
        log = lanedeck.read_ctrl_log(folder)
        found = figures(setting, spice.read_table(folder / "lane.txt"), log, start, text, folder, timeline,
                        parameters, codes)
    except Exception as error:
        if not isinstance(error, (spice.SpiceError, measure.MeasureError, netlist.NetlistError, LaneError,
                                  DeckError, model.ModelError, blocks.BlocksError, logic.LogicError)):
            raise
        print(f"lane: {error}", file=sys.stderr)
        return 1
    found |= {"dac_code": record["dac"], "trim_even_code": record["trime"], "trim_odd_code": record["trimo"],
              "offset_flag": int(record["offset_flag"]), "model_slip_found": record["slip_found"],
              "model_word_errors": record["word_errors"], "step_ps": 1e12 * step, "cpu_s": deck.cpu_seconds()}
    sent, _ = lanedeck.sent_bits(setting, timeline)
    (folder / "lane.json").write_text(json.dumps({"start": start, "guards": timeline.guards,
                                                  "strobes": timeline.strobes, "sent": [int(bit) for bit in sent],
                                                  "setting": setting, "figures": found}, indent=1))
    print(f"codes: DAC {record['dac']} (even {record['dac_even']}, odd {record['dac_odd']}), trims {record['trime']} "
          f"and {record['trimo']}, found by hb_ctrl (RTL under cocotb on Icarus) on the model of this corner and "
          f"loaded into hb_ctrl's calibration end in the lane run, where hb_ctrl (RTL on Icarus under d_cosim) "
          f"reads WCLK, DE and DO and drives the lane's requests")
    for name in ORDER:
        print(f"{name} = {found[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
