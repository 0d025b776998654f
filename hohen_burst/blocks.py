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
from .deck import (CHAIN_SETTLE, DAC_ZERO, MISMATCH_SIGMA, TRIM_FILTER, TRIP_EDGE, cpu_seconds, draw, instance,
                   load_ohms)
from .stimulus import DARK, UI, source_pwl

# ---- bench constants ----------------------------------------------------------------------------

PULSE_MV           = 80.0
PULSE_LENGTH       = 600e-12
PULSE_STEP         = 5e-12
PULSE_LEAD         = 100e-12
PREAMBLE_BITS      = (1, 1, 0, 0) * 8
ATTACK_DELTA       = 0.01
NOISE_BAND         = (1e6, 20e9)
MISMATCH_SEEDS     = tuple(range(1, 21))
TRIP_RANGE         = 0.1
TRIM_END_RANGE     = 0.3
TRIP_PLAN          = ((8, 15), (8, 6), (8, 6))
MISMATCH_PLAN      = ((8, 15), (8, 6))
MISMATCH_SPAN      = 0.15
SLICER_SEEDS       = tuple(range(1, 11))
THRESHOLD_NET      = "vavg"
TIA_NOISE_MV       = 3.0
TRIM_ZERO          = deck.TRIM_ZERO
TRIM_CODES         = (8, 24)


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


def narrow(levels, decisions, low, high):
    """The new bracket of a trip point from decisions at increasing levels inside (low, high), from the level
    below the first 1 to the level above the last 0. A decision is 1 when the slicer reads its input as above
    the trip point. Where the decisions near the trip point depend on the ones before, the bracket keeps the
    whole span in which they disagree."""
    levels, decisions = np.asarray(levels, dtype=float), np.asarray(decisions)
    if len(levels) == 0 or len(levels) != len(decisions) or np.any(np.diff(levels) <= 0):
        raise measure.MeasureError("trip search needs increasing levels, one decision each")
    if not set(decisions.tolist()) <= {0, 1}:
        raise measure.MeasureError("a decision is neither 0 nor 1")
    edges = np.concatenate([[low], levels, [high]])
    ones, zeros = np.nonzero(decisions == 1)[0], np.nonzero(decisions == 0)[0]
    first_one = int(ones[0]) if len(ones) else len(decisions)
    last_zero = int(zeros[-1]) if len(zeros) else -1
    return float(edges[min(first_one, last_zero + 1)]), float(edges[max(first_one, last_zero + 1) + 1])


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


# ---- netlist helpers ----------------------------------------------------------------------------

















# ---- decks of the model bench ---------------------------------------------------------------

class ModelBench(deck.Bench):
    """The deck set with the pulse, attack, noise and slicer runs of the model bench."""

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
        # costs 15 CPU s against 60 and runs in every lane's training. With the present detectors it gave 0.130 ns
        # at ss and 0.043 ns at ff as the detector bench does, and 0.043 ns at tt against the bench's 0.078 ns.
        release = CHAIN_SETTLE
        start = release + 2 * UI
        preamble, holds = list(PREAMBLE_BITS), self.hold_nodes()
        bits = [DARK] * 3 + preamble + [DARK]
        times, values = source_pwl(bits, [self.setting["weak_mvpp"] / 1e3] * len(bits), start - 3 * UI)
        stop = start + 0.4e-9 + (len(preamble) + 4) * UI
        body = [f"Vemf emf 0 {deck.pwl(times, values)}", "xtia emf tia_out tia", "xchannel tia_out pad channel",
                f"Vpdrst_src pdrst_src 0 PWL(0 {{vdd}} {release:.4e} {{vdd}} {release + 20e-12:.4e} 0)",
                "xpdrst_drv pdrst_src pdrst vddb 0 bench_buffer", *deck.static_inputs({"PDHOLD": 0}),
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
        # The slicers are left out, because their latches stall the operating point that the noise run needs.
        extra = []
        body = ["Vemf emf 0 dc 0.35 ac 1", "xtia emf tia_out tia", "xchannel tia_out pad channel",
                *self.held_chain(None, extra, False, held["top_held"], held["bottom_held"])]
        chain = self.noise_run("noise_chain", "chain noise, detectors held", body, extra, "v(limp,limn)",
                               "v(limp)-v(limn)", "chain_noise_mv")
        body = ["Vemf emf 0 dc 0.35 ac 1", "xtia emf tia_out tia", "xchannel tia_out pad channel",
                *deck.static_inputs({"PDRST": 1, "PDHOLD": 0}), *self.chain("pdrst", "pdhold")]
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

    def trip_points(self, name, groups, held, figure, plan, spans):
        """Each slicer's trip point at its input, narrowed run by run over a staircase of levels. plan gives each
        run's level count and settling periods. groups maps a tag to (trim code, draws or None, trim filter start
        by side or None), and every group holds one clock buffer with both slicers on their own phases. spans
        gives each group's search range either side of zero. Returns the trip points and each trim filter's value
        at the clock phase of time zero."""
        period, middle = 2 * UI, held["lim_cm"]
        source = load_ohms(self.cells["limamp"], "outp")
        slicers = [(tag, side) for tag in groups for side in "eo"]
        bracket = {(tag, side): (-spans[tag], spans[tag]) for tag, side in slicers}
        filters = {(tag, side): (groups[tag][2] or {}).get(side) for tag, side in slicers}
        for run, (count, settle) in enumerate(plan):
            extra = []
            levels = {key: low + (high - low) * np.arange(1, count + 1) / (count + 1)
                      for key, (low, high) in bracket.items()}
            rising = [TRIP_EDGE + 10e-12 + (settle + index) * period for index in range(count)]
            body = [*self.drivers({"IDLE": 0}), instance(self.cells, "xbias", "bias", {"ibias": "ibias"})]
            start = self.bias_start(held)
            for tag, (code, draws, _) in groups.items():
                body += [f"Vckp{tag} ckp{tag}_src 0 PULSE(0 {{vdd}} {TRIP_EDGE:.4e} 20p 20p {UI - 20e-12:.4e} {period:.4e})",
                         f"Vckn{tag} ckn{tag}_src 0 PULSE({{vdd}} 0 {TRIP_EDGE:.4e} 20p 20p {UI - 20e-12:.4e} {period:.4e})",
                         f"Rckp{tag} ckp{tag}_src ckp{tag} 50", f"Rckn{tag} ckn{tag}_src ckn{tag} 50"]
                pair = self.slicer_pair(f"ip{tag}e", f"in{tag}e", f"ckp{tag}", f"ckn{tag}", tag, code,
                                        f"ip{tag}o", f"in{tag}o", demux=False)
                body += [self.slicer_copy(line, draws, extra) for line in pair]
                for side in "eo":
                    # each level starts 50 ps before the source edge that leads to its evaluation
                    steps = [edge + (UI if side == "o" else 0.0) - 50e-12 for edge in rising]
                    plus = self.staircase(steps, middle + levels[(tag, side)] / 2)
                    minus = self.staircase(steps, middle - levels[(tag, side)] / 2)
                    body += [f"Vip{tag}{side} ip{tag}{side}_src 0 {plus}", f"Vin{tag}{side} in{tag}{side}_src 0 {minus}",
                             f"Rip{tag}{side} ip{tag}{side}_src ip{tag}{side} {{{source:.4g}*rfac}}",
                             f"Rin{tag}{side} in{tag}{side}_src in{tag}{side} {{{source:.4g}*rfac}}"]
                    if filters[(tag, side)] is not None:
                        start[f"xs{side}{tag}.{TRIM_FILTER}"] = filters[(tag, side)]

            # The slicers' output latches stall the operating point, so each run starts from rest with the bias
            # at its value on the chain's operating point. The trim filters start where the last run left them at
            # the same clock phase, and the settling periods let them find the clock's kick-back again.
            body.append(".ic " + " ".join(f"v({node})={value:.6f}" for node, value in start.items()))
            saved = " ".join(f"v({tag}ck{side}) v({tag}q{side}) v(xs{side}{tag}.{TRIM_FILTER})" for tag, side in slicers)
            step_name = f"{name}_{run}"
            body += [f".tran 2p {rising[-1] + UI + period:.4e} 0 2p uic", ".control", "run",
                     "set wr_singlescale", "set wr_vecnames", f"wrdata {step_name}.txt {saved}", ".endc"]
            try:
                self.run(step_name, "slicer trip search", body, extra, figure)
            except spice.SpiceError as error:
                raise BlocksError(f"{step_name}: the slicer run failed ({error})") from None
            table = self.table(step_name)
            for tag, side in slicers:
                instants = [edge + (UI if side == "o" else 0.0) + 150e-12 for edge in rising]
                decisions = self.decisions(table, tag, side, step_name, instants)
                low, high = bracket[(tag, side)]
                try:
                    bracket[(tag, side)] = narrow(levels[(tag, side)], decisions, low, high)
                except measure.MeasureError as error:
                    raise BlocksError(f"{step_name}: slicer {tag}{side}: {error}") from None
                phase = (settle + count) * period
                filters[(tag, side)] = float(measure.sample(table["time"], table[f"v(xs{side}{tag}.{TRIM_FILTER})"], [phase])[0])
        for (tag, side), (low, high) in bracket.items():
            if low <= -spans[tag] or high >= spans[tag]:
                raise BlocksError(f"{name}: slicer {tag}{side} trips outside ±{1e3 * spans[tag]:g} mV")
        return {key: sum(bracket[key]) / 2 for key in slicers}, filters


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
    # At ff the chain compresses before the pad reaches the null of the lowest codes, so the step and full scale
    # come from the codes that null, and the full scale says how far the chain can follow the ladder.
    codes = (0, 64, DAC_ZERO, 192, 255)
    sweeps = bench.pad_sweep("pad_sweep", held, codes, figure="dac_step_mv")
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
    figures["gain"] = slope_at(*sweeps[DAC_ZERO], null, 2e-3)
    figures["dac_step_mv"] = 1e3 * step_per_code(codes, nulls)
    figures["dac_full_scale_mv"] = 1e3 * full_scale(codes, nulls)
    figures["offset_pad_mv"] = 1e3 * (held["pad_dark"] - null)
    bench.decks["gain"] = ["pad_sweep.sp"]
    bench.decks["dac_full_scale_mv"] = ["pad_sweep.sp"]
    bench.decks["offset_pad_mv"].append("pad_sweep.sp")

    # slicers at trim zero, and each at one end of its trim
    low, high = TRIM_CODES
    groups = {"mid": (TRIM_ZERO, None, None), "end": ((low, high), None, None)}
    trips, filters = bench.trip_points("slicer_trim", groups, held, "trim_step_mv", TRIP_PLAN,
                                       {"mid": TRIP_RANGE, "end": TRIM_END_RANGE})
    figures["offset_even_mv"] = -1e3 * trips[("mid", "e")]
    figures["offset_odd_mv"] = -1e3 * trips[("mid", "o")]
    even = trips[("end", "e")] - trips[("mid", "e")]
    odd = trips[("mid", "o")] - trips[("end", "o")]
    figures["trim_step_mv"] = 1e3 * (even + odd) / (high - low)
    bench.decks["offset_even_mv"] = bench.decks["offset_odd_mv"] = bench.decks["trim_step_mv"]
    held["trim_filter"] = {side: filters[("mid", side)] for side in "eo"}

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
        attack_tau_ns=figures["attack_tau_ns"])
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
        held = bench.dark_settle(f"{name}_dark", draws, nominal, gain, "sigma_mv")
        sweeps = bench.pad_sweep(f"{name}_sweep", held, (DAC_ZERO,), draws, "sigma_mv", 0.25, 1e-3)
        pads.append(held["pad_dark"] - null_of(sweeps, DAC_ZERO, f"{name}_sweep"))

    groups = {}
    for first, second in zip(SLICER_SEEDS[0::2], SLICER_SEEDS[1::2]):
        draws = {}
        for seed, side in ((first, "e"), (second, "o")):
            rng = np.random.default_rng([seed, 1])
            draws |= draw(cells, [(f"xs{side}s{first}", "slicer")], rng)
        groups[f"s{first}"] = (TRIM_ZERO, draws, nominal["trim_filter"])
    trips, _ = bench.trip_points("slicer_mismatch", groups, nominal, "slicer_sigma_mv", MISMATCH_PLAN,
                                 {tag: MISMATCH_SPAN for tag in groups})
    return 1e3 * float(np.std(pads, ddof=1)), 1e3 * float(np.std(list(trips.values()), ddof=1))


def measure_blocks(setting, text, folder, mismatch=True):
    """Parameters, offsets and the decks behind each figure, for the lane bench."""
    result = measure_all(setting, text, folder, mismatch)
    return result.parameters, result.offsets, result.decks


# ---- command ------------------------------------------------------------------------------------

ORDER = ["noise_mv", "penalty_10g_db", "penalty_5g_db", "yield", "eye_mv", "eye_5g_mv", "sigma_mv", "slicer_sigma_mv",
         "dac_step_mv", "dac_full_scale_mv", "trim_step_mv", "gain", "attack_tau_ns", "chain_noise_mv",
         "threshold_noise_mv", "offset_pad_mv", "offset_even_mv", "offset_odd_mv", "cpu_s"]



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
