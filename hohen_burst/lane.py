# ---------------------------------------------------------------------------
# lane.py  two-burst transistor lane bench
# ---------------------------------------------------------------------------
import argparse
import json
import os
import resource
import sys
import tomllib
from pathlib import Path

import numpy as np

from . import measure, model, netlist, spice
from .stimulus import DARK, UI, WORD, WORD_BITS, burst, prbs7, source_pwl

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "hohen-burst.toml"
LIMITS = ROOT / "signoff" / "hohen-burst.limits.toml"

CLOCK_START = 100e-12
# Largest time steps of the lane's transient, coarse first. At ff a 3 or 4 ps step stops with "timestep too small"
# some 17 ps after a word clock edge, whatever node ngspice names, so ff starts at 2 ps, and a run that stops so
# at 4 ps runs again at 2 ps.
STEPS = (4e-12, 2e-12)
FINE_PROCESSES = {"ff"}
FINE_STEP = STEPS[-1]
POR_RELEASE = 1.0e-9
STRONG_MVPP = 400.0
TRIM_ZERO = 16

# Data grid against the bench clock: a pad word starts this long after a CKP source edge. Set once at typical on
# the centre of the 80 mVpp eye and kept at every corner, because the slice has no CDR.
DATA_PHASE = -10e-12

# The pad's word grid lies this far off the word clock's at POR, as after a POR released 8 bits late, so the logic's
# SLIP requests must align every run.
LATE_POR_BITS = 8

# Dark words between the bursts, in which the logic's four SLIP requests go out: a slipped period loses 2 bits,
# which must fall where no data is.
BURST_GAP_WORDS = 4

# The demultiplexers deliver a bit about 18 bits after it reaches the pad, so the run goes on for a word and a bit
# after the second burst's data.
FLUSH_WORDS = 1
FLUSH_BITS = 6


class LaneError(RuntimeError):
    pass


# ---- set-up -------------------------------------------------------------------------------------

def listed_cells():
    with open(CONFIG, "rb") as file:
        return tomllib.load(file)["library"]["cells"]


def corner(name):
    with open(LIMITS, "rb") as file:
        corners = {entry["name"]: entry for entry in tomllib.load(file)["corner"]}
    if name not in corners:
        raise LaneError(f"no corner {name!r} in the locked limits")
    return corners[name]


def settings(arguments):
    """Corner, supply and bench parameters, from signoff's environment first."""
    given = os.environ.get
    name = given("SIGNOFF_CORNER") or arguments.corner
    entry = corner(name)
    return {
        "corner": name,
        "process": entry["process"],
        "vdd": float(given("SIGNOFF_VDD") or entry["vdd"]),
        "temp": float(given("SIGNOFF_TEMP") or entry["temp"]),
        "rfac": float(given("SIGNOFF_RFAC") or entry["params"]["rfac"]),
        "cfac": float(given("SIGNOFF_CFAC") or entry["params"]["cfac"]),
        "wirefac": float(given("SIGNOFF_WIREFAC") or arguments.wire),
        "weak_mvpp": float(given("SIGNOFF_WEAK_MVPP") or arguments.weak),
        "rate": float(given("SIGNOFF_RATE") or arguments.rate),
    }


# The detectors' hold nodes have no DC path, so every deck gives each node a 1 Tohm path to ground.
OPTIONS = ".options rshunt=1e12"


def header(setting):
    if os.environ.get("SIGNOFF_HEADER"):
        return Path(os.environ["SIGNOFF_HEADER"]).read_text() + OPTIONS + "\n"
    models = Path(os.environ["PDK_ROOT"]) / "asap7" / "models" / "ngspice" / f"7nm_{setting['process'].upper()}.pm"
    if not models.is_file():
        raise LaneError(f"missing device models {models}")
    return "\n".join([f".include {models}", f".temp {setting['temp']}", f".param vdd={setting['vdd']}",
                      f".param rfac={setting['rfac']}", f".param cfac={setting['cfac']}", OPTIONS, ""])


def cell_text(behavioural=False, folder=None):
    if os.environ.get("SIGNOFF_NETLIST"):
        return Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    folder = Path(folder) if folder else ROOT / "cells" / ("behavioural" if behavioural else "")
    missing = [cell for cell in listed_cells() if not (folder / f"{cell}.sp").is_file()]
    if missing:
        raise LaneError(f"cells not built: {', '.join(missing)}")
    return "\n".join((folder / f"{cell}.sp").read_text() for cell in listed_cells())


def lane_netlist(behavioural=False, folder=None):
    """Listed cells and the two levels above them, each net carrying one wire load."""
    trial = Path(folder) if folder else None
    levels = [((trial / name) if trial and (trial / name).is_file() else ROOT / "cells" / name).read_text()
              for name in ("frontend.sp", "lane.sp")]
    return netlist.annotate("\n".join([cell_text(behavioural, folder), *levels]))


def bench_includes():
    return "\n".join(f".include {ROOT / 'bench' / name}" for name in ("channel.sp", "tia.sp", "drivers.sp"))


def pwl(times, values):
    points = " ".join(f"{time:.6e} {value:.6g}" for time, value in zip(times, values))
    return f"PWL({points})"


def static_inputs(codes, prefix=""):
    """DC code and mode bits, each through a bench driver."""
    lines = []
    for name, level in codes.items():
        lines.append(f"V{name}_src {name.lower()}_src 0 {{{'vdd' if level else '0'}}}")
        lines.append(f"x{name}_drv {name.lower()}_src {prefix}{name.lower()} vddb 0 bench_buffer")
    return lines


def code_bits(dac, even_trim, odd_trim):
    bits = {f"D{index}": (dac >> index) & 1 for index in range(8)}
    bits |= {f"TE{index}": (even_trim >> index) & 1 for index in range(5)}
    bits |= {f"TO{index}": (odd_trim >> index) & 1 for index in range(5)}
    return bits


def supplies():
    return ["Vlane vdd 0 {vdd}", "Vbench vddb 0 {vdd}",
            "Vvtt vtt_board 0 0.35", "Rvtt vtt_board vtt_wire 2", "Lvtt vtt_wire vtt 0.1n",
            "Ibias vddb ibias 20u"]


def clocks():
    period, edge = 2 * UI, 20e-12
    high = period / 2 - edge
    return [f"Vckp ckp_src 0 PULSE(0 {{vdd}} {CLOCK_START:.4e} {edge:.1e} {edge:.1e} {high:.4e} {period:.4e})",
            f"Vckn ckn_src 0 PULSE({{vdd}} 0 {CLOCK_START:.4e} {edge:.1e} {edge:.1e} {high:.4e} {period:.4e})",
            "Rckp ckp_src ckp 50", "Rckn ckn_src ckn 50"]


def power_on_reset():
    return [f"Vpor por_src 0 PWL(0 {{vdd}} {POR_RELEASE:.4e} {{vdd}} {POR_RELEASE + 20e-12:.4e} 0)",
            "xpor_drv por_src por vddb 0 bench_buffer"]


# ---- threshold null -----------------------------------------------------------------------------

def frontend_deck(setting, text, body):
    return "\n".join(["* hohen-burst frontend operating point", header(setting), text, bench_includes(),
                      f".param wirefac={setting['wirefac']}", *supplies(), *body, ".end", ""])


def pad_null(setting, text, folder, name, top, bottom, code):
    """Pad voltage that nulls the subtractor with the detectors' held values, on a DC sweep."""
    low, high = min(top, bottom) - 0.06, max(top, bottom) + 0.06
    body = [*static_inputs(code_bits(code, TRIM_ZERO, TRIM_ZERO)), *static_inputs({"IDLE": 0}),
            "Vpad pad 0 0.35", f"Vtop top 0 {top:.6f}", f"Vbottom bottom 0 {bottom:.6f}",
            "xterm pad vtt 0 term",
            "xsignal pad sig vbn vdd 0 follower",
            "xtopbuf top topb vbn vdd 0 follower",
            "xbotbuf bottom botb vbn vdd 0 follower",
            "xsub sig topb botb outp outn vbn vbp vdd 0 subtractor",
            "xdac d7 d6 d5 d4 d3 d2 d1 d0 outp outn vbn vbp vdd 0 idac8",
            "xbias ibias idle vbn vbp vdd 0 bias",
            "xctle outp outn ctlp ctln vbn vbp vdd 0 ctle",
            ".control", f"dc Vpad {low:.6f} {high:.6f} 0.05m", "let offset = v(outp) - v(outn)",
            "set wr_singlescale", "set wr_vecnames", f"wrdata {name}.txt offset", ".endc"]
    spice.run(frontend_deck(setting, text, body), folder, name)
    table = spice.read_table(Path(folder) / f"{name}.txt")
    sweep = table.get("v-sweep", next(iter(table.values())))
    return measure.zero_crossing(sweep, table["offset"])


# ---- training on the model ----------------------------------------------------------------------

def cpu_seconds():
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


REQUESTS = ("pdrstreq", "pdholdreq", "slip")


class Replay:
    """hb_ctrl's record on the model, from the last word of calibration on, mapped onto the lane's word clock.

    Lane edges 0 and 1 register what hb_ctrl registered with its last reset request and its dark hold request. The
    words in which hb_ctrl then only waits for the first strobe are left out but the last, so lane edge 2 registers the
    first burst's reset request, and every later lane edge follows the record one for one. Pad bits are placed on the
    model's grid, so the bits keep their places against the word clock edges.
    """

    def __init__(self, record, burst_bits=4 * WORD_BITS):
        cycles = record["cycles"]
        first = record["calibration_end"] - 1
        if first < 0:
            raise LaneError("the logic's record ends calibration before its first edge")
        resets = [edge for edge in range(first + 2, len(cycles["pdrstreq"])) if cycles["pdrstreq"][edge]]
        if not resets:
            raise LaneError("the record holds no burst after calibration")
        waiting = range(first + 2, resets[0])
        if any(cycles[name][edge] for name in REQUESTS for edge in waiting):
            raise LaneError("the record requests something while waiting for the first strobe")
        self.kept = [first, first + 1, *range(resets[0], len(cycles["pdrstreq"]))]
        skipped = WORD_BITS * len(waiting)
        bits = [record["edge_bits"][edge] - (skipped if edge >= resets[0] else 0) for edge in self.kept]
        self.origin = bits[0]
        self.edge_bits = [bit - self.origin for bit in bits]
        self.requests = {name: [int(cycles[name][edge]) for edge in self.kept] for name in REQUESTS}
        self.guards = [int(bit) - skipped - self.origin for bit in record["guard_bits"]]
        if len(self.guards) != 2 or self.guards[0] < 2 * WORD_BITS:
            raise LaneError(f"the record's bursts leave no room for the dark reference: guards at {self.guards}")
        for name in ("dac", "trime", "trimo"):
            settled = {cycles[name][edge] for edge in self.kept}
            if settled != {record[name]}:
                raise LaneError(f"the record's {name} code moves after calibration: {sorted(settled)}")
        if any(cycles["idle"][edge] for edge in self.kept):
            raise LaneError("the record holds IDLE high after calibration; the lane runs awake")
        self.codes = (record["dac"], record["trime"], record["trimo"])
        self.bits = self.guards[1] + burst_bits + FLUSH_WORDS * WORD_BITS
        self.words = next((index for index, bit in enumerate(self.edge_bits) if bit >= self.bits), None)
        if self.words is None:
            raise LaneError("the record is shorter than the lane run")

    def periods(self):
        """Bits of each lane word clock period, as the model's divider placed its edges."""
        return list(np.diff(self.edge_bits[:self.words + 1]))

    def dropped(self):
        """Bits after lane edge 0 at which a period longer than a word starts, each of which loses 2 bits."""
        return [int(self.edge_bits[index]) for index, length in enumerate(self.periods()) if length > WORD_BITS]


def train(setting, text, folder):
    """The model of this lane from its blocks, and hb_ctrl's codes and requests found on it."""
    from . import blocks, logic

    parameters, offsets, decks = blocks.measure_blocks(setting, text, folder / "blocks", mismatch=False)
    record = logic.lane_record(parameters, offsets, folder / "logic", por_late_bits=LATE_POR_BITS,
                               rate=int(setting["rate"]), burst_gap=BURST_GAP_WORDS)
    (folder / "record.json").write_text(json.dumps(record))
    return parameters, offsets, decks, record


# ---- transient ----------------------------------------------------------------------------------

def grid_start(edge):
    """Pad time of the word that opens at a word clock edge, on the bench clock's grid."""
    period = 2 * UI
    return CLOCK_START + np.floor((edge - CLOCK_START) / period) * period + DATA_PHASE


def timing_run(setting, text, folder):
    """The first word clock edge after POR. The clock buffer and divider alone give it, and the later edges follow
    on the bench clock's exact period and the SLIP requests."""
    body = [*supplies(), *clocks(), *power_on_reset(), *static_inputs({"IDLE": 0, "PDRSTREQ": 0, "PDHOLDREQ": 0, "SLIP": 0}),
            "xclk ckp ckn idle cke cko ckd vdd 0 clkbuf",
            "xdiv ckd por pdrstreq pdholdreq slip wclk ldck pdrst pdhold vdd 0 clkdiv",
            "Cwclk wclk 0 2f",
            f".tran 1p {POR_RELEASE + 2.5 * WORD:.4e} 0 1p uic",
            ".control", "run", "set wr_singlescale", "set wr_vecnames", "wrdata timing.txt v(wclk)", ".endc"]
    deck = "\n".join(["* hohen-burst word clock timing", header(setting), text, bench_includes(), ".param wirefac=1", *body, ".end", ""])
    spice.run(deck, folder, "timing")
    table = spice.read_table(Path(folder) / "timing.txt")
    edges = measure.crossings(table["time"], table["v(wclk)"], setting["vdd"] / 2)
    edges = edges[edges > POR_RELEASE]
    if len(edges) < 2 or abs(edges[1] - edges[0] - WORD) > 2e-12:
        raise LaneError(f"the word clock does not run at one word a period after POR: edges {edges[:3]}")
    return float(edges[0])


def predicted_edges(first, replay):
    return first + UI * np.array(replay.edge_bits[:replay.words + 1], dtype=float)


def sent_bits(setting, replay):
    """Pad bits from the start of lane word 0, DARK between bursts, and the swing of each."""
    data = prbs7(64)
    bits = np.full(replay.bits, DARK)
    swing = np.zeros(replay.bits)
    for guard, payload, level in zip(replay.guards, (data[:32], data[32:]), (STRONG_MVPP, setting["weak_mvpp"])):
        pattern = burst(payload)
        bits[guard:guard + len(pattern)] = pattern
        swing[guard:guard + len(pattern)] = level / 1e3
    return bits, swing


def request_pwl(edges, levels):
    """D input of a request flop: each level set half a word before the edge that registers it."""
    times, values, level = [0.0], [0.0], 0
    for edge, wanted in zip(edges, levels):
        if wanted != level:
            change = edge - WORD / 2
            times += [change, change + 20e-12]
            values += [level, wanted]
            level = wanted
    return times, values


SAVED = (["v(pad)", "v(wclk)"] + [f"v(de{index})" for index in range(8)] + [f"v(do{index})" for index in range(8)]
         + ["v(xlane.limp)", "v(xlane.limn)", "v(xlane.cke)", "v(xlane.cko)", "v(xlane.xfe.top)", "v(xlane.xfe.bot)",
            "v(xlane.pdrst)", "v(xlane.pdhold)", "v(slip)", "i(vlane)"])

PINS = ("pad vtt ckp ckn ibias por pdrstreq pdholdreq slip idle half d7 d6 d5 d4 d3 d2 d1 d0 te4 te3 te2 te1 te0 "
        "to4 to3 to2 to1 to0 de7 de6 de5 de4 de3 de2 de1 de0 do7 do6 do5 do4 do3 do2 do1 do0 wclk vdd 0").split()


def lane_deck(setting, text, replay, start, edges, delay=0.0, step=FINE_STEP):
    bits, swing = sent_bits(setting, replay)
    times, values = source_pwl(bits, swing, start)
    body = [*supplies(), *clocks(), *power_on_reset(),
            f"Vemf emf 0 {pwl(times, values)}", "xtia emf tia_out tia", "xchannel tia_out pad channel",
            *static_inputs({"IDLE": 0, "HALF": 0} | code_bits(*replay.codes))]
    for name in REQUESTS:
        request_times, request_values = request_pwl(edges, replay.requests[name])
        body.append(f"V{name}_d {name}_d 0 {pwl(request_times, [level * setting['vdd'] for level in request_values])}")
        # extra clock-to-output of a placed request flop, as an RC on the bench side of the lane pin
        if delay > 0:
            body += [f"x{name}_ff {name}_d wclk {name}_q vddb 0 bench_dff",
                     f"R{name}_late {name}_q {name}_late {delay / (0.693 * 10e-15):.4g}",
                     f"C{name}_late {name}_late 0 10f",
                     f"x{name}_sq {name}_late {name} vddb 0 bench_buffer"]
        else:
            body.append(f"x{name}_ff {name}_d wclk {name} vddb 0 bench_dff")
    body.append("xlane " + " ".join(PINS) + " lane")
    body += netlist.wire_lines([pin for pin in PINS if pin not in netlist.GROUND], prefix="top")
    stop = start + (replay.bits + FLUSH_BITS) * UI
    # The lane's latches and hold loops stall ngspice's operating point, so the run powers up from zero instead.
    body += [f".tran 1p {stop:.4e} 0 {step:.0e} uic", ".control", "run", "set wr_singlescale", "set wr_vecnames",
             "wrdata lane.txt " + " ".join(SAVED), ".endc"]
    return "\n".join(["* hohen-burst lane, two bursts", header(setting), text, bench_includes(),
                      f".param wirefac={setting['wirefac']}", f".save {' '.join(SAVED)}", *body, ".end", ""])


def transient(setting, text, replay, start, edges, delay, folder):
    """The lane's transient at the coarsest step that runs through, and that step."""
    steps = [FINE_STEP] if setting["process"] in FINE_PROCESSES else list(STEPS)
    for step in steps:
        try:
            spice.run(lane_deck(setting, text, replay, start, edges, delay, step), folder, "lane", timeout=None)
            return step
        except spice.SpiceError:
            log = Path(folder) / "lane.log"
            stalled = log.is_file() and "Timestep too small" in log.read_text(errors="replace")
            if not stalled or step == steps[-1]:
                raise
            print(f"lane: the transient stopped at a {1e12 * step:g} ps step (timestep too small) and runs again "
                  f"at {1e12 * FINE_STEP:g} ps", file=sys.stderr)


# ---- figures ------------------------------------------------------------------------------------

def lane_phase_eye(parameters, instants, time, pad, swing_mv, start, replay):
    """The model's peak-distortion eye at the phase where the lane's slicers sample, for a burst of swing_mv.

    The model's pulse time is counted from PULSE_LEAD before the pad's half-height crossing, so the phase is taken
    against the pad's own bit boundaries in the second burst's data."""
    from . import blocks

    first = start + (replay.guards[1] + 2 * WORD_BITS) * UI
    last = start + (replay.guards[1] + 4 * WORD_BITS) * UI
    inside = (time >= first) & (time <= last)
    level = 0.5 * (pad[inside].max() + pad[inside].min())
    boundaries = np.concatenate([measure.crossings(time[inside], pad[inside], level, rising=edge) for edge in (True, False)])
    if len(boundaries) < 4:
        raise LaneError("the second burst's data has too few pad transitions to place the sampling phase")
    reference = boundaries[0]
    spread = ((boundaries - reference + UI / 2) % UI) - UI / 2
    reference += float(np.median(spread))
    offsets = ((instants[(instants > first) & (instants < last)] - reference) % UI)
    phase_in_bit = float(np.median(offsets))
    time_ps, pulse_mv = parameters.pulse_time_ps, parameters.pulse_mv
    peak = float(time_ps[np.argmax(pulse_mv)])
    lead = 1e12 * blocks.PULSE_LEAD
    candidates = lead + 1e12 * phase_in_bit + parameters.ui_ps * np.arange(-2, 8)
    phase = float(candidates[np.argmin(np.abs(candidates - peak))])
    scale = swing_mv / parameters.pulse_height_mv
    return scale * model.inner_eye(time_ps, pulse_mv, parameters.ui_ps, phase), phase


def figures(setting, table, start, text, folder, replay, parameters, predicted):
    vdd, time = setting["vdd"], table["time"]
    bits, _ = sent_bits(setting, replay)
    burst_bits = [bits[guard:guard + 4 * WORD_BITS] for guard in replay.guards]
    found = {}

    # word clock as predicted from the SLIP requests
    edges = measure.crossings(time, table["v(wclk)"], vdd / 2)
    edges = edges[edges > predicted[0] - WORD / 2]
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
    latency = measure.bit_latency(instants, values, bits, start)
    index = np.floor((instants - start) / UI).astype(int) - latency
    for number, guard in enumerate(replay.guards, 1):
        first, last = guard + WORD_BITS, guard + 4 * WORD_BITS
        chosen = (index >= first) & (index < last)
        found[f"burst{number}_eye_mv"] = 1e3 * measure.inner_eye(values[chosen], bits[index[chosen]])
    found["eye_mv"] = found["burst2_eye_mv"]

    # the model's eye at the same swing and phase
    found["eye_model_mv"], found["eye_model_phase_ps"] = lane_phase_eye(
        parameters, instants, time, table["v(pad)"], setting["weak_mvpp"], start, replay)
    found["eye_model_error_pct"] = 100.0 * abs(found["eye_model_mv"] - found["eye_mv"]) / found["eye_mv"]

    # threshold against the dark reference
    pad = table["v(pad)"]
    hold_edges = measure.crossings(time, table["v(xlane.pdhold)"], vdd / 2)

    def held(after):
        later = hold_edges[hold_edges > after]
        if len(later) == 0:
            raise LaneError("the detectors were never held")
        instant = later[0] + 300e-12
        return [float(measure.sample(time, table[f"v(xlane.xfe.{node})"], [instant])[0]) for node in ("top", "bot")]

    dark_top, dark_bottom = held(start)
    if hold_edges[0] > start + replay.guards[0] * UI:
        raise LaneError("the dark reference hold comes after the first guard")
    dark_window = np.linspace(hold_edges[0] + 50e-12, start + replay.guards[0] * UI, 50)
    dark_level = float(np.mean(measure.sample(time, pad, dark_window)))
    dark_null = pad_null(setting, text, folder, "null_dark", dark_top, dark_bottom, replay.codes[0])
    for number, guard in enumerate(replay.guards, 1):
        preamble_start = start + (guard + WORD_BITS) * UI
        data_start = preamble_start + WORD
        top, bottom = held(preamble_start)
        preamble = np.linspace(preamble_start + 4 * UI, data_start, 120, endpoint=False) + 60e-12
        mid = float(np.mean(measure.sample(time, pad, preamble)))
        data = measure.sample(time, pad, np.linspace(data_start, data_start + 2 * WORD, 640, endpoint=False))
        swing = float(data.max() - data.min())
        null = pad_null(setting, text, folder, f"null_burst{number}", top, bottom, replay.codes[0])
        found[f"burst{number}_vth_error_pct"] = measure.threshold_error_pct(null, mid, dark_null, dark_level, swing)
        found[f"burst{number}_swing_mv"] = 1e3 * swing
    found["vth_error_pct"] = found["burst2_vth_error_pct"]

    # energy over both bursts' data
    windows = [(start + (guard + 2 * WORD_BITS) * UI, start + (guard + 4 * WORD_BITS) * UI) for guard in replay.guards]
    found["energy_pj_bit"] = 1e12 * measure.energy_per_bit(time, table["i(vlane)"], vdd, windows, found["data_bits"])
    return found


ORDER = ["word_errors", "data_bits", "eye_mv", "vth_error_pct", "energy_pj_bit", "eye_model_error_pct", "eye_model_mv",
         "eye_model_phase_ps", "dac_code", "trim_even_code", "trim_odd_code", "offset_flag", "slip_found", "slip_requests",
         "model_word_errors", "burst1_word_errors", "burst2_word_errors", "burst1_eye_mv", "burst2_eye_mv",
         "burst1_vth_error_pct", "burst2_vth_error_pct", "burst1_swing_mv", "burst2_swing_mv", "step_ps", "cpu_s"]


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
    setting = settings(arguments)
    if setting["rate"] != 10:
        print(f"lane: the {setting['rate']:g} Gb/s mode is not built yet", file=sys.stderr)
        return 2
    if (arguments.behavioural or arguments.cells or arguments.request_delay) and os.environ.get("SIGNOFF_NETLIST"):
        print("lane: trial views and request delays never run under signoff", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR") or arguments.folder or
                  ROOT / "build" / "lane" / f"{setting['corner']}-wire{setting['wirefac']:g}-weak{setting['weak_mvpp']:g}")
    folder.mkdir(parents=True, exist_ok=True)

    try:
        text = lane_netlist(arguments.behavioural, arguments.cells)
        parameters, offsets, decks, record = train(setting, text, folder)
        replay = Replay(record)
        first = timing_run(setting, text, folder)
        edges = predicted_edges(first, replay)
        start = grid_start(first)
        step = transient(setting, text, replay, start, edges, arguments.request_delay, folder)
        found = figures(setting, spice.read_table(folder / "lane.txt"), start, text, folder, replay, parameters, edges)
    except Exception as error:
        from . import blocks, logic
        if not isinstance(error, (spice.SpiceError, measure.MeasureError, netlist.NetlistError, LaneError,
                                  model.ModelError, blocks.BlocksError, logic.LogicError)):
            raise
        print(f"lane: {error}", file=sys.stderr)
        return 1
    found |= {"dac_code": record["dac"], "trim_even_code": record["trime"], "trim_odd_code": record["trimo"],
              "offset_flag": int(record["offset_flag"]), "slip_found": record["slip_found"],
              "model_word_errors": record["word_errors"], "step_ps": 1e12 * step, "cpu_s": cpu_seconds()}
    sent, _ = sent_bits(setting, replay)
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
