# ---------------------------------------------------------------------------
# detector.py  peak detector bench: attack, hold and droop
# ---------------------------------------------------------------------------
import argparse
import os
import sys
from pathlib import Path

import numpy as np

from . import blocks, deck, measure, netlist, spice
from .stimulus import DARK, UI, WORD_BITS, prbs7, source_pwl

# ---- bench constants ----------------------------------------------------------------------------

ATTACK_PATTERN     = blocks.PREAMBLE_BITS
PREAMBLE           = (1, 1, 0, 0) * 4
DROOP_MVPP         = 200.0
IDENTICAL_BITS     = 72
LONG_DATA_BITS     = 400
RESET_BITS         = (2, 14)
# Dark reset words after the DC point, the last of them the guard, at 10 and 5 Gb/s. The DC point leaves the early
# window's delay node at VDD, and each 10 Gb/s word keeps about a seventh of its distance from the settled level. With
# two words the droop at ss came out 0.007 points above a start from zero through eleven words, with three 0.001.
SETTLE_WORDS       = (3, 2)
# Each reset window must end within this of the one before it, or the detectors did not reach the lane's
# settled dark reset. It is a third of delta times the weak burst's reach.
SETTLE_LIMIT       = 0.1e-3
THRESHOLD_SHARE    = 0.02
# The long burst adds about 110 CPU seconds, so it runs only at the hot slow corner, where leakage is worst and its
# row binds.
LONG_BURST_CORNERS = ("ss",)
# A 4 ps step stopped with "timestep too small" at the first edge after the identical bits at both speeds, from zero
# at tt and from the DC point at tt and ss. At 10 Gb/s the attack time constant at 2 ps is within 0.3 % of 0.5 ps.
STEP               = 2e-12
# At 5 Gb/s the attack's residual can first reach delta in a narrow dip, which a 2 ps step missed at ff (0.0561 ns
# against 0.0380 ns at 1 and 0.5 ps).
HALF_ATTACK_STEP   = 1e-12
CONTROL_EDGE       = 20e-12

SAVED = ["v(pad)", "v(xfe.top)", "v(xfe.bot)", "v(pdrst)", "v(pdhold)"]


class DetectorError(RuntimeError):
    pass


# ---- measurements -------------------------------------------------------------------------------

def scaled_attack_tau(time, detector, start, level, bit, pattern=ATTACK_PATTERN):
    """blocks.attack_tau for bits of any length: the time axis is scaled to the 10 Gb/s bit and back."""
    scale = UI / bit
    time = np.asarray(time, dtype=float)
    return blocks.attack_tau(time * scale, detector, start * scale, level, pattern) / scale


def window_move(time, value, begin, end):
    """Value at end less value at begin."""
    first, last = measure.sample(time, value, [begin, end])
    return float(last - first)


def droop_pct(time, top, bottom, begin, end, swing):
    """Move of the detectors' mean between two instants, as a share of the swing, in magnitude."""
    if swing <= 0:
        raise measure.MeasureError("the swing must be positive")
    time, top, bottom = measure._checked(time, top, bottom)
    return 100.0 * abs(window_move(time, (top + bottom) / 2, begin, end)) / swing


def drift_rate(time, value, begin, end):
    """Least-squares slope of value between two instants, in volts a second."""
    time, value = measure._checked(time, value)
    if begin < time[0] or end > time[-1] or end <= begin:
        raise measure.MeasureError("the drift window lies outside the simulated time")
    inside = (time >= begin) & (time <= end)
    if np.count_nonzero(inside) < 3:
        raise measure.MeasureError("fewer than three points in the drift window")
    return float(np.polyfit(time[inside], value[inside], 1)[0])


def hold_tau(time, detector, begin, end, middle):
    """The distance that a detector holds from the middle level, divided by its droop rate."""
    rate = drift_rate(time, detector, begin, end)
    held = abs(float(measure.sample(time, detector, [begin])[0]) - middle)
    if held < 1e-3:
        raise measure.MeasureError("the detector holds nothing away from the middle level")
    if rate == 0:
        return float("inf")
    return held / abs(rate)


def longest_burst_bits(swing, rate, bit, share=THRESHOLD_SHARE):
    """Bits of hold after which a threshold drifting at rate has moved by share of the swing."""
    if swing <= 0 or bit <= 0:
        raise measure.MeasureError("the swing and bit time must be positive")
    if rate == 0:
        return float("inf")
    return share * swing / abs(rate) / bit


def reset_residue(time, top, bottom, ends):
    """Largest change of either detector between the ends of consecutive reset windows."""
    time, top, bottom = measure._checked(time, top, bottom)
    if len(ends) < 2:
        raise measure.MeasureError("settling needs two reset windows")
    values = [measure.sample(time, trace, ends) for trace in (top, bottom)]
    return float(max(abs(trace[-1] - trace[-2]) for trace in values))


# ---- stimulus -----------------------------------------------------------------------------------

def control_pwl(levels, bit, start, edge=CONTROL_EDGE):
    """PWL of a control line that takes the level given for each bit of the grid, 0 or 1."""
    times, values, previous = [0.0], [levels[0]], levels[0]
    for index, level in enumerate(levels):
        if level != previous:
            instant = start + index * bit
            times += [instant - edge / 2, instant + edge / 2]
            values += [previous, level]
            previous = level
    return times, values


def released_reset(reset, bit, start, edge=CONTROL_EDGE):
    """PWL of PDRST from the DC point in reset. It falls where the window of a word ahead of the grid would end, then
    takes the level given for each bit from start on."""
    gap = WORD_BITS - RESET_BITS[1]
    if start < (gap + 1) * bit:
        raise DetectorError("the grid starts before the DC point's reset can end")
    return control_pwl([1] + [0] * gap + list(reset), bit, start - (gap + 1) * bit, edge)


def controls(reset_words, data_bit, total_bits):
    """PDRST and PDHOLD levels for each bit: reset over bits 2 to 13 of each word listed, hold from the first data
    bit on."""
    reset = np.zeros(total_bits, dtype=int)
    for word in reset_words:
        reset[word * WORD_BITS + RESET_BITS[0]:word * WORD_BITS + RESET_BITS[1]] = 1
    hold = np.zeros(total_bits, dtype=int)
    if data_bit is not None:
        hold[data_bit:] = 1
    return list(reset), list(hold)


def emf_pwl(bits, swing, start, symbols):
    """The TIA's EMF for bits each held for the given number of 10 Gb/s symbols."""
    expanded = [bit for bit in bits for _ in range(symbols)]
    return source_pwl(expanded, [swing] * len(expanded), start)


# ---- decks --------------------------------------------------------------------------------------

class Detector(deck.Bench):
    """Both detectors, their followers and the subtractor with its load, through the channel."""

    # The static bits' drivers held a fifth of the deck's transistors. They moved the time constants by at most
    # 0.03 % and the droop by at most 0.0003 points.
    ideal_codes = True

    def simulate(self, name, title, figure, half, pattern, swing, data_bit, step=STEP):
        """One deck from the DC point in reset through the dark reset windows and the guard's, then the pattern.
        Returns the table, the pattern's start on the source grid, the bit time and the reset residue."""
        bit = UI * (2 if half else 1)
        words = SETTLE_WORDS[int(half)]
        bits = [DARK] * (words * WORD_BITS) + list(pattern)
        start = (WORD_BITS - RESET_BITS[1] + 1) * bit
        times, values = emf_pwl(bits, swing, start, 2 if half else 1)
        reset, hold = controls(range(words), None if data_bit is None else words * WORD_BITS + data_bit, len(bits))
        # Both windows sit on the source's bit grid, as clkdiv places them on the word clock's in the lane, so the
        # pad lags them by the channel's delay there too. The first window follows the same gap as every other.
        reset_times, reset_levels = released_reset(reset, bit, start)
        hold_times, hold_levels = control_pwl(hold, bit, start)
        vdd, cells = self.setting["vdd"], self.cells
        codes = {f"D{index}": (deck.DAC_ZERO >> index) & 1 for index in range(8)}
        lines = [f"Vemf emf 0 {deck.pwl(times, values)}", "xtia emf tia_out tia", "xchannel tia_out pad channel",
                 f"Vpdrst_src pdrst_src 0 {deck.pwl(reset_times, [level * vdd for level in reset_levels])}",
                 f"Vpdhold_src pdhold_src 0 {deck.pwl(hold_times, [level * vdd for level in hold_levels])}",
                 "xpdrst_drv pdrst_src pdrst vddb 0 bench_buffer", "xpdhold_drv pdhold_src pdhold vddb 0 bench_buffer",
                 *self.static(codes | {"IDLE": 0, "HALF": int(half)}),
                 deck.instance(cells, "xbias", "bias", {"ibias": "ibias"}),
                 deck.instance(cells, "xfe", "frontend", {"pad": "pad", "vtt": "vtt", "pdrst": "pdrst",
                                                            "pdhold": "pdhold", "outp": "subp", "outn": "subn"}
                                 | {f"d{index}": f"d{index}" for index in range(8)}),
                 deck.instance(cells, "xctle", "ctle", {"inp": "subp", "inn": "subn", "outp": "ctlp", "outn": "ctln"}),
                 self.hold_nodeset(), f".save {' '.join(SAVED)}",
                 f".tran 1p {start + len(bits) * bit:.4e} 0 {step:.0e}", ".control", "run", "set wr_singlescale",
                 "set wr_vecnames", f"wrdata {name}.txt {' '.join(SAVED)}", ".endc"]
        try:
            self.run(name, title, lines, figure=figure)
        except spice.SpiceError as error:
            raise DetectorError(f"{name}: the run failed ({error})") from None
        table = self.table(name)
        missing = [probe for probe in SAVED if probe not in table]
        if missing:
            raise DetectorError(f"{name}: the run wrote no {', '.join(missing)}")

        # settled dark reset
        ends = [start + (word * WORD_BITS + RESET_BITS[1]) * bit for word in range(words)]
        residue = reset_residue(table["time"], table["v(xfe.top)"], table["v(xfe.bot)"], ends)
        if residue > SETTLE_LIMIT:
            raise DetectorError(f"{name}: the dark reset still moves {1e3 * residue:.3g} mV from one window to the next")
        return table, start + words * WORD_BITS * bit, bit, residue

    def arrival(self, table, origin, bit, name):
        """The pad's first mid-level crossing after the guard, the start of the preamble at the pad."""
        time, pad = table["time"], table["v(pad)"]
        later = time >= origin
        middle = (pad[later].max() + pad[later].min()) / 2
        edges = measure.crossings(time, pad, middle)
        edges = edges[edges > origin]
        if len(edges) == 0:
            raise DetectorError(f"{name}: the preamble never reached the pad")
        return float(edges[0])

    # ---- attack ----

    def attack(self, half, swing):
        name = f"attack_half{int(half)}"
        pattern = list(ATTACK_PATTERN) + [DARK] * 4
        table, origin, bit, residue = self.simulate(name, "detector attack from a settled dark reset",
                                                    f"attack_tau{'_half' if half else ''}_ns", half, pattern, swing,
                                                    None, HALF_ATTACK_STEP if half else STEP)
        arrival = self.arrival(table, origin, bit, name)
        time = table["time"]
        top = scaled_attack_tau(time, table["v(xfe.top)"], arrival, 1, bit)
        bottom = scaled_attack_tau(time, table["v(xfe.bot)"], arrival, 0, bit)
        reset = [float(measure.sample(time, table[f"v(xfe.{node})"], [arrival])[0]) for node in ("top", "bot")]
        return {"top": top, "bottom": bottom, "reset_top": reset[0], "reset_bottom": reset[1], "residue": residue}

    # ---- droop and hold ----

    def droop(self, half, long_burst):
        name = f"droop_half{int(half)}"
        swing = DROOP_MVPP / 1e3
        data = [1] * IDENTICAL_BITS + [0] * IDENTICAL_BITS
        if long_burst:
            data += prbs7(LONG_DATA_BITS) + [1] * IDENTICAL_BITS
        pattern = list(PREAMBLE) + data + [1] * 4
        table, origin, bit, residue = self.simulate(name, "detector droop in hold", f"droop{'_half' if half else ''}_pct",
                                                    half, pattern, swing, len(PREAMBLE))
        time, top, bottom, pad = table["time"], table["v(xfe.top)"], table["v(xfe.bot)"], table["v(pad)"]
        arrival = self.arrival(table, origin, bit, name)
        preamble = arrival + np.linspace(len(PREAMBLE) - 8, len(PREAMBLE), 81) * bit
        data_start = arrival + len(PREAMBLE) * bit
        levels = measure.sample(time, pad, data_start + np.linspace(0, 2 * IDENTICAL_BITS, 4 * IDENTICAL_BITS) * bit)
        found = {"swing": float(levels.max() - levels.min()), "middle": float(np.mean(measure.sample(time, pad, preamble)))}
        windows = {"ones": (data_start, data_start + IDENTICAL_BITS * bit),
                   "zeros": (data_start + IDENTICAL_BITS * bit, data_start + 2 * IDENTICAL_BITS * bit)}
        found["droop"] = {key: droop_pct(time, top, bottom, *window, found["swing"]) for key, window in windows.items()}
        found["hold"] = {(node, key): hold_tau(time, trace, *window, found["middle"])
                         for node, trace in (("top", top), ("bottom", bottom)) for key, window in windows.items()}
        if long_burst:
            final = data_start + (len(data) - IDENTICAL_BITS) * bit
            end = data_start + len(data) * bit
            found["droop_long"] = droop_pct(time, top, bottom, data_start, end, found["swing"])
            rate = drift_rate(time, (top + bottom) / 2, data_start + 2 * IDENTICAL_BITS * bit, final)
            found["rate"] = rate
            found["longest"] = longest_burst_bits(found["swing"], rate, bit)
        return found


# ---- command ------------------------------------------------------------------------------------

ORDER = ["attack_tau_ns", "hold_tau_ns", "droop_pct", "attack_tau_half_ns", "hold_tau_half_ns", "droop_half_pct",
         "droop_long_pct", "longest_burst_bits", "attack_top_ns", "attack_bottom_ns", "attack_top_half_ns",
         "attack_bottom_half_ns", "reset_top_v", "reset_bottom_v", "swing_mv", "drift_pct_per_100_bits", "cpu_s"]


def measure_detectors(setting, text, folder):
    bench = Detector(setting, text, folder)
    found = {}
    weak = setting["weak_mvpp"] / 1e3
    long_burst = setting["corner"] in LONG_BURST_CORNERS
    for half, suffix in ((False, ""), (True, "_half")):
        attack = bench.attack(half, weak)
        droop = bench.droop(half, long_burst and not half)
        found[f"attack_tau{suffix}_ns"] = 1e9 * max(attack["top"], attack["bottom"])
        found[f"attack_top{suffix}_ns"] = 1e9 * attack["top"]
        found[f"attack_bottom{suffix}_ns"] = 1e9 * attack["bottom"]
        found[f"hold_tau{suffix}_ns"] = 1e9 * min(droop["hold"].values())
        found[f"droop{suffix}_pct"] = max(droop["droop"].values())
        if not half:
            found["reset_top_v"], found["reset_bottom_v"] = attack["reset_top"], attack["reset_bottom"]
            found["swing_mv"] = 1e3 * droop["swing"]
            if long_burst:
                found["droop_long_pct"] = droop["droop_long"]
                found["longest_burst_bits"] = droop["longest"]
                found["drift_pct_per_100_bits"] = 100.0 * abs(droop["rate"]) * 100 * UI / droop["swing"]
    return found, bench.decks


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m hohen_burst.detector")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--wire", type=float, default=1.0)
    parser.add_argument("--weak", type=float, default=80.0)
    parser.add_argument("--rate", type=float, default=10.0)
    parser.add_argument("--folder")
    parser.add_argument("--cells", help="a folder of trial cells, never for sign-off")
    arguments = parser.parse_args(argv)
    setting = deck.settings(arguments)
    if arguments.cells and os.environ.get("SIGNOFF_NETLIST"):
        print("detector: trial cells never run under signoff", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR") or arguments.folder or
                  deck.ROOT / "build" / "detector" / f"{setting['corner']}-wire{setting['wirefac']:g}")
    folder.mkdir(parents=True, exist_ok=True)
    try:
        found, decks = measure_detectors(setting, deck.lane_netlist(folder=arguments.cells), folder)
    except (spice.SpiceError, measure.MeasureError, netlist.NetlistError, deck.DeckError,
            DetectorError) as error:
        print(f"detector: {error}", file=sys.stderr)
        return 1
    found["cpu_s"] = deck.cpu_seconds()
    if "longest_burst_bits" in found:
        print(f"long burst: in hold the threshold drifts {found['drift_pct_per_100_bits']:.3g} % of swing a 100 bits "
              f"over PRBS7 data at {setting['corner']}, so a burst of up to {found['longest_burst_bits']:.0f} bits "
              f"keeps it within {100 * THRESHOLD_SHARE:g} % of swing")
    else:
        print(f"long burst: not run at {setting['corner']}, only at {', '.join(LONG_BURST_CORNERS)}")
    for name in ORDER:
        if name in found:
            print(f"{name} = {found[name]:.6g}")
    for name, names in decks.items():
        print(f"deck {name}: {' '.join(dict.fromkeys(names))}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
