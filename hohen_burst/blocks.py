# ---------------------------------------------------------------------------
# blocks.py  model parameters measured on the transistor blocks
# ---------------------------------------------------------------------------
import argparse
import dataclasses
import os
import sys
from pathlib import Path

import numpy as np

from . import deck, measure, model, netlist, spice
from .deck import (CHAIN_SETTLE, DAC_ZERO, MISMATCH_SIGMA, TRIP_EDGE, cpu_seconds, draw, instance, trim_start,
                   load_ohms)
from .stimulus import DARK, UI, source_pwl

# ---- bench constants ----------------------------------------------------------------------------

PULSE_MV           = 80.0
PULSE_LENGTH       = 600e-12
PULSE_STEP         = 5e-12
PULSE_LEAD         = 100e-12
PREAMBLE_BITS      = (1, 1, 0, 0) * 8
ATTACK_DELTA       = 0.01
ATTACK_RELEASE     = 0.1e-9
ARRIVAL_LIMIT      = 0.4e-9
NOISE_BAND         = (1e6, 20e9)
MISMATCH_SEEDS     = tuple(range(1, 21))
TRIP_RANGE         = 0.032
MISMATCH_SPAN      = 0.128
SLICER_SEEDS       = tuple(range(1, 11))
THRESHOLD_NET      = "vavg"
TIA_NOISE_MV       = 3.0
TRIM_ZERO          = deck.TRIM_ZERO
TRIM_CODES         = (8, 24)
DAC_CODES          = (0, 63, 64, 127, DAC_ZERO, 191, 192, 255)
DAC_STEP_CODES     = (0, 64, DAC_ZERO, 192, 255)
DAC_SWEEP_STEP     = 1e-3
TRIM_PLAN          = (TRIM_ZERO, 15, 8, 7, 0, 23, 24, 31)
PERIOD             = 2 * UI
READ_DELAY         = 150e-12
TRIP_STEP          = 2e-12
TRIP_LIMIT         = 0.3
ZERO_WIDTH         = 0.125e-3
CODE_WIDTH         = 0.5e-3
MISMATCH_WIDTH     = 4e-3
TRIM_AHEAD         = 0.032
TRIM_BACK          = 0.008
ZERO_CELLS         = 64
TRIM_CELLS         = 8
MISMATCH_CELLS     = 32
START_SETTLE       = 4
MISMATCH_SETTLE    = 4
CODE_SETTLE        = 2
SESSION_PERIODS    = 400
MISMATCH_DAC_STEP  = 4e-3
NOMINAL            = "nom"
SIDES              = (("e", "even"), ("o", "odd"))


class BlocksError(deck.DeckError):
    pass


# ---- measurements from waveforms and sweeps -----------------------------------------------------

def pulse_response(time, plus, minus, pad_plus, pad_minus, length=PULSE_LENGTH, step=PULSE_STEP, lead=PULSE_LEAD):
    """Pulse response as (time, value): plus less minus, on a grid that starts lead before the pad pulse's
    half-height crossing."""
    time, plus, minus, pad_plus, pad_minus = measure._checked(time, plus, minus, pad_plus, pad_minus)
    if step <= 0 or length <= step:
        raise measure.MeasureError("the pulse grid needs a positive step shorter than its length")
    pad = pad_plus - pad_minus
    if pad.max() <= 0:
        raise measure.MeasureError("the pad pulse never rises")
    arrivals = measure.crossings(time, pad, pad.max() / 2)
    if len(arrivals) == 0:
        raise measure.MeasureError("the pad pulse has no rising half-height crossing")
    grid = np.arange(0.0, length + step / 2, step)
    instants = arrivals[0] - lead + grid
    return grid, measure.sample(time, plus - minus, instants)


def step_per_code(codes, nulls):
    """Least-squares shift of the slicer input per code, referred to the pad, from the pad nulls at each code.

    A higher code that lowers the null moves the slicer input up, so the step is positive."""
    codes, nulls = np.asarray(codes, dtype=float), np.asarray(nulls, dtype=float)
    if len(codes) < 2 or len(codes) != len(nulls) or len(set(codes)) < 2 or not np.all(np.isfinite(nulls)):
        raise measure.MeasureError("a step needs nulls at two codes or more")
    return float(-np.polyfit(codes, nulls, 1)[0])


def full_scale(codes, nulls, zero=DAC_ZERO):
    """The smaller reach of the two ends of the code range from the null at the zero code."""
    codes, nulls = list(codes), np.asarray(nulls, dtype=float)
    if zero not in codes or len(codes) != len(nulls):
        raise measure.MeasureError(f"full scale needs the null at code {zero}")
    centre = nulls[codes.index(zero)]
    below = [abs(null - centre) for code, null in zip(codes, nulls) if code < zero]
    above = [abs(null - centre) for code, null in zip(codes, nulls) if code > zero]
    if not below or not above:
        raise measure.MeasureError("full scale needs a code on each side of the zero code")
    return float(min(max(below), max(above)))


def slope_at(sweep, output, centre, half_width):
    """Least-squares slope of output over the sweep points within half_width of centre."""
    sweep, output = measure._checked(sweep, output)
    chosen = np.abs(sweep - centre) <= half_width
    if np.count_nonzero(chosen) < 3:
        raise measure.MeasureError("fewer than three sweep points around the null")
    return float(np.polyfit(sweep[chosen], output[chosen], 1)[0])


def attack_tau(time, detector, start, level, pattern=PREAMBLE_BITS, delta=ATTACK_DELTA):
    """Attack time constant -t / ln(delta), where t is the charging time (the time spent in the bits of pattern
    equal to level) until the detector's residual first falls to delta. The residual is taken against the mean of
    the last eight bits and the value half a bit before the first charging bit."""
    time, detector = measure._checked(time, detector)
    pattern = list(pattern)
    charging = [index for index, bit in enumerate(pattern) if bit == level]
    if not charging or len(pattern) < 16 or not 0 < delta < 1:
        raise measure.MeasureError("the pattern needs a charging bit and sixteen bits, and delta lies in (0, 1)")
    first = start + charging[0] * UI
    before = measure.sample(time, detector, [first - UI / 2])[0]
    settled = float(np.mean(measure.sample(time, detector, start + np.linspace(len(pattern) - 8, len(pattern), 33) * UI)))
    reach = settled - before
    if abs(reach) < 1e-4:
        raise measure.MeasureError("the detector did not move during the preamble")
    inside = (time >= first) & (time <= start + len(pattern) * UI)
    if np.count_nonzero(inside) < 2:
        raise measure.MeasureError("the preamble lies outside the simulated time")
    when, residual = time[inside], np.abs(settled - detector[inside]) / abs(reach)
    below = np.nonzero(residual <= delta)[0]
    if len(below) == 0:
        raise measure.MeasureError(f"the detector's residual never falls to {delta}")
    index = below[0]
    if index == 0:
        crossing = when[0]
    else:
        share = (residual[index - 1] - delta) / (residual[index - 1] - residual[index])
        crossing = when[index - 1] + share * (when[index] - when[index - 1])
    charge = sum(max(0.0, min(crossing, start + (bit + 1) * UI) - (start + bit * UI)) for bit in charging)
    return float(-charge / np.log(delta))


def band_rms(frequency, density, band=NOISE_BAND):
    """Root of the integral of a noise density squared over the band, by the trapezoid rule."""
    frequency, density = measure._checked(frequency, density)
    low, high = band
    if low < frequency[0] * (1 - 1e-9) or high > frequency[-1] * (1 + 1e-9) or high <= low:
        raise measure.MeasureError("the noise band lies outside the simulated frequencies")
    grid = np.concatenate([[low], frequency[(frequency > low) & (frequency < high)], [high]])
    power = np.interp(grid, frequency, np.abs(density) ** 2)
    return float(np.sqrt(np.sum((power[1:] + power[:-1]) / 2 * np.diff(grid))))


# ---- trip searches ------------------------------------------------------------------------------

def trip_search(low, high, width, limit):
    """A slicer's trip point as a generator over levels. It yields a level and receives the decision there, 1 when
    the slicer reads its input as above the trip point, and returns (low, high) once the two lie within width, low
    read low and high read high. The starting bracket is a guess. An end that no decision has confirmed is tested,
    and where the trip lies beyond it the bracket steps past that end by twice its span until the far end reads
    the other way, never beyond +-limit."""
    if not (0 < width < high - low) or max(abs(low), abs(high)) > limit:
        raise measure.MeasureError("a trip search needs a bracket within its limit and wider than its resolution")
    span, low_read, high_read, moving = high - low, False, False, 0
    while not (high - low <= width and low_read and high_read):
        if moving:
            level = high if moving > 0 else low
        elif high - low > width:
            level = (low + high) / 2
        else:
            level = low if high_read else high
        decision = yield level
        if decision not in (0, 1):
            raise measure.MeasureError(f"a decision is neither 0 nor 1 ({decision!r})")
        if level in (low, high) and decision == (level == low):
            # the end read as the wrong side, so the trip point lies beyond it
            moving = 1 if level == high else -1
            if abs(level) >= limit:
                raise measure.MeasureError(f"the trip point lies beyond {1e3 * limit:g} mV")
            low, high = (level, min(level + span, limit)) if moving > 0 else (max(level - span, -limit), level)
            low_read, high_read, span = moving > 0, moving < 0, 2 * span
        elif decision:
            high, high_read, moving = level, True, 0
        else:
            low, low_read, moving = level, True, 0
    return low, high


def on_grid(low, high, width, centre, cells):
    """A bracket of cells grid steps around centre, and the width that ends a search in it on one step. The grid is
    the one that halving (low, high) down to width ends on, so a search from the narrow bracket finds the same
    final bracket as one from (low, high), in fewer decisions where centre is a fair guess. The width returned lies
    a hair above the step, because a span that equals width only to rounding would otherwise be halved once more."""
    step = high - low
    while step > width:
        step /= 2
    first = round((centre - low) / step - cells / 2)
    return low + first * step, low + (first + cells) * step, step * (1 + 1e-6)


def at_code(code, search):
    """The levels of a search, each tagged with the trim code that it runs at."""
    level = next(search)
    while True:
        decision = yield code, level
        try:
            level = search.send(decision)
        except StopIteration as finished:
            return finished.value


def trim_plan(codes=TRIM_PLAN, zero=TRIM_ZERO):
    """One slicer's trip point at each code of codes, the zero code first. Each later code starts from the nearest
    code already measured, with a bracket that leans the way a monotonic trim moves and leaves room for a step
    back. Where a step over the same number of codes is already known, the search starts from TRIM_CELLS grid steps
    of that bracket around the trip point that the step predicts. Returns the centre of each code's final bracket
    by code."""
    if codes[0] != zero:
        raise measure.MeasureError("the trim plan starts at the zero code")
    found, steps = {}, {}
    for code in codes:
        if not found:
            anchor = None
            low, high, width = on_grid(-TRIP_RANGE, TRIP_RANGE, ZERO_WIDTH, 0.0, ZERO_CELLS)
        else:
            anchor = min(found, key=lambda known: (abs(known - code), known))
            distance = abs(anchor - code)
            ahead, back = (TRIM_AHEAD / 2 if distance == 1 else TRIM_AHEAD), TRIM_BACK
            if code < anchor:
                low, high = found[anchor] - back, found[anchor] + ahead
            else:
                low, high = found[anchor] - ahead, found[anchor] + back
            width = CODE_WIDTH
            if distance in steps:
                guess = found[anchor] + steps[distance] * (code - anchor)
                low, high, width = on_grid(low, high, width, guess, TRIM_CELLS)
        low, high = yield from at_code(code, trip_search(low, high, width, TRIP_LIMIT))
        found[code] = (low + high) / 2
        if anchor is not None:
            steps[abs(code - anchor)] = (found[code] - found[anchor]) / (code - anchor)
    return found


def single_trip(code, span, width, cells):
    """One trip point at one code, searched from cells grid steps around zero on the grid of +-span."""
    low, high, width = on_grid(-span, span, width, 0.0, cells)
    low, high = yield from at_code(code, trip_search(low, high, width, TRIP_LIMIT))
    return {code: (low + high) / 2}


def transfer(trips, zero):
    """Shift of the slicer input against the zero code, from the trip points: a code that lowers the trip point
    moves the input up."""
    if zero not in trips:
        raise measure.MeasureError(f"no trip point at the zero code {zero}")
    return {code: trips[zero] - trip for code, trip in sorted(trips.items())}


# ---- decks of the model bench ---------------------------------------------------------------

class ModelBench(deck.Bench):
    """The deck set with the pulse, attack, noise and slicer runs of the model bench."""

    # Static code bits come straight from their sources, because their bench drivers cost a third of a pulse run's
    # CPU. Only the trims change, between trip searches that wait CODE_SETTLE periods after each change.
    ideal_codes = True

    # ---- pulse ----

    def pulse(self, held):
        """Slicer-input responses to a one-UI pad pulse of each sign, detectors reset at dark and then held."""
        hold = CHAIN_SETTLE
        start = hold + 0.15e-9
        stop = start + 0.2e-9 + PULSE_LENGTH + 0.05e-9
        found = {}
        for sign, label in ((1, "plus"), (0, "minus")):
            bits = [DARK] * 3 + [sign] + [DARK] * 3
            times, values = source_pwl(bits, [PULSE_MV / 1e3] * len(bits), start - 3 * UI)
            extra = []
            body = [*deck.clocks(),
                    f"Vemf emf 0 {deck.pwl(times, values)}", "xtia emf tia_out tia", "xchannel tia_out pad channel",
                    f"Vpdrst_src pdrst_src 0 PWL(0 {{vdd}} {hold:.4e} {{vdd}} {hold + 20e-12:.4e} 0)",
                    f"Vpdhold_src pdhold_src 0 PWL(0 0 {hold - 30e-12:.4e} 0 {hold - 10e-12:.4e} {{vdd}})",
                    "xpdrst_drv pdrst_src pdrst vddb 0 bench_buffer", "xpdhold_drv pdhold_src pdhold vddb 0 bench_buffer",
                    *self.held_chain(None, extra, keep_detectors=True), *self.hold_clamps(held),
                    # the demultiplexers sit behind the slicers' latches and do not load the limiter
                    *self.slicer_pair("limp", "limn", "ckp", "ckn", "", TRIM_ZERO, demux=False),
                    # The slicers' latches stall the operating point, so the run starts from the chain's own
                    # operating point at dark and the slicers settle before the pulse.
                    ".ic " + " ".join(f"v({node})={value:.6f}" for node, value in held["nodes"].items()),
                    f".tran 1p {stop:.4e} 0 2p uic", ".control", "run", "set wr_singlescale", "set wr_vecnames",
                    f"wrdata pulse_{label}.txt v(pad) v(limp) v(limn)", ".endc"]
            name = f"pulse_{label}"
            try:
                self.run(name, f"pulse response, {label} pad pulse", body, extra, figure="pulse")
            except spice.SpiceError as error:
                raise BlocksError(f"{name}: the pulse run failed ({error})") from None
            found[label] = self.table(name)
        plus, minus = found["plus"], found["minus"]
        if len(plus["time"]) != len(minus["time"]) or np.any(plus["time"] != minus["time"]):
            grid = plus["time"]
            minus = {key: np.interp(grid, minus["time"], value) for key, value in minus.items()}
        time = plus["time"]
        return pulse_response(time, plus["v(limp)"] - plus["v(limn)"], minus["v(limp)"] - minus["v(limn)"],
                              plus["v(pad)"], minus["v(pad)"])

    # ---- attack ----

    def attack(self):
        """Both detectors' attack time constants from the 1100 preamble at the weak burst's swing."""
        # This short deck starts from a DC point, not from the lane's settled reset as the detector bench does. It
        # costs about 9 CPU s against 60 and runs in every lane's training. With the present detectors it gave
        # 0.130 ns at ss and 0.043 ns at ff as the detector bench does, and 0.043 ns at tt against the bench's
        # 0.078 ns. Nothing moves on the DC point before the reset is released, so the release comes 0.1 ns in.
        release = ATTACK_RELEASE
        start = release + 2 * UI
        preamble, holds = list(PREAMBLE_BITS), self.hold_nodes()
        bits = [DARK] * 3 + preamble + [DARK]
        times, values = source_pwl(bits, [self.setting["weak_mvpp"] / 1e3] * len(bits), start - 3 * UI)
        stop = start + ARRIVAL_LIMIT + len(preamble) * UI
        body = [f"Vemf emf 0 {deck.pwl(times, values)}", "xtia emf tia_out tia", "xchannel tia_out pad channel",
                f"Vpdrst_src pdrst_src 0 PWL(0 {{vdd}} {release:.4e} {{vdd}} {release + 20e-12:.4e} 0)",
                "xpdrst_drv pdrst_src pdrst vddb 0 bench_buffer", *self.static({"PDHOLD": 0}),
                *self.chain("pdrst", "pdhold"),
                f".tran 1p {stop:.4e} 0 2p", ".control", "run", "set wr_singlescale", "set wr_vecnames",
                f"wrdata attack.txt v(pad) v({holds['top']}) v({holds['bottom']})", ".endc"]
        try:
            self.run("attack", "detector attack through the channel", body, figure="attack_tau_ns")
        except spice.SpiceError as error:
            raise BlocksError(f"attack: the preamble run failed ({error})") from None
        table = self.table("attack")
        pad = table["v(pad)"]
        middle = (pad.max() + pad.min()) / 2
        edges = measure.crossings(table["time"], pad, middle)
        if len(edges) == 0:
            raise BlocksError("attack: the preamble never reached the pad")
        arrival = edges[0]
        top = attack_tau(table["time"], table[f"v({holds['top']})"], arrival, 1)
        bottom = attack_tau(table["time"], table[f"v({holds['bottom']})"], arrival, 0)
        return top, bottom

    # ---- noise ----

    def noise(self, held):
        """Chain noise at the slicer input with the detectors held, and the threshold's noise at VAVG with both
        detectors in reset, each referred to the pad by its own gain."""
        # The slicers are left out, because their latches stall the operating point that the noise run needs. Both
        # runs rest on the dark point, so its node voltages start their operating points.
        extra = []
        body = ["Vemf emf 0 dc 0.35 ac 1", "xtia emf tia_out tia", "xchannel tia_out pad channel",
                *self.held_chain(None, extra, False, held["top_held"], held["bottom_held"])]
        body.append(deck.nodeset(held["nodes"], body))
        chain = self.noise_run("noise_chain", "chain noise, detectors held", body, extra, "v(limp,limn)",
                               "v(limp)-v(limn)", "chain_noise_mv")
        body = ["Vemf emf 0 dc 0.35 ac 1", "xtia emf tia_out tia", "xchannel tia_out pad channel",
                *self.static({"PDRST": 1, "PDHOLD": 0}), *self.chain("pdrst", "pdhold")]
        body = [line for line in body if not line.startswith(".nodeset")]
        body.append(deck.nodeset(deck.hierarchical(held["nodes"]), body))
        average = self.threshold_node()
        threshold = self.noise_run("noise_threshold", "threshold noise, detectors in reset", body, [],
                                   f"v({average})", f"v({average})", "threshold_noise_mv")
        return chain, threshold

    def threshold_node(self):
        """VAVG, the subtractor's inner net where the two detector taps meet through their resistors."""
        cells = self.cells
        for element in cells["frontend"].elements:
            if element.model == "subtractor":
                inner = netlist.internal_nets(cells["subtractor"])
                if THRESHOLD_NET in inner:
                    return f"xfe.{element.name}.{THRESHOLD_NET}"
        raise BlocksError(f"the frontend's subtractor has no inner net {THRESHOLD_NET}")

    def noise_run(self, name, title, body, extra, output, vector, figure):
        points = 20
        low, high = NOISE_BAND[0], 1.25 * NOISE_BAND[1]
        body = body + [".control", f"noise {output} Vemf dec {points} {low:g} {high:g}",
                       "setplot noise1", "set wr_singlescale", "set wr_vecnames", f"wrdata {name}_density.txt onoise_spectrum",
                       f"ac dec {points} {low:g} {high:g}", f"let gain_mag = mag(({vector})/v(pad))",
                       f"wrdata {name}_gain.txt gain_mag", ".endc"]
        try:
            self.run(name, title, body, extra, figure)
        except spice.SpiceError as error:
            raise BlocksError(f"{name}: the noise run failed ({error})") from None
        density = self.table(f"{name}_density")
        gain = self.table(f"{name}_gain")
        frequency = density["frequency"]
        if abs(gain["frequency"][0] / frequency[0] - 1) > 1e-6:
            raise BlocksError(f"{name}: the noise and ac runs start at different frequencies")
        low_gain = float(np.real(gain["gain_mag"][0]))
        if not low_gain > 0:
            raise BlocksError(f"{name}: no gain from the pad to {output}")
        return band_rms(frequency, np.real(density["onoise_spectrum"])) / low_gain

    # ---- slicers ----

    def trip_session(self, name, groups, held, figure, plans, settle):
        """Trip points of every slicer in one resumed transient, one decision a slicer a clock period. groups maps a
        tag to its draws or None, each group one clock buffer with both slicers on their own phases. plans maps
        (tag, side) to a generator that yields (trim code, level) and receives the slicer's decision there. Returns
        each plan's result. A code change is left CODE_SETTLE periods for the trim gates to settle."""
        vdd, middle = self.setting["vdd"], held["lim_cm"]
        source = load_ohms(self.cells["limamp"], "outp")
        slicers = list(plans)
        pending = {key: next(plans[key]) for key in slicers}
        codes = {key: pending[key][0] for key in slicers}
        extra = []
        body = [*self.drivers({"IDLE": 0}), instance(self.cells, "xbias", "bias", {"ibias": "ibias"})]
        start = self.bias_start(held)
        for tag, draws in groups.items():
            body += [f"Vckp{tag} ckp{tag}_src 0 PULSE(0 {{vdd}} {TRIP_EDGE:.4e} 20p 20p {UI - 20e-12:.4e} {PERIOD:.4e})",
                     f"Vckn{tag} ckn{tag}_src 0 PULSE({{vdd}} 0 {TRIP_EDGE:.4e} 20p 20p {UI - 20e-12:.4e} {PERIOD:.4e})",
                     f"Rckp{tag} ckp{tag}_src ckp{tag} 50", f"Rckn{tag} ckn{tag}_src ckn{tag} 50"]
            pair = self.slicer_pair(f"ip{tag}e", f"in{tag}e", f"ckp{tag}", f"ckn{tag}", tag,
                                    (codes[(tag, "e")], codes[(tag, "o")]), f"ip{tag}o", f"in{tag}o", demux=False)
            body += [self.slicer_copy(line, draws, extra) for line in pair]
            for side in "eo":
                level = pending[(tag, side)][1]
                body += [f"Vip{tag}{side} ip{tag}{side}_src 0 dc {middle + level / 2:.6f}",
                         f"Vin{tag}{side} in{tag}{side}_src 0 dc {middle - level / 2:.6f}",
                         f"Rip{tag}{side} ip{tag}{side}_src ip{tag}{side} {{{source:.4g}*rfac}}",
                         f"Rin{tag}{side} in{tag}{side}_src in{tag}{side} {{{source:.4g}*rfac}}"]
                start |= trim_start(self.cells["slicer"], f"xs{side}{tag}", codes[(tag, side)], middle, vdd)

        # The slicers' output latches stall the operating point, so the run starts from rest with the bias at its
        # value on the chain's operating point, and every slicer's first decisions are left to settle.
        body.append(".ic " + " ".join(f"v({node})={value:.6f}" for node, value in start.items()))
        body.append(".save " + " ".join(f"v({tag}q{side})" for tag, side in slicers))
        session = spice.Session(self.folder, name, self.deck("slicer trip search", body, extra))
        self.decks.setdefault(figure, []).append(f"{name}.sp")

        skip = {key: settle for key in slicers}
        results, period = {}, 0
        try:
            session.start(TRIP_EDGE + (SESSION_PERIODS + 1) * PERIOD, TRIP_STEP, TRIP_EDGE + 10e-12 + READ_DELAY)
            while len(results) < len(slicers):
                if period >= SESSION_PERIODS:
                    raise BlocksError(f"{name}: the trip searches did not end within {SESSION_PERIODS} periods")
                for side in "eo":
                    now = TRIP_EDGE + 10e-12 + period * PERIOD + (UI if side == "o" else 0.0) + READ_DELAY
                    reading = [key for key in slicers if key[1] == side and key not in results]
                    if not reading:
                        continue
                    if now > TRIP_EDGE + 10e-12 + READ_DELAY:
                        session.advance(now)
                    outputs = session.latest([f"v({tag}q{side})" for tag, side in reading])
                    changes = {}
                    for key, output in zip(reading, outputs):
                        if skip[key]:
                            skip[key] -= 1
                            continue
                        if 0.2 * vdd < output < 0.8 * vdd:
                            raise BlocksError(f"{name}: slicer {key[0]}{key[1]} is mid-rail when read at "
                                              f"{1e9 * now:.3f} ns")
                        try:
                            pending[key] = plans[key].send(int(output > vdd / 2))
                        except StopIteration as finished:
                            results[key] = finished.value
                            continue
                        except measure.MeasureError as error:
                            raise BlocksError(f"{name}: slicer {key[0]}{key[1]}: {error}") from None
                        changes |= self.trip_changes(key, pending[key], codes[key], middle)
                        if pending[key][0] != codes[key]:
                            codes[key], skip[key] = pending[key][0], CODE_SETTLE
                    session.alter(changes)
                period += 1

        except spice.SpiceError as error:
            raise BlocksError(f"{name}: the slicer session failed ({error})") from None
        finally:
            session.close()
        return results

    def trip_changes(self, key, request, code, middle):
        """Source values for a slicer's next level and, where it moves, its trim code."""
        tag, side = key
        new_code, level = request
        vdd = self.setting["vdd"]
        changes = {f"vip{tag}{side}": middle + level / 2, f"vin{tag}{side}": middle - level / 2}
        trim = "te" if side == "e" else "to"
        changes |= {f"v{tag}{trim}{index}_src": vdd * ((new_code >> index) & 1) for index in range(5)
                    if (new_code >> index) & 1 != (code >> index) & 1}
        return changes


# ---- the whole measurement ----------------------------------------------------------------------

@dataclasses.dataclass
class Result:
    parameters: model.Parameters
    offsets: model.Offsets
    decks: dict
    figures: dict


def measure_all(setting, text, folder, mismatch=True):
    bench = ModelBench(setting, text, folder)
    figures = {}

    # pad-referred DC figures
    held = bench.dark_point("dark_point", figure="offset_pad_mv")
    # Where the chain compresses before the pad reaches the null of the lowest codes, the step and full scale come
    # from the codes that null, and the full scale says how far the chain can follow the ladder.
    codes = DAC_CODES
    sweeps = bench.pad_sweep("pad_sweep", held, codes, figure="dac_step_mv", step=DAC_SWEEP_STEP)
    found_nulls = {}
    for code in codes:
        try:
            found_nulls[code] = null_of(sweeps, code, "pad_sweep")
        except BlocksError:
            if code == DAC_ZERO:
                raise
    codes = tuple(found_nulls)
    nulls = [found_nulls[code] for code in codes]
    null = found_nulls[DAC_ZERO]
    fitted = [code for code in codes if code in DAC_STEP_CODES]
    figures["gain"] = slope_at(*sweeps[DAC_ZERO], null, 2e-3)
    figures["dac_step_mv"] = 1e3 * step_per_code(fitted, [found_nulls[code] for code in fitted])
    figures["dac_full_scale_mv"] = 1e3 * full_scale(codes, nulls)
    figures["offset_pad_mv"] = 1e3 * (held["pad_dark"] - null)
    dac_transfer = {code: 1e3 * (null - found) for code, found in found_nulls.items()}
    for name in ("gain", "dac_full_scale_mv", "dac_step_max_mv"):
        bench.decks[name] = ["pad_sweep.sp"]
    bench.decks["offset_pad_mv"].append("pad_sweep.sp")

    # both slicers at every code of the trim plan
    plans = {(NOMINAL, side): trim_plan() for side in "eo"}
    trips = bench.trip_session("slicer_trim", {NOMINAL: None}, held, "trim_step_mv", plans,
                                        START_SETTLE)
    trim_transfer = {label: {code: 1e3 * shift for code, shift in transfer(trips[(NOMINAL, side)], TRIM_ZERO).items()}
                     for side, label in SIDES}
    figures["offset_even_mv"] = -1e3 * trips[(NOMINAL, "e")][TRIM_ZERO]
    figures["offset_odd_mv"] = -1e3 * trips[(NOMINAL, "o")][TRIM_ZERO]
    low, high = TRIM_CODES
    figures["trim_step_mv"] = float(np.mean([(shifts[high] - shifts[low]) / (high - low)
                                             for shifts in trim_transfer.values()]))
    for name in ("offset_even_mv", "offset_odd_mv", "trim_step_max_mv"):
        bench.decks[name] = bench.decks["trim_step_mv"]

    # detectors, pulse and noise
    top, bottom = bench.attack()
    figures["attack_tau_ns"] = 1e9 * max(top, bottom)
    time, response = bench.pulse(held)
    chain, threshold = bench.noise(held)
    figures["chain_noise_mv"] = 1e3 * chain
    figures["threshold_noise_mv"] = 1e3 * threshold

    # mismatch
    if mismatch:
        figures["sigma_mv"], figures["slicer_sigma_mv"] = mismatch_sigmas(bench, held, figures["gain"])
        sigma, slicer_sigma = figures["sigma_mv"], figures["slicer_sigma_mv"]
        note = (f"Mismatch of {1e3 * MISMATCH_SIGMA:g} mV a transistor, {len(MISMATCH_SEEDS)} chain samples and "
                f"{len(SLICER_SEEDS)} slicer samples.")
    else:
        sigma = slicer_sigma = float("nan")
        note = "No mismatch samples, so sigma_mv and slicer_sigma_mv are not measured."

    source = (f"model bench on the transistor cells at {setting['corner']}, {setting['vdd']:g} V, {setting['temp']:g} C, "
              f"rfac {setting['rfac']:g}, cfac {setting['cfac']:g}, wirefac {setting['wirefac']:g}. {note}")
    parameters = model.Parameters(
        corner=setting["corner"], source=source, ui_ps=1e12 * UI, gain=figures["gain"],
        pulse_time_ps=1e12 * time, pulse_mv=1e3 * response, pulse_height_mv=PULSE_MV,
        dac_step_mv=figures["dac_step_mv"], dac_zero=DAC_ZERO, trim_step_mv=figures["trim_step_mv"],
        trim_zero=TRIM_ZERO, sigma_mv=sigma, slicer_sigma_mv=slicer_sigma, chain_noise_mv=figures["chain_noise_mv"],
        tia_noise_mv=TIA_NOISE_MV, threshold_noise_mv=figures["threshold_noise_mv"],
        attack_tau_ns=figures["attack_tau_ns"], dac_transfer_mv=dac_transfer, trim_transfer_mv=trim_transfer)
    model.check_pulse(parameters.pulse_time_ps, parameters.pulse_mv)
    offsets = model.Offsets(pad_mv=figures["offset_pad_mv"], even_mv=figures["offset_even_mv"],
                            odd_mv=figures["offset_odd_mv"])
    return Result(parameters, offsets, bench.decks, figures)


def measure_eye(setting, text, folder):
    """Gain and pulse response from the dark point, which is all that the eye at a crossing needs."""
    bench = ModelBench(setting, text, folder)
    held = bench.dark_point("dark_point", figure="offset_pad_mv")
    sweeps = bench.pad_sweep("pad_sweep", held, (DAC_ZERO,), figure="gain")
    null = null_of(sweeps, DAC_ZERO, "pad_sweep")
    figures = {"gain": slope_at(*sweeps[DAC_ZERO], null, 2e-3), "offset_pad_mv": 1e3 * (held["pad_dark"] - null)}
    bench.decks["offset_pad_mv"].append("pad_sweep.sp")
    time, response = bench.pulse(held)
    unmeasured = float("nan")
    parameters = model.Parameters(
        corner=setting["corner"], source=f"model bench, eye only, at {setting['corner']}", ui_ps=1e12 * UI,
        gain=figures["gain"], pulse_time_ps=1e12 * time, pulse_mv=1e3 * response, pulse_height_mv=PULSE_MV,
        dac_step_mv=unmeasured, dac_zero=DAC_ZERO, trim_step_mv=unmeasured, trim_zero=TRIM_ZERO,
        sigma_mv=unmeasured, slicer_sigma_mv=unmeasured, chain_noise_mv=unmeasured, tia_noise_mv=TIA_NOISE_MV,
        threshold_noise_mv=unmeasured, attack_tau_ns=unmeasured)
    model.check_pulse(parameters.pulse_time_ps, parameters.pulse_mv)
    figures["eye_mv"] = model.peak_eye_mv(parameters)
    figures["eye_5g_mv"] = model.peak_eye_mv(parameters, symbol_bits=2)
    return figures, bench.decks


def null_of(sweeps, code, name):
    try:
        return measure.zero_crossing(*sweeps[code])
    except measure.MeasureError as error:
        raise BlocksError(f"{name}: code {code}: {error}") from None


def mismatch_sigmas(bench, nominal, gain):
    """Offset sigma at the pad over the chain's samples, and at the slicer input over the slicer's samples."""
    cells = bench.cells
    pads = []
    for seed in MISMATCH_SEEDS:
        rng = np.random.default_rng([seed, 0])
        draws = draw(cells, [("xfe", "frontend"), ("xctle", "ctle"), ("xlim", "limamp")], rng)
        name = f"mismatch_{seed:02d}"

        # A sample whose DC point fails settles in time from the nominal point instead.
        try:
            held = bench.dark_point(f"{name}_dark", draws, "sigma_mv", nominal["nodes"])
        except deck.DeckError:
            held = bench.dark_settle(f"{name}_settle", draws, nominal, gain, "sigma_mv")
        sweeps = bench.pad_sweep(f"{name}_sweep", held, (DAC_ZERO,), draws, "sigma_mv", 0.25, MISMATCH_DAC_STEP)
        pads.append(held["pad_dark"] - null_of(sweeps, DAC_ZERO, f"{name}_sweep"))

    groups, plans = {}, {}
    for first, second in zip(SLICER_SEEDS[0::2], SLICER_SEEDS[1::2]):
        draws = {}
        for seed, side in ((first, "e"), (second, "o")):
            rng = np.random.default_rng([seed, 1])
            draws |= draw(cells, [(f"xs{side}s{first}", "slicer")], rng)
            plans[(f"s{first}", side)] = single_trip(TRIM_ZERO, MISMATCH_SPAN, MISMATCH_WIDTH, MISMATCH_CELLS)
        groups[f"s{first}"] = draws
    trips = bench.trip_session("slicer_mismatch", groups, nominal, "slicer_sigma_mv", plans, MISMATCH_SETTLE)
    offsets = [found[TRIM_ZERO] for found in trips.values()]
    return 1e3 * float(np.std(pads, ddof=1)), 1e3 * float(np.std(offsets, ddof=1))


def measure_blocks(setting, text, folder, mismatch=True):
    """Parameters, offsets and the decks behind each figure, for the lane bench."""
    result = measure_all(setting, text, folder, mismatch)
    return result.parameters, result.offsets, result.decks


# ---- command ------------------------------------------------------------------------------------

ORDER = ["noise_mv", "penalty_10g_db", "penalty_5g_db", "yield", "eye_mv", "eye_5g_mv", "sigma_mv", "slicer_sigma_mv",
         "dac_step_mv", "dac_step_max_mv", "dac_full_scale_mv", "dac_reach_sigma", "trim_step_mv", "trim_step_max_mv",
         "trim_reach_sigma", "coverage", "gain", "attack_tau_ns", "chain_noise_mv", "threshold_noise_mv", "offset_pad_mv",
         "offset_even_mv", "offset_odd_mv", "cpu_s"]

CROSSING_ORDER = ["eye_mv", "eye_5g_mv", "gain", "offset_pad_mv", "cpu_s"]


def crossing(setting):
    """True when the supply, temperature or passives differ from the locked corner's own."""
    entry = deck.corner(setting["corner"])
    locked = {"vdd": entry["vdd"], "temp": entry["temp"], "rfac": entry["params"]["rfac"], "cfac": entry["params"]["cfac"]}
    return any(abs(setting[name] - value) > 1e-9 for name, value in locked.items())


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m hohen_burst.blocks")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--wire", type=float, default=1.0)
    parser.add_argument("--weak", type=float, default=80.0)
    parser.add_argument("--rate", type=float, default=10.0)
    parser.add_argument("--folder")
    parser.add_argument("--no-mismatch", action="store_true", help="skip the mismatch samples, never for sign-off")
    arguments = parser.parse_args(argv)
    setting = deck.settings(arguments)
    if arguments.no_mismatch and os.environ.get("SIGNOFF_DIR"):
        print("blocks: the mismatch samples always run under signoff", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR") or arguments.folder or
                  deck.ROOT / "build" / "blocks" / f"{setting['corner']}-wire{setting['wirefac']:g}")
    folder.mkdir(parents=True, exist_ok=True)

    # At a crossing the rows judge the eye alone, so the slicers, DAC, detectors, noise, mismatch samples and
    # penalty are left to the corners.
    if crossing(setting):
        try:
            found, decks = measure_eye(setting, deck.lane_netlist(), folder)
        except (spice.SpiceError, measure.MeasureError, netlist.NetlistError, model.ModelError,
                deck.DeckError) as error:
            print(f"blocks: {error}", file=sys.stderr)
            return 1
        found["cpu_s"] = cpu_seconds()
        print(f"crossing: {setting['vdd']:g} V, {setting['temp']:g} C, rfac {setting['rfac']:g}, cfac {setting['cfac']:g} "
              f"at {setting['corner']}; the dark point, gain and pulse response only")
        for name in CROSSING_ORDER:
            print(f"{name} = {found[name]:.6g}")
        for name, names in decks.items():
            print(f"deck {name}: {' '.join(dict.fromkeys(names))}")
        return 0

    try:
        result = measure_all(setting, deck.lane_netlist(), folder, not arguments.no_mismatch)
        model.save_parameters(result.parameters, folder / f"model_{setting['corner']}.json", result.offsets)
        if not hasattr(model, "summary"):
            raise BlocksError("the model has no summary yet, so no penalty, yield or eye can be given")
        summary = model.summary(result.parameters, seed=1)
    except (spice.SpiceError, measure.MeasureError, netlist.NetlistError, model.ModelError,
            deck.DeckError) as error:
        print(f"blocks: {error}", file=sys.stderr)
        return 1

    found = dict(summary) | result.figures
    found["cpu_s"] = cpu_seconds()
    missing = [name for name in ORDER if name not in found]
    if missing:
        print(f"blocks: the model's summary gave no {', '.join(missing)}", file=sys.stderr)
        return 1
    for name in ORDER:
        print(f"{name} = {found[name]:.6g}")
    for name, decks in result.decks.items():
        print(f"deck {name}: {' '.join(dict.fromkeys(decks))}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
