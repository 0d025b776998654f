# ---------------------------------------------------------------------------
# idle.py  idle power and the wake of the burst after idle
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
from .stimulus import DARK, UI, WORD_BITS, burst, prbs7

# ---- constants ----------------------------------------------------------------------------------

REQUESTS            = ("pdrstreq", "pdholdreq", "slip", "idle")
SAVED               = (*lanedeck.SAVED, "v(idle)")
BURST_BITS          = 4 * WORD_BITS
WAKE_TOLERANCE      = 0.25e-3
WAKE_WINDOW_BITS    = 2

# Bits allowed from the pad to the slicers' decision (channel and chain delay) before a capture counts as closed.
SLICER_LATENCY_BITS = 2

# The burst after idle is taken on a word clock that is already aligned, as it is after the bursts that come before
# any idle state in service. POR on the pad's grid leaves no SLIP to make, and the lane bench covers the alignment.
ALIGNED_POR_BITS    = 0

# The idle power is taken over the last idle word, and it must agree with the word before it within this share of
# the active power (half a point of idle_pct), so a supply still settling is never reported as idle power.
IDLE_SETTLE_SHARE   = 0.005


class IdleError(LaneError):
    pass


# ---- replay -------------------------------------------------------------------------------------

class WakeReplay:
    """hb_ctrl's record with idle enabled, from its last calibration word to the end of the first burst, mapped
    one for one onto the lane's word clock.

    Lane edge 0 registers the last reset request and edge 1 the dark hold request, as in the lane bench, after the
    prelude's repeats of the reset word. The words in which hb_ctrl waits for the first strobe are all kept, because
    IDLE is high in them, and the strobe drops IDLE the record's lead ahead of the guard.
    """

    def __init__(self, record, burst_bits=BURST_BITS, prelude=0):
        cycles = record["cycles"]
        first = record["calibration_end"] - 1
        if first < 0:
            raise IdleError("the logic's record ends calibration before its first edge")
        if not record["guard_cycles"] or not record["guard_bits"]:
            raise IdleError("the record holds no burst after calibration")
        kept = list(range(first, len(cycles["idle"])))
        self.kept, bits = lanedeck.with_prelude(kept, [record["edge_bits"][edge] for edge in kept], prelude)
        self.origin = bits[0]
        self.edge_bits = [bit - self.origin for bit in bits]
        self.requests = {name: [int(cycles[name][edge]) for edge in self.kept] for name in REQUESTS}
        self.guard = int(record["guard_bits"][0]) - self.origin
        self.guard_edge = record["guard_cycles"][0] - first + prelude
        for name in ("dac", "trime", "trimo"):
            settled = {cycles[name][edge] for edge in self.kept}
            if settled != {record[name]}:
                raise IdleError(f"the record's {name} code moves after calibration: {sorted(settled)}")
        self.codes = (record["dac"], record["trime"], record["trimo"])

        # idle state ahead of the guard
        idle = self.requests["idle"][:self.guard_edge]
        rises = [edge for edge in range(1, len(idle)) if idle[edge] and not idle[edge - 1]]
        if not rises:
            raise IdleError("IDLE never rises between calibration and the first guard")
        self.idle_rise = rises[-1]
        falls = [edge for edge in range(self.idle_rise, len(idle)) if not idle[edge]]
        if not falls:
            raise IdleError("IDLE is still high at the first guard")
        self.idle_fall = falls[0]
        if any(idle[self.idle_fall:]):
            raise IdleError("IDLE rises again between the wake and the guard")
        self.lead_words = self.guard_edge - self.idle_fall

        # The demultiplexers deliver a word at the edge after the one that closes its capture.
        last = self.guard + burst_bits + SLICER_LATENCY_BITS
        closing = next((index for index, bit in enumerate(self.edge_bits) if bit >= last), None)
        if closing is None or closing + 1 >= len(self.edge_bits):
            raise IdleError("the record is shorter than the idle run")
        self.words = closing + 1
        self.bits = self.edge_bits[self.words]
        later = self.requests["idle"][self.guard_edge:self.words + 1]
        self.sleep = self.guard_edge + later.index(1) if 1 in later else None
        if any(bit < self.guard + burst_bits for bit in self.dropped()):
            raise IdleError("a SLIP drops bits before the end of the burst")

    def dropped(self):
        """Bits after lane edge 0 at which a period longer than a word starts, each of which loses 2 bits."""
        periods = np.diff(self.edge_bits[:self.words + 1])
        return [int(self.edge_bits[index]) for index, length in enumerate(periods) if length > WORD_BITS]


def wake_bits(setting, replay):
    """Pad bits from the start of lane word 0, DARK up to the guard, and the burst after idle at the weak swing."""
    bits = np.full(replay.bits, DARK)
    swing = np.zeros(replay.bits)
    pattern = burst(prbs7(64)[:32])
    bits[replay.guard:replay.guard + len(pattern)] = pattern
    swing[replay.guard:replay.guard + len(pattern)] = setting["weak_mvpp"] / 1e3
    return bits, swing


# ---- deck ---------------------------------------------------------------------------------------

def idle_deck(setting, text, replay, start, edges, step):
    bits, swing = wake_bits(setting, replay)
    body = [*lanedeck.source_lines(setting, bits, swing, start),
            *deck.static_inputs({"HALF": lanedeck.half(setting)} | deck.code_bits(*replay.codes))]

    # IDLE is registered like hb_ctrl's requests
    for name in REQUESTS:
        body.append(lanedeck.request_line(setting, name, edges, replay.requests[name]))
        body.append(f"x{name}_ff {name}_d wclk {name} vddb 0 bench_dff")

    body.append("xlane " + " ".join(lanedeck.PINS) + " lane")
    body += netlist.wire_lines([pin for pin in lanedeck.PINS if pin not in netlist.GROUND], prefix="top")
    stop = start + (replay.bits + lanedeck.FLUSH_BITS) * lanedeck.bit_time(setting)
    body += [f".tran 1p {stop:.4e} 0 {step:.0e} uic", ".control", "run", "set wr_singlescale", "set wr_vecnames",
             "wrdata idle.txt " + " ".join(SAVED), ".endc"]
    return "\n".join(["* hohen-burst lane, idle and the burst after it", deck.header(setting), text,
                      deck.bench_includes(), f".param wirefac={setting['wirefac']}", f".save {' '.join(SAVED)}",
                      *body, ".end", ""])


def transient(setting, text, replay, start, edges, folder):
    """The run at the coarsest step that goes through, and that step."""
    return lanedeck.stepped(setting, folder, "idle", lambda step: idle_deck(setting, text, replay, start, edges, step))


# ---- figures ------------------------------------------------------------------------------------

def powers(time, current, vdd, edges, replay, start, bit=UI):
    """Active power over the burst's data words and idle power over the last idle word, in watts. Where IDLE rises
    again before the data ends, the active window stops at that edge."""
    data = [start + (replay.guard + 2 * WORD_BITS) * bit, start + (replay.guard + 4 * WORD_BITS) * bit]
    if replay.sleep is not None:
        data[1] = min(data[1], edges[replay.sleep])
    if data[1] - data[0] < WORD_BITS * bit:
        raise IdleError("IDLE rises again within the burst's first data word, which leaves no active window")
    active = measure.mean_power(time, current, vdd, *data)
    if replay.idle_fall - replay.idle_rise < 2:
        raise IdleError("the idle state lasts less than two words, too short to show that its current has settled")
    last = (edges[replay.idle_fall - 1], edges[replay.idle_fall])
    before = (edges[replay.idle_fall - 2], edges[replay.idle_fall - 1])
    idle = measure.mean_power(time, current, vdd, *last)
    earlier = measure.mean_power(time, current, vdd, *before)
    if abs(idle - earlier) > IDLE_SETTLE_SHARE * active:
        raise IdleError(f"the idle power still moves from {1e3 * earlier:.4g} to {1e3 * idle:.4g} mW between the "
                        f"last two idle words")
    return active, idle


def first_word(time, table, vdd, idle_fall):
    """Both demultiplexers' first word read after the slicer clocks come back, and whether every bit of it lies at
    a valid level. The bits of words read during idle are also checked for valid levels."""
    edges, even, odd = measure.demux_words(time, table["v(wclk)"], [table[f"v(de{index})"] for index in range(8)],
                                           [table[f"v(do{index})"] for index in range(8)], vdd)
    clocks = measure.crossings(time, table["v(xlane.cke)"], vdd / 2)
    returned = clocks[clocks > idle_fall]
    if len(returned) == 0:
        raise IdleError("the slicer clock never comes back after IDLE falls")
    later = np.nonzero(edges > returned[0])[0]
    if len(later) == 0:
        raise IdleError("no word clock edge follows the slicer clock's return")
    index = later[0]
    bits = np.concatenate([even[index], odd[index]])
    valid = bool(np.all(bits != measure.INVALID))

    def value(word):
        return int(sum(int(bit) << position for position, bit in enumerate(word))) if np.all(word != measure.INVALID) else -1

    idle_rises = measure.crossings(time, table["v(idle)"], vdd / 2)
    asleep = (edges > idle_rises[0]) & (edges < idle_fall) if len(idle_rises) else np.zeros(len(edges), bool)
    invalid = int(np.count_nonzero(even[asleep] == measure.INVALID) + np.count_nonzero(odd[asleep] == measure.INVALID))
    return {"first_word_even": value(even[index]), "first_word_odd": value(odd[index]), "first_word_valid": int(valid),
            "first_word_after_ns": 1e9 * (edges[index] - idle_fall), "idle_invalid_bits": invalid,
            "idle_words": int(np.count_nonzero(asleep))}, (edges, even, odd)


def figures(setting, table, start, text, folder, replay, parameters, predicted):
    vdd, time = setting["vdd"], table["time"]
    bit = lanedeck.bit_time(setting)
    word = WORD_BITS * bit
    bits, _ = wake_bits(setting, replay)
    sent = bits[replay.guard:replay.guard + BURST_BITS]
    found = {"wake_lead_words": replay.lead_words}

    # word clock as the record predicts
    edges = measure.crossings(time, table["v(wclk)"], vdd / 2)
    edges = edges[edges > predicted[0] - word / 2]
    count = min(len(edges), replay.words)
    if count < replay.words or np.max(np.abs(edges[:count] - predicted[:count])) > 30e-12:
        raise IdleError(f"the word clock left the edges that the record predicts: {1e12 * edges[:count]} ps "
                        f"against {1e12 * predicted[:count]} ps")

    # IDLE as the lane saw it
    idle_edges = measure.crossings(time, table["v(idle)"], vdd / 2, rising=False)
    idle_edges = idle_edges[idle_edges > predicted[replay.idle_fall] - word / 2]
    if len(idle_edges) == 0:
        raise IdleError("IDLE never falls at the lane pin")
    idle_fall = float(idle_edges[0])
    guard_start = start + replay.guard * bit
    found["wake_lead_ns"] = 1e9 * (guard_start - idle_fall)

    # power
    active, idle = powers(time, table["i(vlane)"], vdd, predicted, replay, start, bit)
    found["active_power_mw"], found["idle_power_mw"] = 1e3 * active, 1e3 * idle
    found["idle_pct"] = 100.0 * idle / active

    # first word after the clocks return, and words held through idle
    after_idle, (_, even, odd) = first_word(time, table, vdd, idle_fall)
    found |= after_idle

    # word errors of the burst after idle
    pairing, offset, _ = measure.align(even, odd, sent)
    stream = measure.interleave(even, odd, pairing)
    found["wake_errors"], _ = measure.word_errors(stream, offset, sent)
    found["data_bits"] = int(np.count_nonzero(sent[2 * WORD_BITS:] != DARK))

    # threshold settling after IDLE falls, as the limiter's output at dark referred to the pad
    # The window ends where the guard's reset window opens, because the reset moves the threshold on purpose.
    resets = measure.crossings(time, table["v(xlane.pdrst)"], vdd / 2)
    resets = resets[resets > idle_fall]
    if len(resets) == 0:
        raise IdleError("the detectors are never reset after IDLE falls")
    end = min(guard_start, float(resets[0]))
    found["wake_window_ns"] = 1e9 * (end - idle_fall)
    limiter = (table["v(xlane.limp)"] - table["v(xlane.limn)"]) / parameters.gain
    settle, residual, _ = measure.settle_time(time, limiter, WAKE_TOLERANCE, idle_fall, end, WAKE_WINDOW_BITS * bit)
    found["wake_settled"] = int(settle is not None)
    found["wake_settle_ns"] = 1e9 * (settle if settle is not None else end - idle_fall)
    found["wake_guard_offset_mv"] = 1e3 * residual

    # threshold of the burst after idle against the dark reference
    with lanedeck.DarkReference(setting, text, folder, table, replay.codes[0], IdleError) as reference:
        reference.take(start, start + replay.idle_rise * WORD_BITS * bit, "IDLE rises", until=guard_start)
        error, swing = reference.burst("null_wake", guard_start + word, bit)
    found["wake_vth_error_pct"], found["wake_swing_mv"] = error, 1e3 * swing
    return found


ORDER = ["idle_pct", "wake_errors", "active_power_mw", "idle_power_mw", "wake_vth_error_pct", "wake_settle_ns",
         "wake_settled", "wake_guard_offset_mv", "wake_window_ns", "wake_lead_ns", "wake_lead_words", "data_bits", "first_word_even",
         "first_word_odd", "first_word_valid", "first_word_after_ns", "idle_words", "idle_invalid_bits",
         "wake_swing_mv", "dac_code", "trim_even_code", "trim_odd_code", "step_ps", "cpu_s"]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m hohen_burst.idle")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--wire", type=float, default=1.0)
    parser.add_argument("--weak", type=float, default=80.0)
    parser.add_argument("--rate", type=float, default=10.0)
    parser.add_argument("--folder")
    arguments = parser.parse_args(argv)
    setting = deck.settings(arguments)
    if setting["rate"] not in lanedeck.RATES:
        print(f"idle: the lane has no {setting['rate']:g} Gb/s mode", file=sys.stderr)
        return 2
    bit = lanedeck.bit_time(setting)
    folder = Path(os.environ.get("SIGNOFF_DIR") or arguments.folder or
                  deck.ROOT / "build" / "idle" / (f"{setting['corner']}-wire{setting['wirefac']:g}-weak{setting['weak_mvpp']:g}"
                                                   + ("" if setting["rate"] == 10 else f"-rate{setting['rate']:g}")))
    folder.mkdir(parents=True, exist_ok=True)

    try:
        text = deck.lane_netlist()
        parameters, offsets, _ = blocks.measure_blocks(setting, text, folder / "blocks", mismatch=False)
        record = logic.lane_record(parameters, offsets, folder / "logic", por_late_bits=ALIGNED_POR_BITS,
                                   rate=int(setting["rate"]), idle_enable=True, burst_gap=lanedeck.BURST_GAP_WORDS)
        (folder / "record.json").write_text(json.dumps(record))
        replay = WakeReplay(record, prelude=lanedeck.DARK_PRELUDE_WORDS[int(setting["rate"])])
        first = lanedeck.timing_run(setting, text, folder)
        edges = lanedeck.predicted_edges(first, replay, bit)
        start = lanedeck.grid_start(first, bit)
        step = transient(setting, text, replay, start, edges, folder)
        found = figures(setting, spice.read_table(folder / "idle.txt"), start, text, folder, replay, parameters, edges)
    except Exception as error:
        if not isinstance(error, (spice.SpiceError, measure.MeasureError, netlist.NetlistError, LaneError,
                                  DeckError, model.ModelError, blocks.BlocksError, logic.LogicError)):
            raise
        print(f"idle: {error}", file=sys.stderr)
        return 1
    found |= {"dac_code": record["dac"], "trim_even_code": record["trime"], "trim_odd_code": record["trimo"],
              "step_ps": 1e12 * step, "cpu_s": deck.cpu_seconds()}
    (folder / "idle.json").write_text(json.dumps({"start": start, "guard": replay.guard, "setting": setting,
                                                  "figures": found}, indent=1))
    print(f"codes: DAC {record['dac']}, trims {record['trime']} and {record['trimo']}, found by hb_ctrl (RTL under "
          f"cocotb on Icarus) with idle enabled, on the model of this corner; IDLE falls {replay.lead_words} words "
          f"ahead of the guard at hb_ctrl's burst-start strobe")
    for name in ORDER:
        print(f"{name} = {found[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
