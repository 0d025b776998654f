# ---------------------------------------------------------------------------
# offset.py  mismatch samples trimmed by hb_ctrl's own steps
# ---------------------------------------------------------------------------
import argparse
import os
import re
import subprocess
import sys
from collections import namedtuple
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
PREAMBLE_RESET   = 0.1e-9
PREAMBLE_LEAD    = 2
PREAMBLE_TAIL    = 8
HOLD_READ        = 0.3e-9
RESET_AGREEMENT  = 2e-3

# The preamble run takes a 4 ps step. Against 2 ps it moved the held mid-level less the preamble's mid-level at
# the pad by at most 28 uV over the nominal and samples 0 to 7 at ff, for about a third less cost. At 6 ps
# most of those runs stopped on a timestep too small.
PREAMBLE_STEP    = 4e-12

PERIOD           = 2 * UI
READ_DELAY       = 150e-12
ALTER_LEAD       = 40e-12
SETTLE_PERIODS   = 2
PROBE_START      = 1
MAX_PERIODS      = 80
# The trim gates settle to 0.1 % within 0.4 ns of a code change
TRIM_SETTLE      = 2
CLOCK_RUN        = 2.5 * PERIOD
LOAD_FREQUENCY   = 5e9
SLICER_SHUNT     = 1e9
TRAN_STEP        = 2e-12
BRACKET_START    = 2e-3
BRACKET_DOUBLINGS = 6
BISECTIONS       = 3

BEFORE_SPAN      = 0.15
BEFORE_STEP      = 2e-3
BEFORE_WINDOW    = 25
HELD_SPAN        = 0.03
HELD_STEP        = 0.25e-3
HELD_WINDOW      = 8
FULL_SCALE_CODES = (0, 64, DAC_ZERO, 192, 255)
CHECK_BISECTIONS = 8

# Decisions and the trip estimates that choose them
TRIP_WIDTH       = 0.2e-3
SLOPE_WIDTH      = 1e-3
SLOPE_TRIMS      = (8, 24)
SLOPE_PRIOR      = 3.5e-3
SEARCH_STEP      = 4e-3
PROBE_DISTANCE   = 3e-3
# A trip at a trim code not yet decided at is placed from the nearest one at the corner's step, which a sample's
# own step misses by a fifth or so (3.4 to 4.9 mV a code at tt), so its first question keeps that much distance.
MODEL_DOUBT      = 0.3e-3
SLOPE_DOUBT      = 0.2
WAVE_DELAYS      = np.arange(0.0, 121e-12, 1e-12)
WAVE_POINTS      = 160
LINEAR_SWING     = 0.15
WAVE_SIGNAL      = 2e-3
DECISION_NODES   = ("decp", "decn")

# Started from its DC point, a slicer's trim common-mode node takes the first clock edges' charge and sheds it
# with about 0.75 ns at tt, which moved a trip point by up to 2 mV at the limiter in the first ns. The node is
# precharged to its clocked level, and decisions count after SETTLE_TAUS of its time constant.
PRECHARGE_TRIAL  = 6e-3
PRECHARGE_EDGES  = 8
SETTLE_TAUS      = 2.0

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


# ---- known and estimated decisions --------------------------------------------------------------

Decision = namedtuple("Decision", "trim level decision wave")
Question = namedtuple("Question", "trim dac level guess")


def overruled(entry, trim, level, decision):
    """Whether a new decision contradicts an older one, which then gives way to it."""
    if decision:
        return not entry.decision and entry.trim >= trim and entry.level >= level
    return entry.decision and entry.trim <= trim and entry.level <= level


def usable(*waves):
    """Delays at which every wave is still short of regeneration and the waves differ."""
    kept = np.ones(len(waves[0]), dtype=bool)
    for wave in waves:
        kept &= np.abs(wave) < LINEAR_SWING
    if len(waves) == 2:
        kept &= np.abs(waves[1] - waves[0]) > WAVE_SIGNAL
    return kept


def clamp(value, low, high, step=SEARCH_STEP):
    """An estimate moved inside what the decisions allow, or a step beyond the one bound known."""
    if value is None:
        if low is not None and high is not None:
            return (low + high) / 2
        if low is not None:
            return low + step
        if high is not None:
            return high - step
        return None
    if low is not None and high is not None:
        margin = min(TRIP_WIDTH / 2, (high - low) / 4)
        return min(max(value, low + margin), high - margin)
    if low is not None:
        return max(value, low + TRIP_WIDTH / 2)
    if high is not None:
        return min(value, high - TRIP_WIDTH / 2)
    return value


class Slicer:
    """What one slicer was seen to decide, each decision at a trim code and a differential level at the limiter
    with the difference of its decision nodes after the clock edge. A slicer reads high above its trip point and a
    higher trim code lowers the trip point, so one decision settles many others. The node difference grows in
    proportion to the level's distance from the trip point until the latch regenerates, and it only chooses where
    the next decision is taken."""

    def __init__(self, gain=None, slope=SLOPE_PRIOR):
        self.seen, self.probes = [], []
        self.gain = None if gain is None else np.array(gain, dtype=float)
        self.slope = slope

    def add(self, trim, level, decision, wave, settled=True):
        """A decision, which a slicer that has not settled yet gives as a probe for the estimates alone."""
        wave = np.asarray(wave, dtype=float)
        for entry in self.seen + self.probes:
            if entry.trim == trim and abs(entry.level - level) > 1e-6:
                kept = usable(entry.wave, wave)
                if self.gain is None:
                    self.gain = np.full(len(wave), np.nan)
                self.gain = np.where(kept, (wave - entry.wave) / (level - entry.level), self.gain)
        if not settled:
            self.probes.append(Decision(trim, level, decision, wave))
            return
        self.seen = [entry for entry in self.seen if not overruled(entry, trim, level, decision)]
        self.seen.append(Decision(trim, level, decision, wave))

    def infer(self, trim, level):
        for entry in self.seen:
            if entry.decision and entry.trim <= trim and entry.level <= level:
                return 1
            if not entry.decision and entry.trim >= trim and entry.level >= level:
                return 0
        return None

    def bounds(self, trim):
        """Highest level known to read low and lowest known to read high at a trim code."""
        low = max((entry.level for entry in self.seen if not entry.decision and entry.trim >= trim), default=None)
        high = min((entry.level for entry in self.seen if entry.decision and entry.trim <= trim), default=None)
        return low, high

    def direct(self, trim):
        """Trip estimate from the decisions at one trim code alone, or from its last two probes."""
        value = self.from_entries([entry for entry in self.seen if entry.trim == trim])
        if value is None:
            value = self.from_entries([entry for entry in self.probes if entry.trim == trim][-2:])
        return value

    def from_entries(self, entries):
        """Trip estimate at the latest delay that a wave allows. A decision nearer the trip point regenerates
        later, so its estimate is the less biased by the latch's own imbalance in the first picoseconds."""
        lows = sorted((entry for entry in entries if not entry.decision), key=lambda entry: entry.level)
        highs = sorted((entry for entry in entries if entry.decision), key=lambda entry: entry.level)
        found = []

        # regula falsi between the nearest low and high, or the two nearest on one side
        pairs = [(lows[-1], highs[0])] if lows and highs else []
        if len(lows) > 1:
            pairs.append((lows[-2], lows[-1]))
        if len(highs) > 1:
            pairs.append((highs[1], highs[0]))
        for first, second in pairs[:1]:
            kept = np.nonzero(usable(first.wave, second.wave))[0]
            if len(kept):
                index = kept[-1]
                found.append((index, first.level - first.wave[index] * (second.level - first.level) / (
                    second.wave[index] - first.wave[index])))

        # each nearest decision through the gain
        if self.gain is not None:
            known = np.isfinite(self.gain) & (np.abs(self.gain) > 1.0)
            for entry in lows[-1:] + highs[:1]:
                kept = np.nonzero(usable(entry.wave) & known)[0]
                if len(kept):
                    index = kept[-1]
                    found.append((index, entry.level - entry.wave[index] / self.gain[index]))
        return max(found)[1] if found else None

    def distance(self, trim):
        """Distance of the estimate at a trim code from the nearest decision or probe there."""
        trip = self.estimate(trim)
        levels = [entry.level for entry in self.seen + self.probes if entry.trim == trim]
        if trip is None or not levels:
            return np.inf
        return min(abs(level - trip) for level in levels)

    def probing(self):
        """Whether no decision at trim code 16 lies near enough the estimate to plan the DAC search on."""
        return self.distance(TRIM_ZERO) > PROBE_DISTANCE

    def model(self, trim):
        """Trip estimate from the other trim codes, straight through the two nearest or at the slope."""
        known = {code: self.direct(code) for code in {entry.trim for entry in self.seen + self.probes} - {trim}}
        known = {code: value for code, value in known.items() if value is not None}
        nearest = sorted(known, key=lambda code: (abs(code - trim), code))[:2]
        if len(nearest) == 2:
            first, second = nearest
            return known[first] + (known[second] - known[first]) * (trim - first) / (second - first)
        if nearest:
            return known[nearest[0]] - self.slope * (trim - nearest[0])
        return None

    def estimate(self, trim):
        value = self.direct(trim)
        if value is None:
            value = self.model(trim)
        return clamp(value, *self.bounds(trim))

    def measured_slope(self, trims):
        """Mean trip step a code between the midpoints of two trim codes' brackets."""
        middles = []
        for trim in trims:
            low, high = self.bounds(trim)
            if low is None or high is None:
                return None
            middles.append((low + high) / 2)
        return (middles[0] - middles[1]) / (trims[1] - trims[0])


def plan(slicers, level):
    """hb_ctrl's calibration on each slicer's known decisions, and on its estimated ones where none is known.
    Returns the codes, each side's estimated decisions and whether the trim searches still wait for the DAC
    searches."""
    guesses = {side: [] for side in SIDES}
    calls = {side: 0 for side in SIDES}
    searching = {side: False for side in SIDES}
    probing = {side: slicer.probing() for side, slicer in slicers.items()}

    def decide(side, dac, trim):
        # While a slicer's trip at code 16 is known only roughly, its DAC search is not planned, and neither side's
        # trim search is, so that no DC point is spent on a code that a rough estimate put in the search's path.
        calls[side] += 1
        if probing[side] or (any(probing.values()) and calls[side] > DAC_BITS):
            return 1
        plus, minus = level(dac)
        known = slicers[side].infer(trim, plus - minus)
        if known is not None:
            return known
        trip = slicers[side].estimate(trim)
        guess = int(trip is None or plus - minus > trip)
        guesses[side].append(Question(trim, dac, plus - minus, guess))
        searching[side] |= calls[side] <= DAC_BITS
        return guess

    codes = lockstep(decide)

    # The trim searches wait for both DAC codes, so that no code change is spent on a guessed DAC mean.
    if any(searching.values()) or any(probing.values()):
        guesses = {side: [question for question in questions if question.trim == TRIM_ZERO]
                   if searching[side] else [] for side, questions in guesses.items()}
        return codes, guesses, True
    return codes, guesses, False


def strongest(questions):
    """The estimated decisions that no other one implies: the highest level guessed low at each trim code or above,
    the lowest guessed high at each trim code or below."""
    kept = []
    for question in questions:
        if question.guess:
            beaten = any(other.guess and other != question and other.trim <= question.trim
                         and other.level <= question.level for other in questions)
        else:
            beaten = any(not other.guess and other != question and other.trim >= question.trim
                         and other.level >= question.level for other in questions)
        if not beaten and question not in kept:
            kept.append(question)
    return kept


def bracket_level(slicer, trim, width):
    """The next level at which a trip point's bracket is narrowed, or None once it is narrower than width. A bound
    that lies within width of the estimate is closed from the other side at once. Where the last decisions at
    the trim code fell on one side, the estimate is taken to be off, and the step from that side doubles with
    each of them after the second."""
    low, high = slicer.bounds(trim)
    if low is not None and high is not None and high - low <= width:
        return None
    here = [entry.decision for entry in slicer.seen if entry.trim == trim]
    run = next((count for count in range(len(here)) if here[-1 - count] != here[-1]), len(here))
    estimate = slicer.estimate(trim)
    if run >= 3 and (high if here[-1] else low) is not None:
        step = width * 2 ** (run - 2)
        level = high - step if here[-1] else low + step
    elif low is not None and estimate - low < width:
        level = low + 0.9 * width
    elif high is not None and high - estimate < width:
        level = high - 0.9 * width
    elif low is None or (high is not None and estimate - low > high - estimate):
        level = estimate - width / 2
    else:
        level = estimate + width / 2
    if low is not None and high is not None:
        margin = min(width / 4, (high - low) / 4)
        level = min(max(level, low + margin), high - margin)
    return level


def probe_level(slicer, last):
    """Where a slicer that has not settled yet decides next: at its estimated trip at trim code 16, or a step from
    its last probe towards the trip where nothing gives an estimate."""
    trip = slicer.estimate(TRIM_ZERO)
    if trip is not None:
        return trip
    if not slicer.probes:
        return last
    return slicer.probes[-1].level + (-SEARCH_STEP if slicer.probes[-1].decision else SEARCH_STEP)


def raised(slicer, question):
    """The level of a question guessed low at the final trim code, raised towards the trip point by what the
    estimate leaves in doubt, so that the decision also starts the trip's bracket."""
    trip = slicer.estimate(question.trim)
    high = slicer.bounds(question.trim)[1]
    if trip is None:
        return question.level
    doubt = TRIP_WIDTH / 2
    measured = {entry.trim for entry in slicer.seen + slicer.probes}
    if question.trim not in measured and measured:
        codes = min(abs(question.trim - code) for code in measured)
        doubt += MODEL_DOUBT + SLOPE_DOUBT * slicer.slope * codes
    level = max(question.level, trip - doubt)
    if high is not None and level >= high:
        return question.level
    return level


def choose(slicer, codes, guesses, loaded, side, waiting=False, extra=()):
    """The next question for one slicer as (trim, DAC code, level). A slicer whose trip at code 16 is known only
    roughly decides next at its estimate. Otherwise questions at the loaded trim code come first, to spare a code
    change: the guessed decision of hb_ctrl's that lies nearest its trip point, then the bracket of the trip at the
    final codes. Then the guessed decisions at other trim codes, the final bracket and the brackets of extra trim
    codes. None when nothing is left."""
    if slicer.probing():
        return TRIM_ZERO, DAC_ZERO, probe_level(slicer, 0.0)
    final = codes["trim_even" if side == "e" else "trim_odd"]
    pool = strongest(guesses)
    if waiting and not pool:
        return None

    def doubt(question):
        trip = slicer.estimate(question.trim)
        return abs(question.level - trip) if trip is not None else 0.0

    def posed(question):
        level = raised(slicer, question) if question.trim == final and not question.guess else question.level
        return question.trim, question.dac, level

    here = [question for question in pool if question.trim == loaded]
    if here:
        return posed(min(here, key=doubt))
    if loaded == final:
        level = bracket_level(slicer, final, TRIP_WIDTH)
        if level is not None:
            return final, codes["dac"], level
    if pool:
        return posed(min(pool, key=doubt))
    for trim, width in [(final, TRIP_WIDTH), *extra]:
        level = bracket_level(slicer, trim, width)
        if level is not None:
            return trim, codes["dac"], level
    return None


def precharge_fit(times, trial, plain, precharged):
    """Precharge of a trim common-mode node below its DC level that starts a slicer at its clocked level, and the
    node's time constant, from its values just before each rising edge after a plain start and after a trial
    precharge. A precharge leaves a share of itself at each edge that decays with the node's time constant, and
    the plain start's values are the clocked level plus what the right precharge would leave."""
    times, plain, precharged = (np.asarray(values, dtype=float)[1:] for values in (times, plain, precharged))
    left = (plain - precharged) / trial
    if np.any(left <= 0):
        raise BlocksError("a trial precharge of the trim's common-mode node did not lower it at every edge")
    precharge = float(np.polyfit(left, plain, 1)[0])
    tau = float(-1.0 / np.polyfit(times, np.log(left), 1)[0])
    return precharge, tau


def questions(slicers, level, idle, trims, asked, extra=()):
    """The next question of each idle side as (trim, DAC code, level), given whether the side's next decision
    still falls before the slicers settle, its loaded trim code and its last question. Sides with nothing left
    to ask are left out."""
    found = {side: (TRIM_ZERO, DAC_ZERO, probe_level(slicers[side], asked[side][1]))
             for side, settling in idle.items() if settling}
    if len(found) < len(idle):
        codes, guesses, waiting = plan(slicers, level)
        for side in idle:
            if side not in found:
                question = choose(slicers[side], codes, guesses[side], trims[side], side, waiting, extra)
                if question is not None:
                    found[side] = question
    return found


def wave_after(times, values, edge):
    """Difference of the decision nodes at WAVE_DELAYS after a clock edge."""
    return np.interp(edge + WAVE_DELAYS, np.asarray(times, dtype=float), np.asarray(values, dtype=float))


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


def clock_edges(time, value, vdd, after):
    """Delay, rise, fall and high time of a recorded clock phase, as a PULSE takes them, from its last rising edge
    after the given time that a falling edge follows. The ramps are fitted to the 10 to 90 % times."""
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    kept = time >= after
    time, value = time[kept], value[kept]
    rising = measure.crossings(time, value, vdd / 2)
    falling = measure.crossings(time, value, vdd / 2, rising=False)
    starts = [edge for edge in rising if np.any(falling > edge)]
    if not starts:
        raise measure.MeasureError("the clock has no full high phase after the start")
    start = starts[-1]
    end = falling[falling > start][0]

    def near(level, rising_edge, centre):
        found = measure.crossings(time, value, level, rising=rising_edge)
        return found[np.argmin(np.abs(found - centre))]

    rise = (near(0.9 * vdd, True, start) - near(0.1 * vdd, True, start)) / 0.8
    fall = (near(0.1 * vdd, False, end) - near(0.9 * vdd, False, end)) / 0.8
    return {"delay": start - rise / 2, "rise": rise, "fall": fall, "high": end - start - (rise + fall) / 2}


def clock_source(edges, vdd, first):
    """A PULSE with the given edges whose first rising ramp starts at or after first."""
    delay = first + (edges["delay"] - first) % PERIOD
    return (f"PULSE(0 {vdd:g} {delay:.5e} {edges['rise']:.4e} {edges['fall']:.4e} {edges['high']:.5e} "
            f"{PERIOD:.4e})")


def load_of(admittance, frequency, wire):
    """Shunt resistance and capacitance of a node from its admittance at one frequency, less one wire load."""
    return 1.0 / admittance.real, admittance.imag / (2 * np.pi * frequency) - wire


def farads(text):
    number = re.fullmatch(r"([0-9.]+)(f|p)?", text.strip().lower())
    if not number:
        raise BlocksError(f"can't read {text!r} as a capacitance")
    return float(number.group(1)) * {"f": 1e-15, "p": 1e-12, None: 1.0}[number.group(2)]


def next_decision(session, reads, stop, name, first, vdd):
    """The slicer read next, the time of its read and its decision there, with the session resumed to that time
    unless it is the session's first read."""
    side = min((other for other in SIDES if reads[other] is not None), key=reads.get)
    now = reads[side]
    if now > stop:
        raise BlocksError(f"{name}: the decisions did not end within {MAX_PERIODS} periods")
    if not first:
        session.advance(now)
    value, = session.values([f"v(q{side})"])
    if 0.2 * vdd < value < 0.8 * vdd:
        raise BlocksError(f"{name}: slicer {side} is mid-rail when read at {1e9 * now:.3f} ns")
    return side, now, int(value > vdd / 2)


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
        """A transient from the deck's DC point, stopped first at the given time."""
        self.send([f"stop when time > {first:.6e}", f"tran {step:.2e} {stop:.6e} 0 {step:.2e}", "delete all"])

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

    def precharge(self, amounts):
        """Holds each slicer's trim common-mode node the given amount below its DC level as the next transient
        starts."""
        sides = list(amounts)
        self.send(["op"])
        levels = self.values([f"v(xs{side}.trimcm)" for side in sides], latest=False)
        self.send([f"alterparam trimcm{side} = {level - amounts[side]:.7f}" for side, level in zip(sides, levels)]
                  + ["reset"])

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
            except BrokenPipeError:
                pass
            self.process.wait(timeout=60)
        self.log.close()


class Chain:
    """A sample's static chain in one session: the limiter outputs at each DAC code asked for, each from one DC
    point, and pad sweeps with the detectors at given values."""

    def __init__(self, bench, name, draws, top, bottom, source=None):
        self.bench, self.name, self.vdd = bench, name, bench.setting["vdd"]
        self.session = Session(bench.folder, name, bench.static_deck(draws, top, bottom, source))
        self.session.send(["set wr_singlescale", "set wr_vecnames"])
        self.found, self.bias, self.slope = {}, None, None

    def level(self, code, probe="lim"):
        if (code, probe) not in self.found:
            self.session.send([*dac_alters(self.vdd, code), "op"])
            plus, minus, vbn, vbp = self.session.values([f"v({probe}p)", f"v({probe}n)", "v(vbn)", "v(vbp)"],
                                                        latest=False)
            self.found[(code, probe)] = (plus, minus)
            self.bias = self.bias or {"vbn": vbn, "vbp": vbp}
        return self.found[(code, probe)]

    def sweep(self, label, codes, span, step, held=None, window=None):
        """The pad and the limiter outputs at each code as the TIA's EMF sweeps about dark, the detectors' sources
        first set to held (top, bottom) where given. A window (first, last) keeps those points of the sweep."""
        if held:
            self.session.alter({"vtop": held[0], "vbottom": held[1]})
        first, last = window or (0, round(2 * span / step))
        start = round(0.35 - 2 * span, 6)
        tables = {}
        for code in codes:
            name = f"{self.name}_{label}_{code}"
            self.session.send([*dac_alters(self.vdd, code),
                               f"dc vemf {start + first * 2 * step:.6f} {start + last * 2 * step:.6f} {2 * step:g}",
                               f"wrdata {name}.txt v(pad) v(ctlp) v(ctln) v(limp) v(limn) v(vbn) v(vbp)"])
            tables[code] = self.bench.table(name)
        return tables

    def untrimmed(self):
        """The untrimmed sweep at DAC code 128 on the points about dark that hold its crossing, with the level and
        bias at dark taken from its point there."""
        middle = round(BEFORE_SPAN / BEFORE_STEP)
        window = (middle - BEFORE_WINDOW, middle + BEFORE_WINDOW)
        table = self.sweep("untrimmed", (DAC_ZERO,), BEFORE_SPAN, BEFORE_STEP, window=window)[DAC_ZERO]
        difference = table["v(limp)"] - table["v(limn)"]
        if np.all(difference > 0) or np.all(difference < 0):
            table = self.sweep("untrimmed", (DAC_ZERO,), BEFORE_SPAN, BEFORE_STEP)[DAC_ZERO]
            difference = table["v(limp)"] - table["v(limn)"]
        sweep = next(iter(table.values()))
        dark = int(np.argmin(np.abs(sweep - 0.35)))
        if abs(sweep[dark] - 0.35) > 1e-9:
            raise measure.MeasureError(f"{self.name}: the untrimmed sweep has no point at dark")
        self.found[(DAC_ZERO, "lim")] = (float(table["v(limp)"][dark]), float(table["v(limn)"][dark]))
        self.bias = {"vbn": float(table["v(vbn)"][dark]), "vbp": float(table["v(vbp)"][dark])}
        crossing = crossing_level(sweep, difference, 0.0)
        self.slope = blocks.slope_at(sweep, difference, crossing, 6 * BEFORE_STEP)
        return table

    def held_sweep(self, code, held, targets):
        """The held sweep at a code on the points that hold the crossings of the given limiter differences,
        placed from the level at dark and the untrimmed sweep's slope."""
        plus, minus = self.level(code)
        centre = 0.35 + (float(np.mean(targets)) - (plus - minus)) / self.slope
        middle = round((centre - (0.35 - 2 * HELD_SPAN)) / (2 * HELD_STEP))
        last = round(2 * HELD_SPAN / HELD_STEP)
        window = (max(0, middle - HELD_WINDOW), min(last, middle + HELD_WINDOW))
        table = self.sweep("held", (code,), HELD_SPAN, HELD_STEP, held, window)[code]
        difference = table["v(limp)"] - table["v(limn)"]
        if any(np.all(difference > target) or np.all(difference < target) for target in targets):
            table = self.sweep("held", (code,), HELD_SPAN, HELD_STEP, held)[code]
        return table

    def load(self, code):
        """Shunt resistance and capacitance at the limiter's output, less its wire load."""
        self.session.send([*dac_alters(self.vdd, code), f"ac lin 1 {LOAD_FREQUENCY:g} {LOAD_FREQUENCY:g}",
                           "let yreal = real(1/v(limp))", "let yimag = imag(1/v(limp))"])
        real, imaginary = self.session.values(["yreal", "yimag"], latest=False)
        return load_of(complex(real, imaginary), LOAD_FREQUENCY, self.bench.wire_farads)

    def close(self):
        self.session.close()


# ---- decks --------------------------------------------------------------------------------------

class OffsetBench(deck.Bench):
    """The front end, CTLE, limiter and slicers of one corner, trimmed sample by sample."""

    def __init__(self, setting, text, folder):
        super().__init__(setting, text, folder)
        self.wire_farads = farads(netlist.WIRE_FARADS) * setting["wirefac"]
        self.gain = self.limiter_load = self.clock_farads = self.source_ohms = None
        self.prior, self.precharges, self.trim_tau = {}, None, None

    def source_resistance(self, name):
        """DC resistance of the TIA and channel from the EMF to the pad."""
        body = ["Vemf emf 0 1", "xtia emf tia_out tia", "xchannel tia_out pad channel", "Vpad pad 0 0", ".control",
                "op", "let ohms = 1 / i(vpad)", "print ohms", ".endc"]
        try:
            log = self.run(name, "TIA and channel at DC", body)
        except spice.SpiceError as error:
            raise BlocksError(f"{name}: the source resistance run failed ({error})") from None
        return self.printed(log, name, ["ohms"])["ohms"]

    def static_deck(self, draws, top, bottom, source=None):
        """The chain at dark with both detectors replaced by sources at the given values, for DC points. With a
        source resistance the TIA and channel are replaced by it, for decks that run no AC analysis."""
        # Every DC point of this chain fails the plain Newton start and ends in gmin stepping, so the start is skipped.
        extra = [".options noopiter"]

        # Code and mode bits come straight from their sources. A driver holds its rail at DC anyway, and without
        # the drivers each DC point costs about a quarter less.
        lines = [re.sub(r"^x(\w+)_drv (\S+) (\S+) vddb 0 bench_buffer$", r"R\1_drv \2 \3 1", line)
                 for line in self.held_chain(draws, extra, False, top, bottom)]
        path = [f"Rsource emf pad {source:.9g}"] if source else ["xtia emf tia_out tia", "xchannel tia_out pad channel"]
        body = ["Vemf emf 0 0.35", *path, *lines,
                # probe for the limiter's output admittance, no current at DC
                "Iload 0 limp dc 0 ac 1"]
        return self.deck("static chain, detectors as held sources", body, extra)

    def preamble(self, name, draws):
        """Detectors in reset at dark from the DC point, then acquiring the 80 mVpp preamble through the TIA and
        channel, then held. Returns the pad and both detectors at the DC point, the detectors just before release
        and once held, and the highest and lowest pad values of the preamble."""
        # The run carries the followers, detectors and termination alone: the held values do not depend on the
        # stages behind the tap followers, and the subtractor, DAC, CTLE and limiter would double its cost.
        cells, extra = self.cells, []
        nets = {"pad": "pad", "vtt": "vtt", "pdrst": "pdrst", "pdhold": "pdhold", "half": "half", "outp": "subp",
                "outn": "subn", "vbn": "vbn", "vbp": "vbp", "vdd": "vdd", "vss": "0"} | {f"d{i}": f"d{i}" for i in range(8)}
        lines = deck.inline(cells, "frontend", "xfe", nets, draws, extra, skip=("subtractor", "idac8"))
        holds, partners = {}, []
        for element in cells["frontend"].elements:
            if element.model in ("pkdet_top", "pkdet_bot"):
                out = dict(zip(cells[element.model].ports, element.nodes))["out"]
                holds["top" if element.model == "pkdet_top" else "bottom"] = nets.get(out, f"xfe_{out}")
                partners += [f"{element.name}_xfe.{net}" for net in deck.hold_partners(cells[element.model])]
        self.held_nets = holds

        release = PREAMBLE_RESET
        start = release + PREAMBLE_LEAD * UI
        bits = [DARK] * PREAMBLE_LEAD + list(PREAMBLE) + [1, 1, 0, 0] * (PREAMBLE_TAIL // 4)
        hold = start + (len(PREAMBLE) + PREAMBLE_LEAD) * UI
        stop = hold + HOLD_READ
        times, values = source_pwl([DARK] + bits + [DARK], [PREAMBLE_MVPP / 1e3] * (len(bits) + 2), release - UI)
        saved = f"v(pad) v({holds['top']}) v({holds['bottom']})"

        # The run starts from its DC point with the detectors in reset, where the detectors' loops stall unless
        # their hold nodes start near the dark level.
        body = [f"Vemf emf 0 {deck.pwl(times, values)}", "xtia emf tia_out tia", "xchannel tia_out pad channel",
                f"Vpdrst_src pdrst_src 0 PWL(0 {{vdd}} {release:.4e} {{vdd}} {release + 20e-12:.4e} 0)",
                f"Vpdhold_src pdhold_src 0 PWL(0 0 {hold - 20e-12:.4e} 0 {hold:.4e} {{vdd}})",
                "xpdrst_drv pdrst_src pdrst vddb 0 bench_buffer", "xpdhold_drv pdhold_src pdhold vddb 0 bench_buffer",
                *lines, "Vidle idle 0 0", "Vhalf half 0 0", instance(cells, "xbias", "bias", {"ibias": "ibias"}),
                ".nodeset " + " ".join(f"v({node})={deck.DARK_LEVEL}" for node in [*holds.values(), *partners]),
                f".save {saved}", f".tran 1p {stop:.4e} 0 {PREAMBLE_STEP:.0e}", ".control", "run", "set wr_singlescale",
                "set wr_vecnames", f"wrdata {name}.txt {saved}", ".endc"]
        try:
            self.run(name, "detectors from reset at dark through the preamble to hold", body, extra)
        except spice.SpiceError as error:
            raise BlocksError(f"{name}: the preamble run failed ({error})") from None
        table = self.table(name)
        time, pad = table["time"], table["v(pad)"]
        found = {"pad_dark": float(pad[0])}
        for label in ("top", "bottom"):
            trace = table[f"v({holds[label]})"]
            found[f"{label}_dark"] = float(trace[0])
            found[f"{label}_reset"] = float(measure.sample(time, trace, [release - 20e-12])[0])
            found[f"{label}_held"] = float(measure.sample(time, trace, [stop])[0])
            if abs(found[f"{label}_reset"] - found[f"{label}_dark"]) > RESET_AGREEMENT:
                raise BlocksError(f"{name}: the {label} detector moved "
                                  f"{1e3 * (found[f'{label}_reset'] - found[f'{label}_dark']):.2f} mV from its DC "
                                  "point in reset")
        window = (time >= start) & (time <= hold)
        found["pad_high"], found["pad_low"] = float(pad[window].max()), float(pad[window].min())
        return found

    def clock_load(self, name, levels, bias):
        """Capacitance of a nominal slicer's clock input with the clock low, less its wire load."""
        vdd = self.setting["vdd"]
        plus, minus = levels
        body = ["Vck ck 0 dc 0 ac 1", f"Vvbn vbn 0 {bias['vbn']:.6f}", f"Vvbp vbp 0 {bias['vbp']:.6f}",
                f"Vinp inp 0 {plus:.6f}", f"Vinn inn 0 {minus:.6f}",
                *[f"Vt{index} t{index} 0 {vdd * ((TRIM_ZERO >> index) & 1):g}" for index in range(TRIM_BITS)],
                instance(self.cells, "xs", "slicer", {"inp": "inp", "inn": "inn", "ck": "ck", "q": "q", "qb": "qb"}
                         | {f"t{index}": f"t{index}" for index in range(TRIM_BITS)}),
                f".options rshunt={SLICER_SHUNT:g}", ".control", f"ac lin 1 {LOAD_FREQUENCY:g} {LOAD_FREQUENCY:g}",
                "let yimag = -imag(i(vck))", "print yimag", ".endc"]
        try:
            log = self.run(name, "slicer clock input", body)
        except spice.SpiceError as error:
            raise BlocksError(f"{name}: the clock input run failed ({error})") from None
        found = self.printed(log, name, ["yimag"])
        return found["yimag"] / (2 * np.pi * LOAD_FREQUENCY) - self.wire_farads

    def clock_sources(self, name, draws):
        """Bench sources for both slicers' clocks, shaped like this sample's clock buffer outputs with each phase
        driving one slicer's clock input capacitance."""
        vdd, extra = self.setting["vdd"], []
        saved = "v(cke) v(cko)"
        body = [*deck.clocks(), "Vidle idle 0 0",
                self.copied_instance("xclk", "clkbuf", draws, extra, {"ckp": "ckp", "ckn": "ckn", "cke": "cke",
                                                                      "cko": "cko", "ckd": "ckd"}),
                # the divider's clock input stands in for clkdiv
                "Cdiv ckd 0 {3f*cfac}",
                f"Cloade cke 0 {self.clock_farads:.4e}", f"Cloado cko 0 {self.clock_farads:.4e}",
                f".save {saved}", f".tran 1p {deck.CLOCK_START + CLOCK_RUN:.4e} 0 {TRAN_STEP:.0e}", ".control",
                "run", "set wr_singlescale", "set wr_vecnames", f"wrdata {name}.txt {saved}", ".endc"]
        try:
            self.run(name, "clock buffer into the slicers' clock inputs", body, extra)
            table = self.table(name)
            sources = {}
            for side, phase in (("e", 0.0), ("o", UI)):
                edges = clock_edges(table["time"], table[f"v(ck{side})"], vdd, deck.CLOCK_START + PERIOD)
                sources[side] = clock_source(edges, vdd, deck.CLOCK_START + phase)
        except (spice.SpiceError, measure.MeasureError) as error:
            raise BlocksError(f"{name}: no clock edges ({error})") from None
        return sources

    def slicer_deck(self, draws, levels, trims, clocks, bias, shunt=SLICER_SHUNT, precharge=False):
        """Both slicers, each clocked by a bench source and fed from bench sources through the limiter's output
        resistance and capacitance."""
        # The deck leaves out the limiter copies, the clock buffer, the bias cell, the code drivers and the
        # demultiplexers. The limiter's draws act in the DC chain, which sets every level, and its output is
        # resistive up to the slicers' kick, so a resistance and capacitance stand for it. The clock buffer's draws
        # act only through its edges, which the sources copy from this sample's own buffer. The bias and code lines
        # hold still, and the demultiplexers load only the settled output latches. Put back in (--check-deck on the
        # nominal and samples 0 and 1 at tt and ff), they moved no trip point by more than 0.07 mV at the pad. The
        # check holds
        # the trims at code 16 because away from it the present slicer's decisions depend on the ones before. On
        # this deck alone, the trip of sample 0's odd slicer at code 22 moved by 2 mV at the limiter as the start
        # of its search moved by 6 mV.
        # The DC point converges only with a 1 Gohm shunt on every node in place of 1 Tohm. At tt the same check
        # moved no trip point without it; at ff the deck finds no DC point without it.
        cells, extra, vdd = self.cells, [], self.setting["vdd"]
        ohms, capacitance = self.limiter_load
        body = [f"Vck{side} ck{side} 0 {clocks[side]}" for side in SIDES]
        body += [f"Vvbn vbn 0 {bias['vbn']:.6f}", f"Vvbp vbp 0 {bias['vbp']:.6f}"]
        for side in SIDES:
            plus, minus = levels[side]
            body += [f"Vt{side}{index}_src t{side}{index} 0 {vdd * ((trims[side] >> index) & 1):g}"
                     for index in range(TRIM_BITS)]
            body += [f"V{side}p {side}p_src 0 dc {plus:.6f}", f"V{side}n {side}n_src 0 dc {minus:.6f}",
                     f"R{side}p {side}p_src lim{side}p {ohms:.5g}", f"R{side}n {side}n_src lim{side}n {ohms:.5g}",
                     f"C{side}p lim{side}p 0 {capacitance:.5g}", f"C{side}n lim{side}n 0 {capacitance:.5g}",
                     self.slicer_copy(instance(cells, f"xs{side}", "slicer",
                                               {"inp": f"lim{side}p", "inn": f"lim{side}n", "ck": f"ck{side}",
                                                "q": f"q{side}", "qb": f"q{side}b"}
                                               | {f"t{index}": f"t{side}{index}" for index in range(TRIM_BITS)}),
                                      draws, extra)]
        if shunt:
            body.append(f".options rshunt={shunt:g}")
        saved = ["v(qe)", "v(qo)", *(f"v(xs{side}.{node})" for side in SIDES for node in DECISION_NODES)]
        if precharge:
            body += [".param " + " ".join(f"trimcm{side}=0" for side in SIDES),
                     ".ic " + " ".join(f"v(xs{side}.trimcm)={{trimcm{side}}}" for side in SIDES)]
            saved += [f"v(xs{side}.trimcm)" for side in SIDES]
        body.append(".save " + " ".join(saved))
        return self.deck("slicers in calibration", body, extra)

    def trim_precharge(self, name, draws, dark, clocks, bias):
        """Each slicer's trim common-mode precharge and the node's time constant at this corner, from the slicer
        deck started from its DC point and with a trial precharge."""
        text = self.slicer_deck(draws, {side: dark for side in SIDES}, {side: TRIM_ZERO for side in SIDES}, clocks,
                                bias, precharge=True)
        delays = {side: float(clocks[side].strip("PULSE()").split()[2]) for side in SIDES}
        times = {side: delays[side] + PERIOD * np.arange(PRECHARGE_EDGES) - 3e-12 for side in SIDES}
        stop = max(delays.values()) + PRECHARGE_EDGES * PERIOD
        found = {}
        session = Session(self.folder, name, text)
        try:
            session.send(["set wr_singlescale", "set wr_vecnames"])
            for label, trial in (("plain", 0.0), ("trial", PRECHARGE_TRIAL)):
                session.precharge({side: trial for side in SIDES})
                session.send([f"tran {TRAN_STEP:.2e} {stop:.6e} 0 {TRAN_STEP:.2e}",
                              f"wrdata {name}_{label}.txt " + " ".join(f"v(xs{side}.trimcm)" for side in SIDES)])
                table = self.table(f"{name}_{label}")
                for side in SIDES:
                    found[(label, side)] = np.interp(times[side], table["time"], table[f"v(xs{side}.trimcm)"])
        finally:
            session.close()
        fits = {side: precharge_fit(times[side], PRECHARGE_TRIAL, found[("plain", side)], found[("trial", side)])
                for side in SIDES}
        return {side: fit[0] for side, fit in fits.items()}, max(fit[1] for fit in fits.values())

    def calibrate(self, name, draws, chain, clocks, extra=()):
        """hb_ctrl's calibration on the slicers' own decisions, and then each slicer's trip at its loaded codes.
        The chain's level at each DAC code is the limiter output on a DC point of the static chain. Until the
        slicers have settled, each decides at its estimated trip at trim code 16, and those probes only guide the
        estimates. After that each question is the one that settles the most of hb_ctrl's remaining decisions,
        estimated from the decisions so far, and a decision that earlier ones imply is not asked again. Each slicer
        takes a question a period, its new level and codes set right after its own decision, and TRIM_SETTLE
        periods later where its trim code changed, as hb_ctrl discards the words after a code write. The extra
        (trim, width) brackets follow the trip at the loaded codes."""
        vdd, level = self.setting["vdd"], chain.level
        prior = {side: self.prior.get(side, {}) for side in SIDES}
        slicers = {side: Slicer(prior[side].get("gain"), prior[side].get("slope", SLOPE_PRIOR)) for side in SIDES}
        guess = {side: prior[side].get("trip", 0.0) for side in SIDES}
        dark = level(DAC_ZERO)
        text = self.slicer_deck(draws, {side: tuple(self.differential(side, dark, guess[side]).values())
                                        for side in SIDES}, {side: TRIM_ZERO for side in SIDES}, clocks, chain.bias,
                                precharge=True)
        session = Session(self.folder, name, text)

        # The slicers start from the deck's DC point with each trim common-mode node precharged to its clocked
        # level. What the precharge misses decays with the node's time constant before the first decision counts.
        settled = deck.CLOCK_START + SETTLE_TAUS * self.trim_tau
        stop = settled + MAX_PERIODS * PERIOD
        first = deck.CLOCK_START + PROBE_START * PERIOD - ALTER_LEAD
        reads = {side: next_edge(first, side) + READ_DELAY for side in SIDES}
        trims = {side: TRIM_ZERO for side in SIDES}
        asked = {side: (TRIM_ZERO, guess[side]) for side in SIDES}

        def put(side, now, question):
            """Levels and codes of a question, and its read, TRIM_SETTLE periods later where the trim code changed."""
            trim, dac, difference = question
            plus, minus = level(dac)
            changes = self.trim_levels(side, trim, trims[side])
            if abs(plus - minus - difference) < 1e-12:
                changes |= self.source_levels(side, plus, minus)
            else:
                changes |= self.differential(side, (plus, minus), difference)
            wait = TRIM_SETTLE * PERIOD if trim != trims[side] else 0.0
            session.alter(changes)
            trims[side] = trim
            asked[side] = (trim, difference)
            reads[side] = next_edge(now + wait, side) + READ_DELAY

        try:
            session.precharge(self.precharges)
            session.start(stop, TRAN_STEP, min(reads.values()))
            started = False
            while any(read is not None for read in reads.values()):
                side, now, decision = next_decision(session, reads, stop, name, not started, vdd)
                started = True
                slicers[side].add(*asked[side], decision, self.wave(session, side, now), now >= settled)
                reads[side] = None
                idle = {other: next_edge(now, other) + READ_DELAY < settled for other in SIDES if reads[other] is None}
                for other, question in questions(slicers, level, idle, trims, asked, extra).items():
                    put(other, now, question)
        finally:
            session.close()
        codes, guesses, waiting = plan(slicers, level)
        if waiting or any(guesses.values()):
            raise BlocksError(f"{name}: hb_ctrl's decisions are not all known at the end")
        trips = {side: slicers[side].bounds(codes["trim_even" if side == "e" else "trim_odd"]) for side in SIDES}
        return codes, trips, slicers

    @staticmethod
    def wave(session, side, now):
        """The decision nodes' difference after the clock edge of the read at now."""
        nodes = [f"v(xs{side}.{node})" for node in DECISION_NODES]
        text = session.send(["let wavelast = length(time) - 1", f"let wavefirst = wavelast - {WAVE_POINTS}",
                             "let wavetime = time[wavefirst,wavelast]",
                             f"let wavediff = {nodes[0]}[wavefirst,wavelast] - {nodes[1]}[wavefirst,wavelast]",
                             "echo wavetime $&wavetime", "echo wavediff $&wavediff"])
        found = {}
        for line in text.splitlines():
            words = line.split()
            if words and words[0] in ("wavetime", "wavediff"):
                found[words[0]] = [float(word) for word in words[1:]]
        if len(found) < 2 or len(found["wavetime"]) != len(found["wavediff"]) or len(found["wavetime"]) < 2:
            raise spice.SpiceError(f"{session.name}: ngspice printed no decision node waves")
        return wave_after(found["wavetime"], found["wavediff"], now - READ_DELAY)

    @staticmethod
    def differential(side, dark, difference):
        common = (dark[0] + dark[1]) / 2
        return {f"v{side}p": common + difference / 2, f"v{side}n": common - difference / 2}

    @staticmethod
    def source_levels(side, plus, minus):
        return {f"v{side}p": plus, f"v{side}n": minus}

    def trim_levels(self, side, code, previous):
        vdd = self.setting["vdd"]
        return {f"vt{side}{index}_src": vdd * ((code >> index) & 1) for index in range(TRIM_BITS)
                if (code >> index) & 1 != (previous >> index) & 1}

    # ---- check of the slicer deck ----

    def reference_deck(self, draws, levels, codes):
        """The deck that the slicer deck stands for: the clock buffer, the bias cell, the code drivers and a limiter
        copy for each slicer, each copy fed from bench sources through the CTLE's output resistance."""
        cells, extra = self.cells, []
        source = deck.load_ohms(cells["ctle"], "outp")
        limiter = deck.copy(cells, "limamp", "xlim", draws, extra)
        trims = {f"T{side.upper()}{index}": (codes[side] >> index) & 1 for side in SIDES for index in range(TRIM_BITS)}
        body = [*deck.clocks(), *self.drivers({"IDLE": 0} | trims),
                instance(cells, "xbias", "bias", {"ibias": "ibias"}),
                self.copied_instance("xclk", "clkbuf", draws, extra, {"ckp": "ckp", "ckn": "ckn", "cke": "cke",
                                                                      "cko": "cko", "ckd": "ckd"}),
                "Cdiv ckd 0 {3f*cfac}"]
        for side in SIDES:
            plus, minus = levels[side]
            body += [f"V{side}p {side}p_src 0 dc {plus:.6f}", f"V{side}n {side}n_src 0 dc {minus:.6f}",
                     f"R{side}p {side}p_src ctl{side}p {{{source:.4g}*rfac}}",
                     f"R{side}n {side}n_src ctl{side}n {{{source:.4g}*rfac}}",
                     f"xlim{side} ctl{side}p ctl{side}n lim{side}p lim{side}n idle vbn vbp vdd 0 {limiter}",
                     self.slicer_copy(instance(cells, f"xs{side}", "slicer",
                                               {"inp": f"lim{side}p", "inn": f"lim{side}n", "ck": f"ck{side}",
                                                "q": f"q{side}", "qb": f"q{side}b"}
                                               | {f"t{index}": f"t{side}{index}" for index in range(TRIM_BITS)}),
                                      draws, extra)]
        body += [f".options rshunt={SLICER_SHUNT:g}", ".save v(qe) v(qo)"]
        return self.deck("slicers behind the clock buffer and limiter copies", body, extra)

    def trip_points(self, name, text, levels):
        """Each slicer's trip at the deck's codes, bracketed to CHECK_BISECTIONS halvings in one resumed transient, as
        a differential level about the given (plus, minus) source levels."""
        vdd = self.setting["vdd"]
        searches = {}
        session = Session(self.folder, name, text)
        stop = deck.CLOCK_START + (SETTLE_PERIODS + MAX_PERIODS) * PERIOD
        reads = {side: next_edge(deck.CLOCK_START + SETTLE_PERIODS * PERIOD - ALTER_LEAD, side) + READ_DELAY
                 for side in SIDES}
        trips = {}
        try:
            session.start(stop, TRAN_STEP, min(reads.values()))
            first = True
            while len(trips) < len(SIDES):
                side, now, decision = next_decision(session, reads, stop, name, first, vdd)
                first = False

                # the first decision, at the chain's own level, tells the bracket which way to go
                if side not in searches:
                    searches[side] = bracket(levels[side][0] - levels[side][1], decision, bisections=CHECK_BISECTIONS)
                    pending = next(searches[side])
                else:
                    try:
                        pending = searches[side].send(decision)
                    except StopIteration as finished:
                        trips[side] = finished.value
                        reads[side] = None
                        continue
                session.alter(self.differential(side, levels[side], pending))
                reads[side] = next_edge(now, side) + READ_DELAY
        finally:
            session.close()
        return {side: sum(trips[side]) / 2 for side in SIDES}

    def deck_check(self, name, draws, dac=DAC_ZERO, trims=None):
        """Both slicers' trip points at a DAC code and trim codes (16 unless given) referred to the pad, from the
        slicer deck with and without its shunt and from the reference deck."""
        acquired = self.preamble(f"{name}_preamble", draws)
        chain = Chain(self, f"{name}_chain", draws, acquired["top_dark"], acquired["bottom_dark"])
        try:
            if self.limiter_load is None:
                self.corner_figures(name, chain)
            limiter = chain.level(dac)
            ctle = chain.level(dac, "ctl")
            table = chain.sweep("check", (dac,), HELD_SPAN * 4, HELD_STEP)[dac]
            bias = chain.bias
        finally:
            chain.close()
        clocks = self.clock_sources(f"{name}_clock", draws)
        trims = trims or {side: TRIM_ZERO for side in SIDES}
        reduced = self.trip_points(f"{name}_slicer_deck", self.slicer_deck(draws, {side: limiter for side in SIDES},
                                                                          trims, clocks, bias),
                                   {side: limiter for side in SIDES})
        # The shunt that lets the DC point converge is checked on the slicer deck alone. Without it the DC
        # point ends in ngspice's transient fallback, which the reference deck does not survive, nor the slicer
        # deck at ff; such a run is reported as missing.
        try:
            unshunted = self.trip_points(f"{name}_slicer_deck_unshunted",
                                         self.slicer_deck(draws, {side: limiter for side in SIDES}, trims, clocks,
                                                          bias, shunt=None),
                                         {side: limiter for side in SIDES})
        except spice.SpiceError:
            unshunted = {side: None for side in SIDES}
        reference = self.trip_points(f"{name}_reference_deck", self.reference_deck(draws, {side: ctle for side in SIDES}, trims),
                                     {side: ctle for side in SIDES})
        found = {}
        for side in SIDES:
            found[side] = [crossing_level(table["v(pad)"], table["v(limp)"] - table["v(limn)"], trip)
                           if trip is not None else None for trip in (reduced[side], unshunted[side])]
            found[side].append(crossing_level(table["v(pad)"], table["v(ctlp)"] - table["v(ctln)"], reference[side]))
        return found

    # ---- one sample ----

    @staticmethod
    def pad_null(table, target=0.0):
        """Pad level at which the limiter's output reaches target."""
        return crossing_level(table["v(pad)"], table["v(limp)"] - table["v(limn)"], target)

    def corner_figures(self, name, chain):
        """The nominal chain's gain and DAC reach, and the loads that every sample's slicer deck copies."""
        sweeps = chain.sweep("codes", FULL_SCALE_CODES, 0.3, 1e-3)
        nulls = {}
        for code in FULL_SCALE_CODES:
            try:
                nulls[code] = self.pad_null(sweeps[code])
            except measure.MeasureError:
                if code == DAC_ZERO:
                    raise
        table = sweeps[DAC_ZERO]
        self.gain = blocks.slope_at(table["v(pad)"], table["v(limp)"] - table["v(limn)"], nulls[DAC_ZERO], 2e-3)
        self.limiter_load = chain.load(DAC_ZERO)
        self.clock_farads = self.clock_load(f"{name}_clock_input", chain.level(DAC_ZERO), chain.bias)
        return {"dac_full_scale_mv": 1e3 * blocks.full_scale(list(nulls), list(nulls.values())), "gain": self.gain,
                "dac_null_codes": list(nulls), "limiter_ohms": self.limiter_load[0],
                "limiter_ff": 1e15 * self.limiter_load[1], "clock_input_ff": 1e15 * self.clock_farads}

    def nominal(self):
        """The nominal chain's figures and its own calibration."""
        self.source_ohms = self.source_resistance("source")
        found = self.sample("nominal", None, corner=True)
        figures = found.pop("figures")
        figures["nominal_residual_mv"] = found["residual_mv"]
        figures["trim_precharge_mv"] = {side: 1e3 * value for side, value in self.precharges.items()}
        figures["trim_tau_ns"] = 1e9 * self.trim_tau
        return figures, found

    def sample(self, name, draws, corner=False):
        """One sample trimmed as hb_ctrl trims it. The nominal (corner) also gives the corner's figures and the trim
        common-mode precharge, and its decision nodes' gain, its trip at code 16 and its trip step a trim code
        guide the questions of the samples after it."""
        acquired = self.preamble(f"{name}_preamble", draws)
        source = None if corner else self.source_ohms
        chain = Chain(self, f"{name}_chain", draws, acquired["top_dark"], acquired["bottom_dark"], source)
        try:
            # the untrimmed offset as the model bench takes it
            before = acquired["pad_dark"] - self.pad_null(chain.untrimmed())
            figures = self.corner_figures(name, chain) if corner else None

            # hb_ctrl's calibration on the slicers' own decisions
            clocks = self.clock_sources(f"{name}_clock", draws)
            if corner:
                self.precharges, self.trim_tau = self.trim_precharge(f"{name}_precharge", draws,
                                                                     chain.level(DAC_ZERO), clocks, chain.bias)
            extra = [(trim, SLOPE_WIDTH) for trim in SLOPE_TRIMS] if corner else ()
            result, trips, slicers = self.calibrate(f"{name}_calibration", draws, chain, clocks, extra)
            if corner:
                self.prior = {side: {"gain": slicers[side].gain, "trip": slicers[side].estimate(TRIM_ZERO),
                                     "slope": slicers[side].measured_slope(SLOPE_TRIMS) or SLOPE_PRIOR}
                              for side in SIDES}

            # each slicer's trip referred to the pad with the held values
            table = chain.held_sweep(result["dac"], (acquired["top_held"], acquired["bottom_held"]),
                                     [sum(trips[side]) / 2 for side in SIDES])
        finally:
            chain.close()
        found = dict(result)
        for side, label in (("e", "even"), ("o", "odd")):
            pad = self.pad_null(table, sum(trips[side]) / 2)
            found[f"residual_{label}_mv"] = 1e3 * residual(pad, acquired["pad_high"], acquired["pad_low"])
            found[f"trip_{label}_width_mv"] = 1e3 * (trips[side][1] - trips[side][0])
        found["residual_mv"] = max(abs(found["residual_even_mv"]), abs(found["residual_odd_mv"]))
        found["before_mv"] = 1e3 * before
        if figures:
            found["figures"] = figures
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
    parser.add_argument("--check-deck", action="store_true",
                        help="trip points on the slicer deck against the deck with the clock buffer and limiter copies")
    arguments = parser.parse_args(argv)
    setting = deck.settings(arguments)
    if os.environ.get("SIGNOFF_DIR") and (arguments.seed != 1 or arguments.samples != SAMPLES):
        print("offset: signoff runs seed 1 with all samples", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR") or arguments.folder or
                  deck.ROOT / "build" / "offset" / f"{setting['corner']}-wire{setting['wirefac']:g}-seed{arguments.seed}")
    folder.mkdir(parents=True, exist_ok=True)

    if arguments.check_deck:
        return check(setting, folder / "check", arguments)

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
            lines.append(table_line(f"sample {sample:2d}", result))
            print(lines[-1], file=sys.stderr, flush=True)
        planted = bench.sample("planted", planted_draws(bench.cells))
        lines.append(table_line("planted", planted))
    except (spice.SpiceError, measure.MeasureError, netlist.NetlistError, deck.DeckError) as error:
        print(f"offset: {error}", file=sys.stderr)
        return 1

    print(f"seed {arguments.seed}, {len(found)} samples of {1e3 * deck.MISMATCH_SIGMA:g} mV a transistor at "
          f"{setting['corner']}; offsets before trim as the model bench takes them, residuals at the pad against the "
          "preamble's mid-level after the detectors acquired it")
    print(f"slicer inputs through {figures['limiter_ohms']:.1f} ohm and {figures['limiter_ff']:.2f} fF, clock inputs "
          f"of {figures['clock_input_ff']:.3f} fF, each beside one wire load")
    precharge = figures["trim_precharge_mv"]
    print(f"trim common-mode nodes precharged {precharge['e']:.2f} and {precharge['o']:.2f} mV below their DC levels, "
          f"time constant {figures['trim_tau_ns']:.3f} ns, so decisions count from "
          f"{1e9 * deck.CLOCK_START + SETTLE_TAUS * figures['trim_tau_ns']:.2f} ns")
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
    print(f"sample_cpu_mean_s = {float(np.mean(costs)):.6g}")
    print(f"cpu_s = {deck.cpu_seconds():.6g}")
    return 0


def check(setting, folder, arguments):
    cases = [("nominal", None)]
    differences, missing = [], 0
    try:
        bench = OffsetBench(setting, deck.lane_netlist(), folder)
        cases += [(f"sample{sample:02d}", sample_draws(bench.cells, arguments.seed, sample))
                  for sample in range(arguments.samples)]
        print(f"trip points at DAC code 128 and trim code 16 referred to the pad at {setting['corner']} on the slicer "
              "deck, on it without the 1 Gohm shunt, and on the deck with the clock buffer, bias cell, code drivers and "
              "limiter copies")
        for name, draws in cases:
            spent = deck.cpu_seconds()
            found = bench.deck_check(name, draws)
            for side, label in (("e", "even"), ("o", "odd")):
                reduced, unshunted, reference = found[side]
                differences.append(1e3 * (reduced - reference))
                if unshunted is None:
                    missing += 1
                    without = "no DC point without the shunt"
                else:
                    differences.append(1e3 * (reduced - unshunted))
                    without = f"{1e3 * unshunted:9.4f} mV without the shunt"
                print(f"{name:10s} {label:4s}  {1e3 * reduced:9.4f} mV, {without}, {1e3 * reference:9.4f} mV on the "
                      "reference deck", flush=True)
            print(f"{name:10s} {deck.cpu_seconds() - spent:.1f} CPU s", flush=True)
    except (spice.SpiceError, measure.MeasureError, netlist.NetlistError, deck.DeckError) as error:
        print(f"offset: {error}", file=sys.stderr)
        return 1
    print(f"deck_difference_max_mv = {max(abs(value) for value in differences):.6g}")
    if missing:
        print(f"offset: {missing} trip points without the shunt are missing", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
