# ---------------------------------------------------------------------------
# offset.py  mismatch samples trimmed by hb_ctrl's own steps
# ---------------------------------------------------------------------------
import argparse
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import blocks, deck, measure, netlist, spice
from .blocks import BlocksError
from .deck import instance
from .stimulus import DARK, PREAMBLE, UI, source_pwl

# ---- bench constants ----------------------------------------------------------------------------

SAMPLES          = 20
SAMPLE_STREAM    = 7
SIDES            = ("e", "o")
DAC_BITS         = 8
TRIM_BITS        = 5
DAC_ZERO         = deck.DAC_ZERO
TRIM_ZERO        = blocks.TRIM_ZERO
TRIM_TOP         = (1 << TRIM_BITS) - 1
WALK_LIMIT       = 4
REFINE_HALF      = 4

PLANTED_DEVICE   = "xctle.ntail1"
PLANTED_SHIFT    = 0.020

PREAMBLE_MVPP    = 80.0
PREAMBLE_RESET   = 1.0e-9
PREAMBLE_LEAD    = 2
PREAMBLE_TAIL    = 8
HOLD_READ        = 0.3e-9
RESET_AGREEMENT  = 2e-3

PERIOD           = 2 * UI
READ_DELAY       = 150e-12
ALTER_LEAD       = 40e-12
SETTLE_PERIODS   = 5
NOMINAL_SETTLE   = 6
MAX_PERIODS      = 80
TRAN_STEP        = 2e-12
BRACKET_START    = 2e-3
BRACKET_DOUBLINGS = 6
BISECTIONS       = 3

BEFORE_SPAN      = 0.15
BEFORE_STEP      = 2e-3
HELD_SPAN        = 0.03
HELD_STEP        = 0.25e-3
FULL_SCALE_CODES = (0, 64, DAC_ZERO, 192, 255)

# Transistors of the blocks that carry a draw, by the instance paths that the decks use
ROOTS = (("xfe", "frontend"), ("xctle", "ctle"), ("xlim", "limamp"), ("xclk", "clkbuf"), ("xse", "slicer"),
         ("xso", "slicer"))


# ---- hb_ctrl's steps ----------------------------------------------------------------------------

def nearest(code, low_count, high_count, half, total):
    """Of code (read low) and code + 1 (read high), the one nearer the trip point, as hb_ctrl chooses it."""
    if code == TRIM_TOP or low_count > half:
        return code
    if high_count < half:
        return code + 1
    if low_count + high_count < total:
        return code + 1
    return code


SYNC = "sync"


def search(bits, request):
    """MSB-first search on one slicer's decisions: a trial bit is kept while the slicer still reads low."""
    found = 0
    for bit in reversed(range(bits)):
        trial = found | 1 << bit
        if not (yield request(trial)):
            found = trial
    return found


def calibration(side, shared):
    """hb_ctrl's calibration for one slicer as a generator. It yields the (DAC code, trim code) that its slicer sees in
    the next step and receives the decision there, 1 when the slicer reads its input as high. Where hb_ctrl joins
    the two slicers (the mean of both DAC codes, and each round of the refinement) it yields SYNC, and shared,
    which both sides' generators hold, carries what they exchange. Returns the side's codes and flags."""
    shared.setdefault("dac", {})[side] = yield from search(DAC_BITS, lambda trial: (trial, TRIM_ZERO))
    yield SYNC
    dac = (shared["dac"]["e"] + shared["dac"]["o"] + 1) >> 1
    code = yield from search(TRIM_BITS, lambda trial: (dac, trial))

    # refine and walk
    total, walks, done = 2 * REFINE_HALF, 0, False
    high = low_end = reads_high = False
    while True:
        low_count = total * (yield dac, code)
        high_count = total * (yield dac, code if done or code == TRIM_TOP else code + 1)
        walk = (not done and walks < WALK_LIMIT
                and ((low_count > REFINE_HALF and code != 0) or (high_count < REFINE_HALF and code != TRIM_TOP)))
        if walk:
            code += -1 if low_count > REFINE_HALF else 1
        elif not done:
            done = True
            high = code == TRIM_TOP and low_count < REFINE_HALF
            low_end = code == 0 and low_count > REFINE_HALF
            chosen = nearest(code, low_count, high_count, REFINE_HALF, total)
            reads_high = (low_count if chosen == code else high_count) > REFINE_HALF
            code = chosen
        shared.setdefault("walked", {})[side] = walk
        shared.setdefault("ends", {})[side] = (high, low_end)
        yield SYNC
        if not any(shared["walked"].values()):
            break
        walks += 1

    ends = shared["ends"]
    return {"dac_even": shared["dac"]["e"], "dac_odd": shared["dac"]["o"], "dac": dac, "trim": code,
            "reads_high": reads_high,
            "trim_saturated": any(flag for pair in ends.values() for flag in pair),
            "offset_flag": (dac == 255 and any(pair[0] for pair in ends.values()))
            or (dac == 0 and any(pair[1] for pair in ends.values())),
            "dac_end": any(found in (0, (1 << DAC_BITS) - 1) for found in shared["dac"].values())}


def lockstep(decide):
    """Both sides' calibrations run step by step against decide(side, dac, trim), for tests and the model of a
    slicer. Returns the codes as hb_ctrl would load them."""
    shared = {}
    machines = {side: calibration(side, shared) for side in SIDES}
    pending = {side: next(machines[side]) for side in SIDES}
    results = {}
    while len(results) < len(SIDES):
        waiting = [side for side in SIDES if pending.get(side) == SYNC or side in results]
        if len(waiting) == len(SIDES):
            answers = {side: None for side in SIDES if side not in results}
        else:
            answers = {side: decide(side, *pending[side]) for side in SIDES
                       if side not in results and pending[side] != SYNC}
        for side, answer in answers.items():
            try:
                pending[side] = machines[side].send(answer)
            except StopIteration as finished:
                results[side] = finished.value
    return merged(results)


def merged(results):
    found = dict(results["e"])
    found["trim_even"], found["trim_odd"] = results["e"]["trim"], results["o"]["trim"]
    found["reads_high"] = {side: results[side]["reads_high"] for side in SIDES}
    del found["trim"]
    return found


def bracket(start, known, width=BRACKET_START, doublings=BRACKET_DOUBLINGS, bisections=BISECTIONS):
    """A slicer's trip point as a generator over levels. It yields a level and receives the decision there, 1 when the
    slicer reads it as high. From start, whose decision is known, it steps outward by a doubling width until the
    decision turns, then halves the bracket. Returns (low, high), read low at low and high at high."""
    low, high = (None, start) if known else (start, None)
    for _ in range(doublings + 1):
        if low is not None and high is not None:
            break
        level = start + width if high is None else start - width
        if (yield level):
            high = level
        else:
            low = level
        width *= 2
    if low is None or high is None:
        raise BlocksError(f"the trip point lies more than {1e3 * width / 2:g} mV from {1e3 * start:.2f} mV")
    for _ in range(bisections):
        level = (low + high) / 2
        if (yield level):
            high = level
        else:
            low = level
    return low, high


def dac_alters(vdd, code):
    return [f"alter vd{index}_src dc = {vdd * ((code >> index) & 1):g}" for index in range(DAC_BITS)]


def next_edge(after, side):
    """The first bench clock edge at or after after + ALTER_LEAD that clocks the given slicer."""
    offset = deck.CLOCK_START + (UI if side == "o" else 0.0)
    return offset + PERIOD * np.ceil((after + ALTER_LEAD - offset) / PERIOD - 1e-9)


def crossing_level(sweep, output, target):
    """The sweep value at which output first crosses target, linearly interpolated."""
    sweep, output = np.asarray(sweep, dtype=float), np.asarray(output, dtype=float) - target
    if len(sweep) < 2 or len(sweep) != len(output):
        raise measure.MeasureError("a crossing needs a sweep of two points or more")
    signs = np.sign(output)
    changes = np.nonzero(signs[:-1] * signs[1:] <= 0)[0]
    if len(changes) == 0:
        raise measure.MeasureError(f"the output never reaches {1e3 * target:.2f} mV over the sweep")
    index = changes[0]
    if output[index + 1] == output[index]:
        return float(sweep[index])
    share = output[index] / (output[index] - output[index + 1])
    return float(sweep[index] + share * (sweep[index + 1] - sweep[index]))


def residual(trip_pad, top_pad, bottom_pad):
    """Pad level at which a slicer trips less the mid-level of the preamble at the pad."""
    return trip_pad - (top_pad + bottom_pad) / 2


def sample_draws(cells, seed, sample):
    return deck.draw(cells, ROOTS, np.random.default_rng([seed, sample, SAMPLE_STREAM]))


def planted_draws(cells):
    draws = {key: 0.0 for key in deck.draw(cells, ROOTS, np.random.default_rng(0))}
    if PLANTED_DEVICE not in draws:
        raise BlocksError(f"no transistor {PLANTED_DEVICE} to plant the shift on")
    draws[PLANTED_DEVICE] = PLANTED_SHIFT
    return draws


def table_line(label, found):
    flags = []
    if found["trim_saturated"]:
        flags.append("trim saturated")
    if found["dac_end"]:
        flags.append("DAC at an end")
    if found["offset_flag"]:
        flags.append("offset flag")
    return (f"{label:10s} before {found['before_mv']:7.2f} mV  dac {found['dac_even']:3d} {found['dac_odd']:3d} "
            f"-> {found['dac']:3d}  trims {found['trim_even']:2d} {found['trim_odd']:2d}  "
            f"residual {found['residual_even_mv']:6.2f} {found['residual_odd_mv']:6.2f} mV"
            f"  {', '.join(flags) or 'in range'}")


def read_probes(text, keys, name):
    """The values that ngspice printed for keys, in order."""
    found = spice.values(text)
    missing = [key for key in keys if key not in found]
    if missing:
        raise spice.SpiceError(f"{name}: ngspice printed no {', '.join(missing)}")
    return [found[key] for key in keys]


# ---- ngspice session ----------------------------------------------------------------------------

class Session:
    """One ngspice process in pipe mode that a transient runs in, stopped and resumed from here."""

    def __init__(self, folder, name, deck):
        self.folder, self.name = Path(folder), name
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / f"{name}.sp").write_text(deck)
        self.log = open(self.folder / f"{name}.log", "w")
        self.count = 0
        self.process = subprocess.Popen(["ngspice", "-p", f"{name}.sp"], cwd=self.folder,
                                        env=spice.environment(self.folder), stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)

    def send(self, lines):
        self.count += 1
        marker = f"@@done{self.count}"
        self.process.stdin.write("\n".join([*lines, f"echo {marker}", ""]))
        self.process.stdin.flush()
        answer = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.log.write("".join(answer))
                raise spice.SpiceError(f"{self.folder / self.name}.sp: ngspice stopped ({''.join(answer)[-300:]})")
            if line.strip() == marker:
                break
            answer.append(line)
        text = "".join(answer)
        self.log.write(text)
        spice.check_log(text, str(self.folder / f"{self.name}.log"))
        return text

    def start(self, stop, step, first):
        self.send([f"stop when time > {first:.6e}", f"tran {step:.2e} {stop:.6e} 0 {step:.2e} uic", "delete all"])

    def advance(self, until):
        self.send([f"stop when time > {until:.6e}", "resume", "delete all"])

    def values(self, vectors, latest=True):
        keys = [f"probe{index}" for index in range(len(vectors))]
        if latest:
            lines = ["let last = length(time) - 1"] + [f"let {key} = {vector}[last]" for key, vector in zip(keys, vectors)]
        else:
            lines = [f"let {key} = {vector}" for key, vector in zip(keys, vectors)]
        return read_probes(self.send([*lines, f"print {' '.join(keys)}"]), keys, self.name)

    def alter(self, settings):
        if settings:
            self.send([f"alter {source} dc = {value:.6g}" for source, value in settings.items()])

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
            except BrokenPipeError:
                pass
            self.process.wait(timeout=60)
        self.log.close()


# ---- decks --------------------------------------------------------------------------------------

class OffsetBench(deck.Bench):
    """The front end, CTLE, limiter and slicers of one corner, trimmed sample by sample."""

    def static_deck(self, draws, top, bottom):
        """The chain at dark with both detectors replaced by sources at the given values, for DC points."""
        # Every DC point of this chain fails the plain Newton start and ends in gmin stepping, so the start is skipped.
        extra = [".options noopiter"]
        body = ["Vemf emf 0 0.35", "xtia emf tia_out tia", "xchannel tia_out pad channel",
                *self.held_chain(draws, extra, False, top, bottom)]
        return self.deck("static chain, detectors as held sources", body, extra)

    def chain_sweeps(self, name, draws, top, bottom, codes, span, step):
        """CTLE and limiter outputs against the pad at each code, as the TIA's EMF sweeps, with both detectors
        replaced by sources at the given values."""
        body = [".control", "set wr_singlescale", "set wr_vecnames"]
        for code in codes:
            body += dac_alters(self.setting["vdd"], code)
            body += [f"dc Vemf {0.35 - 2 * span:.4f} {0.35 + 2 * span:.4f} {2 * step:g}",
                     f"wrdata {name}_{code}.txt v(pad) v(ctlp) v(ctln) v(limp) v(limn)"]
        body += [".endc", ".end", ""]
        deck = self.static_deck(draws, top, bottom).rsplit(".end", 1)[0] + "\n".join(body)
        try:
            spice.run(deck, self.folder, name)
        except spice.SpiceError as error:
            raise BlocksError(f"{name}: the pad sweeps failed ({error})") from None
        return {code: self.table(f"{name}_{code}") for code in codes}

    def preamble(self, name, draws, dark):
        """Detectors reset at dark and then acquiring the 80 mVpp preamble through the TIA and channel, then held.
        Returns the values in reset, the held values, and the highest and lowest pad values of the preamble."""
        # The run carries the followers, detectors and termination alone: the held values do not depend on the
        # stages behind the tap followers, and the subtractor, DAC, CTLE and limiter would double its cost.
        cells, extra = self.cells, []
        nets = {"pad": "pad", "vtt": "vtt", "pdrst": "pdrst", "pdhold": "pdhold", "half": "half", "outp": "subp",
                "outn": "subn", "vbn": "vbn", "vbp": "vbp", "vdd": "vdd", "vss": "0"} | {f"d{i}": f"d{i}" for i in range(8)}
        lines = deck.inline(cells, "frontend", "xfe", nets, draws, extra, skip=("subtractor", "idac8"))
        holds = {}
        for element in cells["frontend"].elements:
            if element.model in ("pkdet_top", "pkdet_bot"):
                out = dict(zip(cells[element.model].ports, element.nodes))["out"]
                holds["top" if element.model == "pkdet_top" else "bottom"] = nets.get(out, f"xfe_{out}")
        self.held_nets = holds

        release = PREAMBLE_RESET
        start = release + PREAMBLE_LEAD * UI
        bits = [DARK] * PREAMBLE_LEAD + list(PREAMBLE) + [1, 1, 0, 0] * (PREAMBLE_TAIL // 4)
        hold = start + (len(PREAMBLE) + PREAMBLE_LEAD) * UI
        stop = hold + HOLD_READ
        times, values = source_pwl([DARK] + bits + [DARK], [PREAMBLE_MVPP / 1e3] * (len(bits) + 2), release - UI)
        saved = f"v(pad) v({holds['top']}) v({holds['bottom']})"
        starting = {node: value for node, value in dark["nodes"].items()
                    if not node.startswith(("xsub_xfe", "xdac_xfe", "xctle", "xlim", "subp", "subn", "ctl", "lim",
                                            "xd", "d", "xidle", "idle"))}
        body = [f"Vemf emf 0 {deck.pwl(times, values)}", "xtia emf tia_out tia", "xchannel tia_out pad channel",
                f"Vpdrst_src pdrst_src 0 PWL(0 {{vdd}} {release:.4e} {{vdd}} {release + 20e-12:.4e} 0)",
                f"Vpdhold_src pdhold_src 0 PWL(0 0 {hold - 20e-12:.4e} 0 {hold:.4e} {{vdd}})",
                "xpdrst_drv pdrst_src pdrst vddb 0 bench_buffer", "xpdhold_drv pdhold_src pdhold vddb 0 bench_buffer",
                *lines, *deck.static_inputs({"IDLE": 0, "HALF": 0}), instance(cells, "xbias", "bias", {"ibias": "ibias"}),
                *self.hold_clamps(dark),
                ".ic " + " ".join(f"v({node})={value:.6f}" for node, value in starting.items()),
                f".save {saved}", f".tran 1p {stop:.4e} 0 {TRAN_STEP:.0e} uic", ".control", "run", "set wr_singlescale",
                "set wr_vecnames", f"wrdata {name}.txt {saved}", ".endc"]
        try:
            self.run(name, "detectors reset, preamble and hold", body, extra)
        except spice.SpiceError as error:
            raise BlocksError(f"{name}: the preamble run failed ({error})") from None
        table = self.table(name)
        time, pad = table["time"], table["v(pad)"]
        found = {}
        for label in ("top", "bottom"):
            trace = table[f"v({holds[label]})"]
            found[f"{label}_reset"] = float(measure.sample(time, trace, [release - 20e-12])[0])
            found[f"{label}_held"] = float(measure.sample(time, trace, [stop])[0])
            if abs(found[f"{label}_reset"] - dark[f"{label}_held"]) > RESET_AGREEMENT:
                raise BlocksError(f"{name}: the {label} detector in reset sits {1e3 * (found[f'{label}_reset'] - dark[f'{label}_held']):.2f} "
                                  "mV from its dark point")
        window = (time >= start) & (time <= hold)
        found["pad_high"], found["pad_low"] = float(pad[window].max()), float(pad[window].min())
        return found

    def calibration_deck(self, draws, levels, start_trims, trim_start=None):
        """Clock buffer, both slicers and a copy of the limiter for each, every input from a bench source through the
        CTLE's own output resistance."""
        # The demultiplexers are left out. They load only the slicers' output latches, which have settled long before
        # each read, and in a test deck they tripled the cost of a period.
        # Each slicer gets its own copy of the limiter, with the same draws, so that both searches run side by side
        # at static inputs as hb_ctrl's do one after the other. The second slicer adds only gate capacitance and a
        # kick a UI away from this one's evaluation, which settles long before it.
        cells, extra = self.cells, []
        source = deck.load_ohms(cells["ctle"], "outp")
        limiter = deck.copy(cells, "limamp", "xlim", draws, extra)
        trims = {f"T{side.upper()}{index}": (start_trims[side] >> index) & 1 for side in SIDES for index in range(5)}
        body = [*deck.clocks(), *self.drivers({"IDLE": 0} | trims),
                instance(cells, "xbias", "bias", {"ibias": "ibias"}),
                self.copied_instance("xclk", "clkbuf", draws, extra, {"ckp": "ckp", "ckn": "ckn", "cke": "cke",
                                                                      "cko": "cko", "ckd": "ckd"}),
                # the divider's clock input stands in for clkdiv
                "Cdiv ckd 0 {3f*cfac}"]
        for side in SIDES:
            plus, minus = levels[side]
            copied = instance(cells, f"xlim{side}", "limamp", {"inp": f"ctl{side}p", "inn": f"ctl{side}n",
                                                                "outp": f"lim{side}p", "outn": f"lim{side}n"})
            body += [f"V{side}p {side}p_src 0 dc {plus:.6f}", f"V{side}n {side}n_src 0 dc {minus:.6f}",
                     f"R{side}p {side}p_src ctl{side}p {{{source:.4g}*rfac}}",
                     f"R{side}n {side}n_src ctl{side}n {{{source:.4g}*rfac}}",
                     copied.rsplit(" ", 1)[0] + f" {limiter}",
                     self.slicer_copy(instance(cells, f"xs{side}", "slicer",
                                               {"inp": f"lim{side}p", "inn": f"lim{side}n", "ck": f"ck{side}",
                                                "q": f"q{side}", "qb": f"q{side}b"}
                                               | {f"t{index}": f"t{side}{index}" for index in range(5)}), draws, extra)]
        start = self.bias_start(self.nominal_dark)
        for side in SIDES:
            if trim_start:
                start[f"xs{side}.{deck.TRIM_FILTER}"] = trim_start[side]
        body.append(".ic " + " ".join(f"v({node})={value:.6f}" for node, value in start.items()))
        saved = ["v(qe)", "v(qo)", "v(cke)", "v(cko)"] + [f"v(xs{side}.{deck.TRIM_FILTER})" for side in SIDES]
        body.append(".save " + " ".join(saved))
        return self.deck("calibration session", body, extra)

    def calibrate(self, name, draws, dark, trim_start=None, settle=SETTLE_PERIODS):
        """hb_ctrl's calibration and then each slicer's trip at its loaded codes, on the slicers' own decisions. The
        chain's level at each DAC code comes from a DC point of the static chain with the detectors at their reset
        values, found when a search first asks for it. Each slicer takes a step a period, its new level and codes
        set right after its own decision."""
        vdd = self.setting["vdd"]
        chain = Session(self.folder, f"{name}_chain", self.static_deck(draws, dark["top_held"], dark["bottom_held"]))
        found_levels = {}

        def level(code):
            if code not in found_levels:
                chain.send([*dac_alters(vdd, code), "op"])
                found_levels[code] = tuple(chain.values(["v(ctlp)", "v(ctln)"], latest=False))
            return found_levels[code]

        shared, results, searches, trips = {}, {}, {}, {}
        machines = {side: calibration(side, shared) for side in SIDES}
        pending = {side: next(machines[side]) for side in SIDES}
        trims = {side: pending[side][1] for side in SIDES}
        try:
            text = self.calibration_deck(draws, {side: level(pending[side][0]) for side in SIDES}, trims, trim_start)
        except Exception:
            chain.close()
            raise
        session = Session(self.folder, name, text)
        stop = deck.CLOCK_START + (settle + MAX_PERIODS) * PERIOD
        start = deck.CLOCK_START + settle * PERIOD - ALTER_LEAD
        reads = {side: next_edge(start, side) + READ_DELAY for side in SIDES}

        def apply(side, now):
            """Levels and codes of the side's next step, and its next read."""
            changes = {}
            if side in searches:
                dc = level(results["e"]["dac"])
                changes |= self.differential(side, dc, pending[side])
            else:
                dac, trim = pending[side]
                changes |= self.source_levels(side, *level(dac)) | self.trim_levels(side, trim, trims[side])
                trims[side] = trim
            session.alter(changes)
            reads[side] = next_edge(now, side) + READ_DELAY

        try:
            session.start(stop, TRAN_STEP, min(reads.values()))
            first = True
            while len(trips) < len(SIDES):
                side = min((other for other in SIDES if reads[other] is not None), key=reads.get)
                now = reads[side]
                if now > stop:
                    raise BlocksError(f"{name}: the calibration did not end within {MAX_PERIODS} periods")
                if not first:
                    session.advance(now)
                first = False
                value, = session.values([f"v(q{side})"])
                if 0.2 * vdd < value < 0.8 * vdd:
                    raise BlocksError(f"{name}: slicer {side} is mid-rail when read at {1e9 * now:.3f} ns")
                decision = int(value > vdd / 2)

                if side in searches:
                    try:
                        pending[side] = searches[side].send(decision)
                    except StopIteration as finished:
                        trips[side] = finished.value
                        reads[side] = None
                        continue
                    apply(side, now)
                    continue

                pending[side] = machines[side].send(decision)
                if pending[side] != SYNC:
                    apply(side, now)
                    continue
                reads[side] = None
                if any(pending[other] != SYNC for other in SIDES):
                    continue

                # both sides at a joint step of hb_ctrl
                for other in SIDES:
                    try:
                        pending[other] = machines[other].send(None)
                    except StopIteration as finished:
                        results[other] = finished.value
                if len(results) == len(SIDES):
                    result = merged(results)
                    for other in SIDES:
                        loaded = result["trim_even" if other == "e" else "trim_odd"]
                        session.alter(self.trim_levels(other, loaded, trims[other]))
                        trims[other] = loaded
                        dc = level(result["dac"])
                        searches[other] = bracket(dc[0] - dc[1], result["reads_high"][other])
                        pending[other] = next(searches[other])
                elif results:
                    raise BlocksError(f"{name}: one side's calibration ended before the other's")
                for other in SIDES:
                    apply(other, now)
            filters = session.values([f"v(xs{side}.{deck.TRIM_FILTER})" for side in SIDES])
        finally:
            session.close()
            chain.close()
        return merged(results), trips, dict(zip(SIDES, filters)), found_levels

    @staticmethod
    def differential(side, dark, difference):
        common = (dark[0] + dark[1]) / 2
        return {f"v{side}p": common + difference / 2, f"v{side}n": common - difference / 2}

    @staticmethod
    def source_levels(side, plus, minus):
        return {f"v{side}p": plus, f"v{side}n": minus}

    def trim_levels(self, side, code, previous):
        vdd = self.setting["vdd"]
        return {f"vt{side}{index}_src": vdd * ((code >> index) & 1) for index in range(5)
                if (code >> index) & 1 != (previous >> index) & 1}

    # ---- one sample ----

    def pad_nulls(self, sweeps, codes, target=0.0, probe="lim"):
        """Pad level at which the chain's output reaches target, at each code of the sweeps."""
        nulls = {}
        for code in codes:
            table = sweeps[code]
            output = table[f"v({probe}p)"] - table[f"v({probe}n)"]
            nulls[code] = crossing_level(table["v(pad)"], output, target)
        return nulls

    def nominal(self):
        """The nominal chain: its dark point, gain and DAC reach, its own calibration, and the trim filters' values
        for every sample's start."""
        self.nominal_dark = self.dark_point("nominal_dark")
        top, bottom = self.nominal_dark["top_held"], self.nominal_dark["bottom_held"]
        sweeps = self.chain_sweeps("nominal_codes", None, top, bottom, FULL_SCALE_CODES, 0.3, 1e-3)
        nulls = {}
        for code in FULL_SCALE_CODES:
            try:
                nulls[code] = self.pad_nulls(sweeps, (code,))[code]
            except measure.MeasureError:
                if code == DAC_ZERO:
                    raise
        table = sweeps[DAC_ZERO]
        self.gain = blocks.slope_at(table["v(pad)"], table["v(limp)"] - table["v(limn)"], nulls[DAC_ZERO], 2e-3)
        figures = {"dac_full_scale_mv": 1e3 * blocks.full_scale(list(nulls), list(nulls.values())), "gain": self.gain,
                   "dac_null_codes": list(nulls)}
        self.trim_start = None
        found = self.sample("nominal", None, NOMINAL_SETTLE, self.nominal_dark)
        self.trim_start = found["filters"]
        figures["nominal_residual_mv"] = found["residual_mv"]
        return figures, found

    def sample(self, name, draws, settle=SETTLE_PERIODS, dark=None):
        # reset point at dark, and the untrimmed offset as the model bench takes it
        settled = False
        try:
            dark = dark or self.dark_point(f"{name}_dark", draws)
        except deck.DeckError:
            dark = self.dark_settle(f"{name}_settle", draws, self.nominal_dark, self.gain)
            dark["nodes"] = self.nominal_dark["nodes"]
            settled = True
        untrimmed = self.chain_sweeps(f"{name}_untrimmed", draws, dark["top_held"], dark["bottom_held"], (DAC_ZERO,),
                                      BEFORE_SPAN, BEFORE_STEP)
        before = dark["pad_dark"] - self.pad_nulls(untrimmed, (DAC_ZERO,))[DAC_ZERO]

        # detectors through a preamble, then hb_ctrl's calibration
        acquired = self.preamble(f"{name}_preamble", draws, dark)
        result, trips, filters, _ = self.calibrate(f"{name}_calibration", draws, dark, self.trim_start, settle)

        # each slicer's trip referred to the pad with the held values
        held = self.chain_sweeps(f"{name}_held", draws, acquired["top_held"], acquired["bottom_held"], (result["dac"],),
                                 HELD_SPAN, HELD_STEP)
        table = held[result["dac"]]
        found = dict(result)
        for side, label in (("e", "even"), ("o", "odd")):
            trip = sum(trips[side]) / 2
            pad = crossing_level(table["v(pad)"], table["v(ctlp)"] - table["v(ctln)"], trip)
            found[f"residual_{label}_mv"] = 1e3 * residual(pad, acquired["pad_high"], acquired["pad_low"])
            found[f"trip_{label}_width_mv"] = 1e3 * (trips[side][1] - trips[side][0])
        found["residual_mv"] = max(abs(found["residual_even_mv"]), abs(found["residual_odd_mv"]))
        found["before_mv"] = 1e3 * before
        found["filters"] = filters
        found["settled"] = settled
        return found


# ---- command ------------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m hohen_burst.offset")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--wire", type=float, default=1.0)
    parser.add_argument("--weak", type=float, default=80.0)
    parser.add_argument("--rate", type=float, default=10.0)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--folder")
    arguments = parser.parse_args(argv)
    setting = deck.settings(arguments)
    if os.environ.get("SIGNOFF_DIR") and (arguments.seed != 1 or arguments.samples != SAMPLES):
        print("offset: signoff runs seed 1 with all samples", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR") or arguments.folder or
                  deck.ROOT / "build" / "offset" / f"{setting['corner']}-wire{setting['wirefac']:g}-seed{arguments.seed}")
    folder.mkdir(parents=True, exist_ok=True)

    lines, found, costs = [], [], []
    try:
        bench = OffsetBench(setting, deck.lane_netlist(), folder)
        figures, nominal = bench.nominal()
        lines.append(table_line("nominal", nominal))
        for sample in range(arguments.samples):
            spent = deck.cpu_seconds()
            result = bench.sample(f"sample{sample:02d}", sample_draws(bench.cells, arguments.seed, sample))
            costs.append(deck.cpu_seconds() - spent)
            found.append(result)
            lines.append(table_line(f"sample {sample:2d}", result) + (" (reset point from settling)" if result["settled"] else ""))
            print(lines[-1], file=sys.stderr, flush=True)
        planted = bench.sample("planted", planted_draws(bench.cells))
        lines.append(table_line("planted", planted))
    except (spice.SpiceError, measure.MeasureError, netlist.NetlistError, deck.DeckError) as error:
        print(f"offset: {error}", file=sys.stderr)
        return 1

    print(f"seed {arguments.seed}, {len(found)} samples of {1e3 * deck.MISMATCH_SIGMA:g} mV a transistor at "
          f"{setting['corner']}; offsets before trim as the model bench takes them, residuals at the pad against the "
          "preamble's mid-level after the detectors acquired it")
    for line in lines:
        print(line)
    print(f"residual_max_mv = {max(result['residual_mv'] for result in found):.6g}")
    print(f"samples = {len(found)}")
    print(f"sigma_mv = {float(np.std([result['before_mv'] for result in found], ddof=1)):.6g}")
    print(f"dac_full_scale_mv = {figures['dac_full_scale_mv']:.6g}")
    print(f"planted_residual_mv = {planted['residual_mv']:.6g}")
    print(f"nominal_residual_mv = {figures['nominal_residual_mv']:.6g}")
    print(f"gain = {figures['gain']:.6g}")
    print(f"sample_cpu_s = {max(costs):.6g}")
    print(f"cpu_s = {deck.cpu_seconds():.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
