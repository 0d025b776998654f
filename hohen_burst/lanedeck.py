# ---------------------------------------------------------------------------
# lanedeck.py  whole-lane transient deck, replayed requests and timing
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np

from . import deck, measure, netlist, spice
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

# Dark words between the bursts, in which the logic's four SLIP requests go out: a slipped period loses 2 bits,
# which must fall where no data is.
BURST_GAP_WORDS    = 4

# A bit reaches DE or DO about 4 bits after it reaches the pad, late in a word, and the bench reads them at the
# next word clock edge, so the run goes on for a word and 6 bits after the second burst's data.
FLUSH_WORDS        = 1
FLUSH_BITS         = 6


class LaneError(deck.DeckError):
    pass


# ---- rate ---------------------------------------------------------------------------------------

# Dark reset words replayed ahead of calibration's last one. The lane starts from zero, and with HALF's second
# hold capacitor one window leaves the bottom detector some 36 mV short of dark (threshold +30 % at tt), while the
# calibration resets the detectors in every one of its words, so the half-rate lane first settles through six. At
# 10 Gb/s one window leaves about 1 % of threshold error, which is listed rather than paid for in every lane run.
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


REQUESTS = ("pdrstreq", "pdholdreq", "slip")


class Replay:
    """hb_ctrl's record on the model, from the last word of calibration on, mapped onto the lane's word clock.

    Lane edges 0 and 1 register what hb_ctrl registered with its last reset request and its dark hold request. The
    words in which hb_ctrl then only waits for the first strobe are left out but the last, so lane edge 2 registers the
    first burst's reset request, and every later lane edge follows the record one for one. Pad bits are placed on the
    model's grid, so the bits keep their places against the word clock edges.
    """

    def __init__(self, record, burst_bits=4 * WORD_BITS, prelude=0):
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

        # calibration's last reset word again ahead of it, for the reset windows of the words before it
        self.kept, bits = with_prelude(self.kept, bits, prelude)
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


def source_lines(setting, bits, swing, start):
    """Supplies, the bench clock of the setting's rate, POR, and the pad driven through the TIA and channel."""
    bit = bit_time(setting)
    # a half-rate bit is sent as two full-rate symbols, so its edges stay those of the TIA at full rate
    symbols = int(round(bit / UI))
    times, values = source_pwl(np.repeat(bits, symbols), np.repeat(swing, symbols), start)
    return [*deck.supplies(), *deck.clocks(2 * bit), *deck.power_on_reset(),
            f"Vemf emf 0 {deck.pwl(times, values)}", "xtia emf tia_out tia", "xchannel tia_out pad channel"]


def request_line(setting, name, edges, levels):
    """Source on the D input of a request flop, at the setting's word length."""
    times, values = request_pwl(edges, levels, WORD_BITS * bit_time(setting))
    return f"V{name}_d {name}_d 0 {deck.pwl(times, [level * setting['vdd'] for level in values])}"


SAVED = (["v(pad)", "v(wclk)"] + [f"v(de{index})" for index in range(8)] + [f"v(do{index})" for index in range(8)]
         + ["v(xlane.limp)", "v(xlane.limn)", "v(xlane.cke)", "v(xlane.cko)", "v(xlane.xfe.top)", "v(xlane.xfe.bot)",
            "v(xlane.pdrst)", "v(xlane.pdhold)", "v(slip)", "i(vlane)"])
PINS = ("pad vtt ckp ckn ibias por pdrstreq pdholdreq slip idle half d7 d6 d5 d4 d3 d2 d1 d0 te4 te3 te2 te1 te0 "
        "to4 to3 to2 to1 to0 de7 de6 de5 de4 de3 de2 de1 de0 do7 do6 do5 do4 do3 do2 do1 do0 wclk vdd 0").split()


def lane_deck(setting, text, replay, start, edges, delay=0.0, step=FINE_STEP):
    bits, swing = sent_bits(setting, replay)
    bit = bit_time(setting)
    body = [*source_lines(setting, bits, swing, start),
            *deck.static_inputs({"IDLE": 0, "HALF": half(setting)} | deck.code_bits(*replay.codes))]
    for name in REQUESTS:
        body.append(request_line(setting, name, edges, replay.requests[name]))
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
    stop = start + (replay.bits + FLUSH_BITS) * bit
    # The lane's latches and hold loops stall ngspice's operating point, so the run powers up from zero instead.
    body += [f".tran 1p {stop:.4e} 0 {step:.0e} uic", ".control", "run", "set wr_singlescale", "set wr_vecnames",
             "wrdata lane.txt " + " ".join(SAVED), ".endc"]
    return "\n".join(["* hohen-burst lane, two bursts", deck.header(setting), text, deck.bench_includes(),
                      f".param wirefac={setting['wirefac']}", f".save {' '.join(SAVED)}", *body, ".end", ""])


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
            stalled = log.is_file() and "Timestep too small" in log.read_text(errors="replace")
            if not stalled or finer is None:
                raise
            print(f"{name}: the transient stopped at a {1e12 * step:g} ps step (timestep too small) and runs again "
                  f"at {1e12 * finer:g} ps", file=sys.stderr)


def transient(setting, text, replay, start, edges, delay, folder):
    """The lane's transient at the coarsest step that runs through, and that step."""
    return stepped(setting, folder, "lane", lambda step: lane_deck(setting, text, replay, start, edges, delay, step))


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

