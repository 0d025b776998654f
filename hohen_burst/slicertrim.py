# ---------------------------------------------------------------------------
# slicertrim.py  slicer trip point against every trim code
# ---------------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

import numpy as np

from . import deck, measure, netlist, spice
from .stimulus import UI

# ---- search constants ---------------------------------------------------------------------------

CODES          = tuple(range(32))
SPAN           = 0.12
HALVINGS       = 10
SETTLE_PERIODS = 10
READ_PERIODS   = 4
CLOCK_EDGE     = 20e-12
STEP_RATIO     = 2.0


class TrimError(RuntimeError):
    pass


# ---- analysis -----------------------------------------------------------------------------------

def halve(bracket, level, decision):
    """The half of (low, high) that still holds the trip point after one decision at level."""
    low, high = bracket
    return (low, level) if decision else (level, high)


def majority(decisions):
    """1 when most decisions are high. A tie counts as high, which keeps the bracket on the upper half."""
    decisions = list(decisions)
    if not decisions or not set(decisions) <= {0, 1}:
        raise TrimError("no decisions, or one that is neither 0 nor 1")
    return int(2 * sum(decisions) >= len(decisions))


def trim_figures(codes, trips):
    """Step statistics of a trip-point curve, in the units of trips. A step is taken from each code to the
    next, with its sign chosen so that the mean step is positive."""
    codes, trips = np.asarray(codes), np.asarray(trips, dtype=float)
    if len(codes) < 3 or len(codes) != len(trips) or np.any(np.diff(codes) != 1) or not np.all(np.isfinite(trips)):
        raise TrimError("a trim curve needs three or more consecutive codes, one finite trip point each")
    steps = np.diff(trips)
    sign = 1.0 if steps.mean() >= 0 else -1.0
    steps = sign * steps
    mean = float(steps.mean())
    largest = int(np.argmax(steps))
    return {"mean_step": mean, "largest_step": float(steps[largest]), "largest_at": int(codes[largest]),
            "smallest_step": float(steps.min()), "ratio": float(steps[largest] / mean),
            "monotonic": bool(np.all(steps > 0)), "low_end": float(trips.min()), "high_end": float(trips.max())}


def meets(figures, ratio=STEP_RATIO):
    return figures["monotonic"] and figures["ratio"] <= ratio


# ---- bench --------------------------------------------------------------------------------------

def groups_body(bench, codes, levels, middle, source):
    """One clock buffer a code, each with both slicers at that code and their demultiplexers, and each slicer
    fed its own DC level through the limiter's output resistance."""
    period = 2 * UI
    body = [*bench.drivers({"IDLE": 0}), deck.instance(bench.cells, "xbias", "bias", {"ibias": "ibias"})]
    for code in codes:
        tag = f"c{code}"
        body += [f"Vckp{tag} ckp{tag}_src 0 PULSE(0 {{vdd}} {CLOCK_EDGE:.4e} 20p 20p {UI - 20e-12:.4e} {period:.4e})",
                 f"Vckn{tag} ckn{tag}_src 0 PULSE({{vdd}} 0 {CLOCK_EDGE:.4e} 20p 20p {UI - 20e-12:.4e} {period:.4e})",
                 f"Rckp{tag} ckp{tag}_src ckp{tag} 50", f"Rckn{tag} ckn{tag}_src ckn{tag} 50"]
        body += bench.slicer_pair(f"ip{tag}e", f"in{tag}e", f"ckp{tag}", f"ckn{tag}", tag, code,
                                  f"ip{tag}o", f"in{tag}o", demux=True)
        for side in "eo":
            level = levels[(code, side)]
            body += [f"Vip{tag}{side} ip{tag}{side}_src 0 {middle + level / 2:.6f}",
                     f"Vin{tag}{side} in{tag}{side}_src 0 {middle - level / 2:.6f}",
                     f"Rip{tag}{side} ip{tag}{side}_src ip{tag}{side} {{{source:.4g}*rfac}}",
                     f"Rin{tag}{side} in{tag}{side}_src in{tag}{side} {{{source:.4g}*rfac}}"]
    return body


def read_instants(side):
    """Read points 150 ps after each of the last rising source edges, shifted a UI for the odd slicer."""
    period = 2 * UI
    return [CLOCK_EDGE + 10e-12 + index * period + (UI if side == "o" else 0.0) + 150e-12
            for index in range(SETTLE_PERIODS, SETTLE_PERIODS + READ_PERIODS)]


def trip_curve(setting, text, folder, codes=CODES, span=SPAN, halvings=HALVINGS):
    """Trip point of both slicers at every code, with no mismatch, by halving a DC level in one transient a
    halving. Returns {(code, side): volts} and the dark limiter common mode."""
    bench = deck.Bench(setting, text, folder)
    held = bench.dark_point("trim_dark")
    middle = held["lim_cm"]
    source = deck.load_ohms(bench.cells["limamp"], "outp")
    start = bench.bias_start(held)
    for code in codes:
        for side in "eo":
            start |= deck.trim_start(bench.cells["slicer"], f"xs{side}c{code}", code, middle, setting["vdd"])

    brackets = {(code, side): (-span, span) for code in codes for side in "eo"}
    stop = CLOCK_EDGE + (SETTLE_PERIODS + READ_PERIODS + 1) * 2 * UI
    for halving in range(halvings):
        levels = {key: sum(bracket) / 2 for key, bracket in brackets.items()}
        body = groups_body(bench, codes, levels, middle, source)
        body.append(".ic " + " ".join(f"v({node})={value:.6f}" for node, value in start.items()))
        saved = " ".join(f"v(c{code}ck{side}) v(c{code}q{side})" for code in codes for side in "eo")
        name = f"trim_{halving}"
        body += [f".tran 2p {stop:.4e} 0 2p uic", ".control", "run", "set wr_singlescale", "set wr_vecnames",
                 f"wrdata {name}.txt {saved}", ".endc"]
        try:
            bench.run(name, "slicer trim search", body)
        except spice.SpiceError as error:
            raise TrimError(f"{name}: the run failed ({error})") from None
        table = bench.table(name)
        for code, side in brackets:
            try:
                found = bench.decisions(table, f"c{code}", side, name, read_instants(side))
            except deck.DeckError as error:
                raise TrimError(str(error)) from None
            brackets[(code, side)] = halve(brackets[(code, side)], levels[(code, side)], majority(found))

    trips = {}
    for key, (low, high) in brackets.items():
        if low <= -span or high >= span:
            raise TrimError(f"slicer {key[1]} at code {key[0]} trips outside ±{1e3 * span:g} mV")
        trips[key] = (low + high) / 2
    return trips, middle


# ---- one job for every code --------------------------------------------------------------------

SWEEP_SPAN     = 0.08
SWEEP_HALVINGS = 9
SWEEP_STOP     = 0.95e-9
SWEEP_READ     = {"e": 0.843e-9, "o": 0.943e-9}
SWEEP_STEP     = 2e-12
DEMUX_LOAD     = "3f"


def sweep_body(codes, middle, source, start, span=SWEEP_SPAN, halvings=SWEEP_HALVINGS):
    """Netlist lines and a control loop that halve each slicer's DC level at every code in turn. Each transient
    runs from rest and reads each output just before its slicer's fifth sampling edge."""
    lines = [f"Vip{side} ip{side}_src 0 {middle:.6f}" for side in "eo"]
    lines += [f"Vin{side} in{side}_src 0 {middle:.6f}" for side in "eo"]
    lines += [f"R{polarity}{side} {polarity}{side}_src {polarity}{side} {{{source:.4g}*rfac}}"
              for polarity in ("ip", "in") for side in "eo"]
    lines += [f"Cdemux{side} q{side} 0 {{{DEMUX_LOAD}*cfac}}" for side in "eo"]
    lines += ["Vckp ckp_src 0 PULSE(0 {vdd} 50p 20p 20p 80p 200p)", "Vckn ckn_src 0 PULSE({vdd} 0 50p 20p 20p 80p 200p)",
              "Rckp ckp_src ckp 50", "Rckn ckn_src ckn 50"]
    lines.append(".ic " + " ".join(f"v({node})={value:.6f}" for node, value in start.items()))
    lines += [f".tran 0.5p {SWEEP_STOP:.4e} 0 {SWEEP_STEP:.1e} uic", ".control", "set noaskquit"]
    for code in codes:
        for index in range(5):
            lines += [f"alter vte{index}_src dc = {'$supply' if (code >> index) & 1 else 0}",
                      f"alter vto{index}_src dc = {'$supply' if (code >> index) & 1 else 0}"]
        for side in "eo":
            lines += [f"let low_{side} = {-span}", f"let high_{side} = {span}"]
        for _ in range(halvings):
            for side in "eo":
                lines += [f"let mid_{side} = (low_{side} + high_{side})/2",
                          f"alter vip{side} dc = {middle:.6f} + mid_{side}/2",
                          f"alter vin{side} dc = {middle:.6f} - mid_{side}/2"]
            lines.append("run")
            for side in "eo":
                lines += [f"meas tran q_{side} find v(q{side}) at={SWEEP_READ[side]:.4e}",
                          f"if q_{side} > $supply/2", f"let high_{side} = mid_{side}", "else",
                          f"let low_{side} = mid_{side}", "end"]
            lines.append("destroy all")
        for side in "eo":
            lines += [f"let trip_{side}_{code} = 1000*(low_{side} + high_{side})/2", f"print trip_{side}_{code}"]
    lines.append(".endc")
    return lines


def sweep(setting, text, folder, codes=CODES, span=SWEEP_SPAN, halvings=SWEEP_HALVINGS):
    """Trip point of both slicers at every code, one job a code, since each run starts the trim gates from rest
    at that code's values. Returns {(code, side): volts}."""
    bench = deck.Bench(setting, text, folder)
    held = bench.dark_point("sweep_dark")
    source = deck.load_ohms(bench.cells["limamp"], "outp")
    found = {}
    for code in codes:
        chunk = [code]
        start = bench.bias_start(held)
        for side in "eo":
            start |= deck.trim_start(bench.cells["slicer"], f"xs{side}", code, held["lim_cm"], setting["vdd"])
        body = [*bench.drivers({"IDLE": 0}), deck.instance(bench.cells, "xbias", "bias", {"ibias": "ibias"})]
        body += bench.slicer_pair("ipe", "ine", "ckp", "ckn", "", 0, "ipo", "ino", demux=False)
        body += sweep_body(chunk, held["lim_cm"], source, start, span, halvings)
        body.insert(body.index(".control") + 1, f"set supply = {setting['vdd']}")
        name = f"sweep_{chunk[0]}"
        try:
            found |= spice.values(bench.run(name, "slicer trim sweep", body))
        except spice.SpiceError as error:
            raise TrimError(f"{name}: the run failed ({error})") from None
    trips = {}
    for code in codes:
        for side in "eo":
            name = f"trip_{side}_{code}"
            if name not in found:
                raise TrimError(f"sweep: no run printed {name}")
            if abs(found[name]) >= 1e3 * span * (1 - 2.0 ** -halvings):
                raise TrimError(f"sweep: slicer {side} at code {code} trips outside ±{1e3 * span:g} mV")
            trips[(code, side)] = found[name] / 1e3
    return trips, held["lim_cm"]


# ---- command ------------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m hohen_burst.slicertrim")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--wire", type=float, default=1.0)
    parser.add_argument("--weak", type=float, default=80.0)
    parser.add_argument("--rate", type=float, default=10.0)
    parser.add_argument("--folder")
    parser.add_argument("--codes", type=int, nargs="+", default=list(CODES))
    parser.add_argument("--lane-load", action="store_true", help="demultiplexers and a transient a halving")
    arguments = parser.parse_args(argv)
    codes = sorted(set(arguments.codes))
    setting = deck.settings(arguments)
    folder = Path(arguments.folder or deck.ROOT / "build" / "slicertrim" / setting["corner"])
    try:
        measure_curve = trip_curve if arguments.lane_load else sweep
        trips, middle = measure_curve(setting, deck.lane_netlist(), folder, codes)
    except (TrimError, deck.DeckError, spice.SpiceError, measure.MeasureError, netlist.NetlistError) as error:
        print(f"slicertrim: {error}", file=sys.stderr)
        return 1

    print(f"corner {setting['corner']}, input common mode {1e3 * middle:.1f} mV")
    print("code  even_mv   odd_mv")
    for code in codes:
        print(f"{code:4d} {1e3 * trips[(code, 'e')]:8.2f} {1e3 * trips[(code, 'o')]:8.2f}")
    verdict = 0
    for side, label in (("e", "even"), ("o", "odd")):
        if len(codes) < 3 or codes[-1] - codes[0] != len(codes) - 1:
            print(f"{label}: the codes are not a run of three or more, so no step figures")
            verdict = 1
            continue
        figures = trim_figures(codes, [1e3 * trips[(code, side)] for code in codes])
        print(f"{label}: mean_step_mv = {figures['mean_step']:.3f}, largest_step_mv = {figures['largest_step']:.3f} "
              f"(code {figures['largest_at']} to {figures['largest_at'] + 1}), smallest_step_mv = "
              f"{figures['smallest_step']:.3f}, ratio = {figures['ratio']:.2f}, monotonic = {figures['monotonic']}, "
              f"range_mv = {figures['low_end']:.1f} to {figures['high_end']:.1f}")
        verdict |= not meets(figures)
    print(f"cpu_s = {deck.cpu_seconds():.1f}")
    return verdict


if __name__ == "__main__":
    sys.exit(main())
