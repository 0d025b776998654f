# ---------------------------------------------------------------------------
# lane.py  two-burst transistor lane bench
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


# ---- training on the model ----------------------------------------------------------------------

def train(setting, text, folder):
    """The model of this lane from its blocks, and hb_ctrl's codes and requests found on it."""
    parameters, offsets, decks = blocks.measure_blocks(setting, text, folder / "blocks", mismatch=False)
    record = logic.lane_record(parameters, offsets, folder / "logic", por_late_bits=lanedeck.LATE_POR_BITS,
                               rate=int(setting["rate"]), burst_gap=lanedeck.BURST_GAP_WORDS)
    (folder / "record.json").write_text(json.dumps(record))
    return parameters, offsets, decks, record


# ---- figures ------------------------------------------------------------------------------------

def half_rate_pulse(time_ps, pulse_mv, ui_ps, bit_ps):
    """The model's pulse for a bit of bit_ps, as full-rate pulses back to back."""
    total = np.array(pulse_mv, dtype=float)
    for shift in np.arange(ui_ps, bit_ps - 1e-9, ui_ps):
        total = total + np.interp(time_ps - shift, time_ps, pulse_mv, left=0.0, right=0.0)
    return total


def lane_phase_eye(parameters, instants, time, pad, swing_mv, start, replay, bit=UI):
    """The model's peak-distortion eye at the phase where the lane's slicers sample, for a burst of swing_mv.

    The model's pulse time is counted from PULSE_LEAD before the pad's half-height crossing, so the phase is taken
    against the pad's own bit boundaries in the second burst's data."""
    first = start + (replay.guards[1] + 2 * WORD_BITS) * bit
    last = start + (replay.guards[1] + 4 * WORD_BITS) * bit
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


def figures(setting, table, start, text, folder, replay, parameters, predicted):
    vdd, time = setting["vdd"], table["time"]
    bit = lanedeck.bit_time(setting)
    word = WORD_BITS * bit
    bits, _ = lanedeck.sent_bits(setting, replay)
    burst_bits = [bits[guard:guard + 4 * WORD_BITS] for guard in replay.guards]
    found = {}

    # word clock as predicted from the SLIP requests
    edges = measure.crossings(time, table["v(wclk)"], vdd / 2)
    edges = edges[edges > predicted[0] - word / 2]
    count = min(len(edges), replay.words)
    if count < replay.words or np.max(np.abs(edges[:count] - predicted[:count])) > 30e-12:
        raise LaneError(f"the word clock left the edges that the SLIP requests predict: {1e12 * edges[:count]} ps "
                        f"against {1e12 * predicted[:count]} ps")
    found["slip_requests"] = sum(replay.requests["slip"][:replay.words])

    # words, each burst placed by the first one's alignment and the bits that the slips drop
    _, even, odd = measure.demux_words(time, table["v(wclk)"], [table[f"v(de{index})"] for index in range(8)],
                                       [table[f"v(do{index})"] for index in range(8)], vdd)
    pairing, offset, _ = measure.align(even, odd, burst_bits[0])
    stream = measure.interleave(even, odd, pairing)
    total = 0
    for number, (guard, sent) in enumerate(zip(replay.guards, burst_bits), 1):
        lost = 2 * sum(1 for bit in replay.dropped() if replay.guards[0] + 4 * WORD_BITS <= bit < guard)
        errors, _ = measure.word_errors(stream, offset + guard - replay.guards[0] - lost, sent)
        found[f"burst{number}_word_errors"] = errors
        total += errors
    found["word_errors"] = total
    found["data_bits"] = sum(int(np.count_nonzero(sent[2 * WORD_BITS:] != DARK)) for sent in burst_bits)

    # eye at the slicers' sampling instants
    instants = np.sort(np.concatenate([measure.crossings(time, table[f"v(xlane.{clock})"], vdd / 2) for clock in ("cke", "cko")]))
    instants = instants[(instants > start) & (instants < time[-1])]
    eye_input = table["v(xlane.limp)"] - table["v(xlane.limn)"]
    values = measure.sample(time, eye_input, instants)
    latency = measure.bit_latency(instants, values, bits, start, bit=bit)
    index = np.floor((instants - start) / bit).astype(int) - latency
    for number, guard in enumerate(replay.guards, 1):
        first, last = guard + WORD_BITS, guard + 4 * WORD_BITS
        chosen = (index >= first) & (index < last)
        found[f"burst{number}_eye_mv"] = 1e3 * measure.inner_eye(values[chosen], bits[index[chosen]])
        if number == 2:
            offset, width = measure.sampling_offset(time, eye_input, instants[chosen], bits[index[chosen]], bit)
            found["sampling_offset_ps"], found["eye_open_ps"] = 1e12 * offset, 1e12 * width
    found["eye_mv"] = found["burst2_eye_mv"]

    # the model's eye at the same swing and phase
    found["eye_model_mv"], found["eye_model_phase_ps"] = lane_phase_eye(
        parameters, instants, time, table["v(pad)"], setting["weak_mvpp"], start, replay, bit)
    found["eye_model_error_pct"] = 100.0 * abs(found["eye_model_mv"] - found["eye_mv"]) / found["eye_mv"]

    # threshold against the dark reference
    with lanedeck.DarkReference(setting, text, folder, table, replay.codes[0]) as reference:
        reference.take(start, start + replay.guards[0] * bit, "the first guard")
        for number, guard in enumerate(replay.guards, 1):
            error, swing = reference.burst(f"null_burst{number}", start + (guard + WORD_BITS) * bit, bit)
            found[f"burst{number}_vth_error_pct"], found[f"burst{number}_swing_mv"] = error, 1e3 * swing
    found["vth_error_pct"] = found["burst2_vth_error_pct"]

    # energy over both bursts' data
    windows = [(start + (guard + 2 * WORD_BITS) * bit, start + (guard + 4 * WORD_BITS) * bit) for guard in replay.guards]
    found["energy_pj_bit"] = 1e12 * measure.energy_per_bit(time, table["i(vlane)"], vdd, windows, found["data_bits"])
    return found


ORDER = ["word_errors", "data_bits", "eye_mv", "vth_error_pct", "energy_pj_bit", "eye_model_error_pct", "eye_model_mv",
         "eye_model_phase_ps", "dac_code", "trim_even_code", "trim_odd_code", "offset_flag", "slip_found", "slip_requests",
         "model_word_errors", "burst1_word_errors", "burst2_word_errors", "burst1_eye_mv", "burst2_eye_mv",
         "burst1_vth_error_pct", "burst2_vth_error_pct", "burst1_swing_mv", "burst2_swing_mv", "step_ps", "cpu_s",
         "sampling_offset_ps", "eye_open_ps"]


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
                        help="extra clock-to-output of the request flops in seconds, never for sign-off")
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
        replay = lanedeck.Replay(record, prelude=lanedeck.DARK_PRELUDE_WORDS[int(setting["rate"])])
        first = lanedeck.timing_run(setting, text, folder)
        edges = lanedeck.predicted_edges(first, replay, bit)
        start = lanedeck.grid_start(first, bit)
        step = lanedeck.transient(setting, text, replay, start, edges, arguments.request_delay, folder)
        found = figures(setting, spice.read_table(folder / "lane.txt"), start, text, folder, replay, parameters, edges)
    except Exception as error:
        if not isinstance(error, (spice.SpiceError, measure.MeasureError, netlist.NetlistError, LaneError,
                                  DeckError, model.ModelError, blocks.BlocksError, logic.LogicError)):
            raise
        print(f"lane: {error}", file=sys.stderr)
        return 1
    found |= {"dac_code": record["dac"], "trim_even_code": record["trime"], "trim_odd_code": record["trimo"],
              "offset_flag": int(record["offset_flag"]), "slip_found": record["slip_found"],
              "model_word_errors": record["word_errors"], "step_ps": 1e12 * step, "cpu_s": deck.cpu_seconds()}
    sent, _ = lanedeck.sent_bits(setting, replay)
    (folder / "lane.json").write_text(json.dumps({"start": start, "guards": replay.guards, "sent": [int(bit) for bit in sent],
                                                  "setting": setting, "figures": found}, indent=1))
    print(f"codes: DAC {record['dac']} (even {record['dac_even']}, odd {record['dac_odd']}), trims {record['trime']} "
          f"and {record['trimo']}, found by hb_ctrl (RTL under cocotb on Icarus) on the model of this corner, whose "
          f"parameters and offsets the blocks measured in this run")
    for name in ORDER:
        print(f"{name} = {found[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
