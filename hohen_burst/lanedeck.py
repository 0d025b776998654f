# ---------------------------------------------------------------------------
# lanedeck.py  whole-lane transient deck with hb_ctrl in the loop
# ---------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import deck, logic, measure, netlist, spice
from .stimulus import DARK, UI, WORD, WORD_BITS, burst, prbs7, source_pwl

# ---- constants ----------------------------------------------------------------------------------

# Largest time steps of the lane's transient, coarse first. At ff a 4 ps step still stops with "timestep too small"
# about 42 ps after a CKN edge while the pad is dark (5.6 ns into the lane), so ff starts at 3 ps, which ran the
# whole lane at ff in 9.2 CPU minutes against 16.9 at 2 ps. A run that stops so runs again at the next finer step.
STEPS              = (4e-12, 3e-12, 2e-12)
FINE_PROCESSES     = {"ff"}
FINE_STEP          = STEPS[-1]


# Largest steps of the word clock timing run, coarse first. A 3 ps step at tt and a 2 ps step at ff stop with
# "timestep too small" just after the first CKP edge (134 ps), so a stall costs only a few CPU seconds. Against
# 1 ps, 2 ps moved the first edge by +0.33 ps at tt and +0.26 ps at ss, and 1.5 ps by +0.17 ps at ff.
TIMING_STEPS       = (2e-12, 1.5e-12, 1e-12)

# The first word clock edge comes about 1.1 words after POR's release, so the timing run stops a quarter word
# after the second.
TIMING_WORDS       = 2.25


def transient_steps(setting, steps=STEPS):
    """The largest steps to try for a corner, coarse first."""
    return list(steps[1:]) if setting["process"] in FINE_PROCESSES else list(steps)


STRONG_MVPP        = 400.0

# Data grid against the bench clock: a pad word starts this long after a CKP source edge. Set once at typical on
# the centre of the 80 mVpp eye and kept at every corner, because the slice has no CDR.
DATA_PHASE         = -10e-12

# The same at 5 Gb/s. At -10 ps the slicers sampled 50.8 ps ahead of the eye's centre at tt (python -m
# hohen_burst.phasedeck --rate 5), so the half-rate grid opens 50 ps earlier.
DATA_PHASE_HALF    = -60e-12

# The pad's word grid lies this far off the word clock's at POR, as after a POR released 8 bits late, so the logic's
# SLIP requests must align every run.
LATE_POR_BITS      = 8

# Dark words between the bursts, in which hb_ctrl's four SLIP requests go out once the first burst's last word
# has been read: a slipped period loses 2 bits, which must fall where no data is.
BURST_GAP_WORDS    = 5

# A bit reaches DE or DO about 4 bits after it reaches the pad, late in a word, and the bench reads them at the
# next word clock edge. Benches that replay requests run on for 6 bits after their last word.
FLUSH_BITS         = 6


class LaneError(deck.DeckError):
    pass


# ---- rate ---------------------------------------------------------------------------------------

# Dark reset words ahead of calibration's last one. The lane starts from zero, and with HALF's second hold capacitor
# one window leaves the bottom detector some 36 mV short of dark (threshold +30 % at tt), while the calibration
# resets the detectors in every one of its words, so the half-rate lane first settles through six. At 10 Gb/s one
# window leaves about 1 % of threshold error, which is listed rather than paid for in every lane run.
DARK_PRELUDE_WORDS = {10: 0, 5: 6}

RATES              = (10, 5)


def bit_time(setting):
    """Bit time of the setting's rate; HALF doubles it and nothing else."""
    rate = int(setting.get("rate", 10))
    if rate not in RATES:
        raise LaneError(f"the lane has no {setting['rate']:g} Gb/s mode")
    return UI * 10 / rate


def half(setting):
    return int(bit_time(setting) > UI)


def with_prelude(kept, bits, prelude):
    """The record's first kept edge repeated prelude times ahead of it, a word apart, as (kept, bits)."""
    earlier = [bits[0] - WORD_BITS * (prelude - index) for index in range(prelude)]
    return [kept[0]] * prelude + list(kept), earlier + list(bits)


# ---- burst timeline -----------------------------------------------------------------------------

# Edges of hb_ctrl's calibration end: edge 0 registers the last reset word and edge 1 the dark hold.
CAL_END_EDGES      = 2

# hb_ctrl's reset value of Lead, the words from a strobe to its guard
LEAD_WORDS         = 4
BURST_WORDS        = 4

# The last data word of an aligned burst is read a word after it ends at the pad, delivered by hb_ctrl two edges
# later and counted by its checker at the edge after that, 4 words after the data ends at the pad. WCLK lags the
# pad's grid by up to 2 bits, so the run goes on for 5 words.
TAIL_WORDS         = 5


class Timeline:
    """hb_ctrl's strobe edges and both bursts' pad bits, counted from the start of lane word 0, which begins at
    WCLK edge 0 (the first after POR falls)."""

    def __init__(self, prelude=0):
        self.prelude = prelude
        first = CAL_END_EDGES + prelude
        self.strobes = [first, first + BURST_WORDS + BURST_GAP_WORDS]
        self.guard_edges = [strobe + LEAD_WORDS for strobe in self.strobes]

        # A burst meets hb_ctrl's guard word only once the word clock has slipped LATE_POR_BITS.
        self.guards = [WORD_BITS * edge + LATE_POR_BITS for edge in self.guard_edges]
        self.preambles = [guard + WORD_BITS for guard in self.guards]
        self.ends = [guard + BURST_WORDS * WORD_BITS for guard in self.guards]
        self.bits = self.ends[1] + TAIL_WORDS * WORD_BITS


def sent_bits(setting, timeline):
    """Pad bits from the start of lane word 0, DARK between bursts, and the swing of each."""
    data = prbs7(64)
    bits = np.full(timeline.bits, DARK)
    swing = np.zeros(timeline.bits)
    for guard, payload, level in zip(timeline.guards, (data[:32], data[32:]), (STRONG_MVPP, setting["weak_mvpp"])):
        pattern = burst(payload)
        bits[guard:guard + len(pattern)] = pattern
        swing[guard:guard + len(pattern)] = level / 1e3
    return bits, swing


def expected_words():
    """The four PRBS7 data words of both bursts, bit 0 sent first."""
    data = prbs7(64)
    return [sum(bit << index for index, bit in enumerate(data[start:start + WORD_BITS]))
            for start in range(0, 64, WORD_BITS)]


# ---- word clock timing --------------------------------------------------------------------------

def grid_start(edge, bit=UI):
    """Pad time of the word that opens at a word clock edge, on the bench clock's grid."""
    period = 2 * bit
    phase = DATA_PHASE if bit == UI else DATA_PHASE_HALF
    return deck.CLOCK_START + np.floor((edge - deck.CLOCK_START) / period) * period + phase


def timing_deck(setting, text, step):
    bit = bit_time(setting)
    body = [*deck.supplies(), *deck.clocks(2 * bit), *deck.power_on_reset(), *deck.static_inputs({"IDLE": 0, "PDRSTREQ": 0, "PDHOLDREQ": 0, "SLIP": 0}),
            "xclk ckp ckn idle cke cko ckd vdd 0 clkbuf",
            "xdiv ckd por pdrstreq pdholdreq slip wclk ldck pdrst pdhold vdd 0 clkdiv",
            "Cwclk wclk 0 2f", ".save v(wclk)",
            f".tran 1p {deck.POR_RELEASE + TIMING_WORDS * WORD_BITS * bit:.4e} 0 {step:.2e} uic",
            ".control", "run", "set wr_singlescale", "set wr_vecnames", "wrdata timing.txt v(wclk)", ".endc"]
    return "\n".join(["* hohen-burst word clock timing", deck.header(setting), text, deck.bench_includes(), ".param wirefac=1", *body, ".end", ""])


def timing_run(setting, text, folder):
    """The first word clock edge after POR. The clock buffer and divider alone give it, and the later edges follow
    on the bench clock's exact period and the SLIP requests."""
    word = WORD_BITS * bit_time(setting)
    stepped(setting, folder, "timing", lambda step: timing_deck(setting, text, step), TIMING_STEPS)
    table = spice.read_table(Path(folder) / "timing.txt")
    edges = measure.crossings(table["time"], table["v(wclk)"], setting["vdd"] / 2)
    edges = edges[edges > deck.POR_RELEASE]
    if len(edges) < 2 or abs(edges[1] - edges[0] - word) > 2e-12:
        raise LaneError(f"the word clock does not run at one word a period after POR: edges {edges[:3]}")
    return float(edges[0])


def predicted_edges(first, replay, bit=UI):
    return first + bit * np.array(replay.edge_bits[:replay.words + 1], dtype=float)


# ---- replayed requests --------------------------------------------------------------------------

def request_pwl(edges, levels, word=WORD):
    """D input of a request flop: each level set half a word before the edge that registers it."""
    times, values, level = [0.0], [0.0], 0
    for edge, wanted in zip(edges, levels):
        if wanted != level:
            change = edge - word / 2
            times += [change, change + 20e-12]
            values += [level, wanted]
            level = wanted
    return times, values


def request_line(setting, name, edges, levels):
    """Source on the D input of a request flop, at the setting's word length."""
    times, values = request_pwl(edges, levels, WORD_BITS * bit_time(setting))
    return f"V{name}_d {name}_d 0 {deck.pwl(times, [level * setting['vdd'] for level in values])}"


# ---- hb_ctrl in the loop ------------------------------------------------------------------------

WRAPPER            = deck.ROOT / "tb" / "hb_ctrl_lane.sv"
CTRL_TOP           = "hb_ctrl_lane"
CTRL_PROGRAM       = "hb_ctrl_lane"
CTRL_LOG           = "ctrl.log"
CTRL_DELAY         = 300e-12
CTRL_OHMS          = 1e3
CTRL_EDGE          = 20e-12
BRIDGE_DELAY       = 1e-12

# d_cosim's ports, inputs then outputs, in the wrapper's port order with each bus from its MSB
CTRL_INPUTS        = ["wclk", "por", *(f"de{index}" for index in range(7, -1, -1)),
                      *(f"do{index}" for index in range(7, -1, -1))]
CTRL_OUTPUTS       = ["pdrstreq", "pdholdreq", "slip", "idle", "half", *(f"d{index}" for index in range(7, -1, -1)),
                      *(f"te{index}" for index in range(4, -1, -1)), *(f"to{index}" for index in range(4, -1, -1))]


def build_ctrl(folder, timeline, codes, half_rate, delay=CTRL_DELAY, rtl=logic.RTL):
    """hb_ctrl and its lane wrapper compiled by Icarus for d_cosim, with the codes and strobes of the run."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    program = folder / CTRL_PROGRAM
    parameters = {"DAC": codes[0], "TRIME": codes[1], "TRIMO": codes[2], "PRELUDE": timeline.prelude,
                  "HALF": int(half_rate), "STROBE1": timeline.strobes[0], "STROBE2": timeline.strobes[1],
                  "REQUEST_DELAY_PS": int(round(1e12 * delay))}
    sources = [Path(rtl) / name for name in logic.SOURCES]
    missing = [str(path) for path in [*sources, WRAPPER] if not path.is_file()]
    if missing:
        raise LaneError(f"hb_ctrl sources not found: {', '.join(missing)}")
    command = ["iverilog", "-g2012", "-o", str(program), "-s", CTRL_TOP,
               *(f"-P{CTRL_TOP}.{name}={value}" for name, value in parameters.items()),
               *(str(path) for path in sources), str(WRAPPER)]
    try:
        result = subprocess.run(command, capture_output=True, text=True, cwd=folder)
    except FileNotFoundError:
        raise LaneError("iverilog is not installed") from None
    (folder / "ctrl_build.log").write_text(" ".join(command) + "\n" + result.stdout + result.stderr)
    if result.returncode != 0 or not program.is_file():
        raise LaneError(f"hb_ctrl did not compile for the lane: {result.stderr.strip()[-600:]}")
    return program


def ctrl_lines(setting, program):
    """hb_ctrl between the lane's own pins: bridges at VDD/2, the co-simulation, and a driver behind each output."""
    vdd = setting["vdd"]
    digital_in = [f"ctrl_{name}" for name in CTRL_INPUTS]
    digital_out = [f"ctrl_{name}" for name in CTRL_OUTPUTS]
    driven = [f"ctrl_{name}_drive" for name in CTRL_OUTPUTS]
    lines = [f"Actrl_in [{' '.join(CTRL_INPUTS)}] [{' '.join(digital_in)}] ctrl_in",
             f"Actrl [{' '.join(digital_in)}] [{' '.join(digital_out)}] ctrl",
             f"Actrl_out [{' '.join(digital_out)}] [{' '.join(driven)}] ctrl_out",
             *(f"Rctrl_{name} ctrl_{name}_drive {name} {CTRL_OHMS:g}" for name in CTRL_OUTPUTS),

             # One threshold without a band, because a band gives 0 to X to 1 and Icarus takes that as two rising
             # edges. The bridges' own delays default to 1 ns.
             f".model ctrl_in adc_bridge in_low={vdd / 2:g} in_high={vdd / 2:g} rise_delay={BRIDGE_DELAY:g} "
             f"fall_delay={BRIDGE_DELAY:g}",

             # d_cosim adds its delay (1 ns by default) to every output, on top of the wrapper's own.
             f'.model ctrl d_cosim simulation="ivlng" sim_args=["{program}"] delay={BRIDGE_DELAY:g}',
             f".model ctrl_out dac_bridge out_low=0 out_high={vdd:g} out_undef={vdd / 2:g} t_rise={CTRL_EDGE:g} "
             f"t_fall={CTRL_EDGE:g}"]
    return lines


SAVED = (["v(pad)", "v(wclk)"] + [f"v(de{index})" for index in range(8)] + [f"v(do{index})" for index in range(8)]
         + ["v(xlane.limp)", "v(xlane.limn)", "v(xlane.cke)", "v(xlane.cko)", "v(xlane.xfe.top)", "v(xlane.xfe.bot)",
            "v(xlane.pdrst)", "v(xlane.pdhold)", "v(slip)", "i(vlane)"])
LANE_SAVED = [*SAVED, "v(pdrstreq)", "v(pdholdreq)", "v(idle)", "v(half)"]
PINS = ("pad vtt ckp ckn ibias por pdrstreq pdholdreq slip idle half d7 d6 d5 d4 d3 d2 d1 d0 te4 te3 te2 te1 te0 "
        "to4 to3 to2 to1 to0 de7 de6 de5 de4 de3 de2 de1 de0 do7 do6 do5 do4 do3 do2 do1 do0 wclk vdd 0").split()


def source_lines(setting, bits, swing, start):
    """Supplies, the bench clock of the setting's rate, POR, and the pad driven through the TIA and channel."""
    bit = bit_time(setting)
    # a half-rate bit is sent as two full-rate symbols, so its edges stay those of the TIA at full rate
    symbols = int(round(bit / UI))
    times, values = source_pwl(np.repeat(bits, symbols), np.repeat(swing, symbols), start)
    return [*deck.supplies(), *deck.clocks(2 * bit), *deck.power_on_reset(),
            f"Vemf emf 0 {deck.pwl(times, values)}", "xtia emf tia_out tia", "xchannel tia_out pad channel"]


def lane_deck(setting, text, timeline, start, program, step=FINE_STEP):
    bits, swing = sent_bits(setting, timeline)
    body = [*source_lines(setting, bits, swing, start), *ctrl_lines(setting, program),
            "xlane " + " ".join(PINS) + " lane",
            *netlist.wire_lines([pin for pin in PINS if pin not in netlist.GROUND], prefix="top")]
    stop = start + timeline.bits * bit_time(setting)

    # The lane's latches and hold loops stall ngspice's operating point, so the run powers up from zero instead.
    # An XSPICE device would cut trtol from 7 to 1 for the whole circuit, and xtrtol keeps the lane's own time
    # step control.
    body += [f".tran 1p {stop:.4e} 0 {step:.0e} uic", ".control", "set xtrtol=7", "run", "set wr_singlescale",
             "set wr_vecnames", "wrdata lane.txt " + " ".join(LANE_SAVED), ".endc"]
    return "\n".join(["* hohen-burst lane, two bursts, hb_ctrl in the loop", deck.header(setting), text,
                      deck.bench_includes(), f".param wirefac={setting['wirefac']}", f".save {' '.join(LANE_SAVED)}",
                      *body, ".end", ""])


# Stops after which a run goes again at the next finer step. Icarus under d_cosim can't go back in time, so a time
# step that ngspice rejects after hb_ctrl has seen an event ends the run with a time reversal.
RETRIED            = {"Timestep too small": "timestep too small", "time reversal": "a time reversal in hb_ctrl"}


def stepped(setting, folder, name, deck_for, steps=STEPS):
    """Runs the deck that deck_for builds for a largest step at the coarsest step that runs through, and returns
    that step."""
    steps = transient_steps(setting, steps)
    for step, finer in zip(steps, steps[1:] + [None]):
        try:
            spice.run(deck_for(step), folder, name, timeout=None)
            return step
        except spice.SpiceError:
            log = Path(folder) / f"{name}.log"
            text = log.read_text(errors="replace") if log.is_file() else ""
            stops = [reason for found, reason in RETRIED.items() if found in text]
            if not stops or finer is None:
                raise
            print(f"{name}: the transient stopped at a {1e12 * step:g} ps step ({stops[0]}) and runs again "
                  f"at {1e12 * finer:g} ps", file=sys.stderr)


# d_cosim reports these as warnings and runs on
COSIM_FAULTS       = ("mismatched XSPICE/co-simulator", "failed to load simulation", "no entry function",
                      "impossible delay", "output in the past", "Event queue overflow")


def transient(setting, text, timeline, start, program, folder):
    """The lane's transient with hb_ctrl at the coarsest step that runs through, and that step."""
    step = stepped(setting, folder, "lane", lambda step: lane_deck(setting, text, timeline, start, program, step))
    log = (Path(folder) / "lane.log").read_text(errors="replace")
    faults = [line.strip() for line in log.splitlines() if any(fault in line for fault in COSIM_FAULTS)]
    if faults:
        raise LaneError(f"the co-simulation of hb_ctrl misbehaved: {'; '.join(faults[:3])}")
    return step


# ---- hb_ctrl's edge log -------------------------------------------------------------------------

LOG_FIELDS         = {"edge": 10, "time": 10, "de": 16, "dodd": 16, "pdrstreq": 2, "pdholdreq": 2, "slip": 2,
                      "idle": 2, "half": 2, "dac": 10, "trime": 10, "trimo": 10, "calibrated": 2, "word_valid": 2,
                      "word": 16, "locked": 2, "slip_found": 10, "timeouts": 10, "error_words": 10,
                      "error_bits": 10, "checked_words": 10}


def parse_ctrl_log(text, source=CTRL_LOG):
    """hb_ctrl's edge lines as dicts of integers, times in seconds. An error line or a line that does not read
    fails."""
    entries = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if words[0] == "error":
            raise LaneError(f"{source}, line {number}: {' '.join(words[1:])}")
        names, values = words[0::2], words[1::2]
        if names != list(LOG_FIELDS) or len(values) != len(names):
            raise LaneError(f"{source}, line {number} does not read as an edge line: {line.strip()[:120]}")
        try:
            entry = {name: int(value, LOG_FIELDS[name]) for name, value in zip(names, values)}
        except ValueError:
            raise LaneError(f"{source}, line {number} holds a value that is not a number: {line.strip()[:120]}") from None
        entry["time"] *= 1e-12
        entries.append(entry)
    if not entries:
        raise LaneError(f"{source} holds no edge")
    if [entry["edge"] for entry in entries] != list(range(len(entries))):
        raise LaneError(f"{source} skips or repeats an edge")
    return entries


def read_ctrl_log(folder):
    path = Path(folder) / CTRL_LOG
    if not path.is_file():
        raise LaneError(f"hb_ctrl wrote no {path}")
    return parse_ctrl_log(path.read_text(errors="replace"), str(path))


# ---- threshold null -----------------------------------------------------------------------------

# The pad is swept this far past the held values. The whole span is swept at the coarse step to find its one
# crossing, and the fine step only between the two coarse points around it, on the points that a fine sweep of
# the whole span takes. Note that a pair of further crossings closer together than the coarse step goes unseen.
NULL_MARGIN        = 0.06
NULL_COARSE_STEP   = 1e-3
NULL_STEP          = 0.05e-3


def frontend_deck(setting, text, body):
    return "\n".join(["* hohen-burst frontend operating point", deck.header(setting), text, deck.bench_includes(),
                      f".param wirefac={setting['wirefac']}", *deck.supplies(), *body, ".end", ""])


class PadNull:
    """Pad voltages that null the subtractor with the detectors' held values on ideal sources, each found on DC
    sweeps in one ngspice session that the run's nulls share."""

    def __init__(self, setting, text, folder, code):
        self.setting, self.text, self.folder, self.code = setting, text, Path(folder), code
        self.session, self.levels = None, {}

    def start(self):
        body = [*deck.static_inputs(deck.code_bits(self.code, deck.TRIM_ZERO, deck.TRIM_ZERO)),
                *deck.static_inputs({"IDLE": 0}),
                "Vpad pad 0 0.35", "Vtop top 0 0.35", "Vbottom bottom 0 0.35",
                "xterm pad vtt 0 term",
                "xsignal pad sig vbn vdd 0 follower",
                "xtopbuf top topb vbn vdd 0 follower",
                "xbotbuf bottom botb vbn vdd 0 follower",
                "xsub sig topb botb outp outn vbn vbp vdd 0 subtractor",
                "xdac d7 d6 d5 d4 d3 d2 d1 d0 outp outn vbn vbp vdd 0 idac8",
                "xbias ibias idle vbn vbp vdd 0 bias",
                "xctle outp outn ctlp ctln vbn vbp vdd 0 ctle"]

        # Each DC sweep finds its first point afresh, which took 300 to 2900 Newton iterations by gmin stepping
        # against a few per point along the sweep, so every sweep starts from a nodeset of the dark point.
        log = spice.run(frontend_deck(self.setting, self.text, [*body, ".control", "op", "print all", ".endc"]),
                        self.folder, "nulls_op")
        nodes = deck.node_voltages({key.lower(): value for key, value in spice.values(log).items()})
        body.append(deck.nodeset(nodes, body))
        self.session = spice.Session(self.folder, "nulls", frontend_deck(self.setting, self.text, body))
        self.session.send(["set wr_singlescale", "set wr_vecnames"])

    def sweep(self, name, low, high, step):
        """The sweep's points and the crossing between them."""
        self.session.send([f"dc vpad {low:.6f} {high:.6f} {step:g}", "let offset = v(outp) - v(outn)",
                           f"wrdata {name}.txt offset", "destroy all"])
        table = spice.read_table(self.folder / f"{name}.txt")
        points = table.get("v-sweep", next(iter(table.values())))
        return points, measure.zero_crossing(points, table["offset"])

    def __call__(self, name, top, bottom):
        if self.session is None:
            self.start()
        self.session.send([f"alter vtop dc = {top:.6f}", f"alter vbottom dc = {bottom:.6f}"])
        low, high = min(top, bottom) - NULL_MARGIN, max(top, bottom) + NULL_MARGIN
        points, near = self.sweep(f"{name}_coarse", low, high, NULL_COARSE_STEP)
        below, above = points[points <= near].max(), points[points >= near].min()
        first = low + NULL_STEP * max(0, np.floor((below - low) / NULL_STEP) - 1)
        last = low + NULL_STEP * (np.ceil((above - low) / NULL_STEP) + 1)
        _, self.levels[name] = self.sweep(name, first, min(high, last), NULL_STEP)
        return self.levels[name]

    def close(self):
        if self.session is not None:
            self.session.close()


def pad_null(setting, text, folder, name, top, bottom, code):
    """One pad null in an ngspice session of its own."""
    null = PadNull(setting, text, folder, code)
    try:
        return null(name, top, bottom)
    finally:
        null.close()


class DarkReference:
    """Threshold errors of bursts against the dark level that the detectors held at the start of a lane run. Its
    pad nulls share one ngspice session, which closes when the reference is used as a context manager."""

    def __init__(self, setting, text, folder, table, code, error=LaneError):
        self.error = error
        self.time, self.pad = table["time"], table["v(pad)"]
        self.nodes = [table[f"v(xlane.xfe.{node})"] for node in ("top", "bot")]
        self.hold_edges = measure.crossings(self.time, table["v(xlane.pdhold)"], setting["vdd"] / 2)
        self.level = self.null = None
        self.pad_null = PadNull(setting, text, folder, code)

    def __enter__(self):
        return self

    def __exit__(self, *raised):
        self.pad_null.close()

    def hold_edge(self, after):
        """The first PDHOLD rise after a time."""
        later = self.hold_edges[self.hold_edges > after]
        if len(later) == 0:
            raise self.error("the detectors were never held")
        return float(later[0])

    def held(self, after):
        """Both detectors' levels 300 ps into the first hold after a time."""
        instant = self.hold_edge(after) + 300e-12
        return [float(measure.sample(self.time, trace, [instant])[0]) for trace in self.nodes]

    def take(self, start, latest, what, until=None):
        """The dark hold after start, which must come before latest, and the pad's dark level from it to until
        (latest by default)."""
        # The window opens at the hold after start. PDHOLD can pulse past VDD/2 while the lane powers up from zero
        # (0.68 V at 73 ps at ss with doubled wire loads), and a window opened there took in the pad's own rise.
        edge = self.hold_edge(start)
        if edge > latest:
            raise self.error(f"the dark reference hold comes after {what}")
        top, bottom = self.held(start)
        window = np.linspace(edge + 50e-12, latest if until is None else until, 50)
        self.level = float(np.mean(measure.sample(self.time, self.pad, window)))
        self.null = self.pad_null("null_dark", top, bottom)

    def burst(self, name, preamble_start, bit):
        """Threshold error in per cent, and swing in volts, of the burst whose preamble starts then."""
        data_start = preamble_start + WORD_BITS * bit
        top, bottom = self.held(preamble_start)
        preamble = np.linspace(preamble_start + 4 * bit, data_start, 120, endpoint=False) + 60e-12
        mid = float(np.mean(measure.sample(self.time, self.pad, preamble)))
        data = measure.sample(self.time, self.pad, np.linspace(data_start, data_start + 2 * WORD_BITS * bit, 640,
                                                               endpoint=False))
        swing = float(data.max() - data.min())
        null = self.pad_null(name, top, bottom)
        return measure.threshold_error_pct(null, mid, self.null, self.level, swing), swing

