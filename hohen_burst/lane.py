# ---------------------------------------------------------------------------
# lane.py  two-burst transistor lane bench
# ---------------------------------------------------------------------------
import argparse
import json
import os
import sys
import tomllib
from pathlib import Path

import numpy as np

from . import measure, netlist, spice
from .stimulus import DARK, UI, WORD, WORD_BITS, burst, prbs7, source_pwl

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "hohen-burst.toml"
LIMITS = ROOT / "signoff" / "hohen-burst.limits.toml"

CLOCK_START = 100e-12
POR_RELEASE = 1.0e-9
STRONG_MVPP = 400.0
TRIM_ZERO = 16

# Data grid against the bench clock: a pad word starts this long after a CKP source edge. Set once at typical on
# the centre of the 80 mVpp eye and kept at every corner, because the slice has no CDR.
DATA_PHASE = -10e-12

# Words of the run, in order
PLAN = ["start", "dark_reset", "dark_hold",
        "guard", "preamble", "data", "data",
        "guard", "preamble", "data", "data",
        "flush", "flush"]
BURSTS = (3, 7)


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


# ---- dark calibration ---------------------------------------------------------------------------

def frontend_deck(setting, text, body):
    return "\n".join(["* hohen-burst frontend operating point", header(setting), text, bench_includes(),
                      f".param wirefac={setting['wirefac']}", *supplies(), *body, ".end", ""])


def subtractor_output(setting, text, folder, name, code, extra):
    """OUTP - OUTN of the subtractor on a DC point, frontend loaded by the CTLE."""
    body = [*static_inputs(code_bits(code, TRIM_ZERO, TRIM_ZERO)), *extra,
            "xbias ibias idle vbn vbp vdd 0 bias",
            "xctle outp outn ctlp ctln vbn vbp vdd 0 ctle",
            ".control", "op", "let offset = v(outp) - v(outn)", "print offset", ".endc"]
    log = spice.run(frontend_deck(setting, text, body), folder, name)
    found = spice.values(log)
    if "offset" not in found:
        raise LaneError(f"{name}: the operating point printed no offset")
    return found["offset"]


def dark_null_code(setting, text, folder):
    """SAR over the DAC code at dark with the detectors in reset, on DC operating points."""
    frontend = ["Vemf emf 0 0.35", "xtia emf tia_out tia", "xchannel tia_out pad channel",
                "xfe pad vtt pdrst pdhold half d7 d6 d5 d4 d3 d2 d1 d0 outp outn vbn vbp vdd 0 frontend",
                *static_inputs({"PDRST": 1, "PDHOLD": 0, "HALF": 0, "IDLE": 0})]
    code, trials = 0, {}
    for bit in range(7, -1, -1):
        trial = code | (1 << bit)
        trials[trial] = subtractor_output(setting, text, folder, f"dark_code_{trial}", trial, frontend)
        if trials[trial] < 0:
            code = trial
    for candidate in (code, code + 1):
        if 0 <= candidate <= 255 and candidate not in trials:
            trials[candidate] = subtractor_output(setting, text, folder, f"dark_code_{candidate}", candidate, frontend)
    best = min((abs(trials[candidate]), candidate) for candidate in (code, code + 1) if candidate in trials)[1]
    return best, trials[best]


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


# ---- transient ----------------------------------------------------------------------------------

def word_starts(wclk_edges):
    """Pad time at which each word of the plan starts, on the bench clock's grid."""
    period = 2 * UI
    starts = []
    for edge in wclk_edges[:len(PLAN) + 1]:
        clock_edge = CLOCK_START + np.floor((edge - CLOCK_START) / period) * period
        starts.append(clock_edge + DATA_PHASE)
    if len(starts) < len(PLAN) + 1:
        raise LaneError("too few word clock edges in the timing run")
    return np.array(starts)


def timing_run(setting, text, folder):
    """Word clock edges after POR. The clock buffer and divider alone give the first edges, and the rest follow on the
    bench clock's exact period."""
    body = [*supplies(), *clocks(), *power_on_reset(), *static_inputs({"IDLE": 0, "PDRSTREQ": 0, "PDHOLDREQ": 0, "SLIP": 0}),
            "xclk ckp ckn idle cke cko ckd vdd 0 clkbuf",
            "xdiv ckd por pdrstreq pdholdreq slip wclk ldck pdrst pdhold vdd 0 clkdiv",
            "Cwclk wclk 0 2f",
            f".tran 1p {POR_RELEASE + 3.5 * WORD:.4e} 0 1p uic",
            ".control", "run", "set wr_singlescale", "set wr_vecnames", "wrdata timing.txt v(wclk)", ".endc"]
    deck = "\n".join(["* hohen-burst word clock timing", header(setting), text, bench_includes(), ".param wirefac=1", *body, ".end", ""])
    spice.run(deck, folder, "timing")
    table = spice.read_table(Path(folder) / "timing.txt")
    edges = measure.crossings(table["time"], table["v(wclk)"], setting["vdd"] / 2)
    edges = edges[edges > POR_RELEASE]
    if len(edges) < 2 or abs(edges[1] - edges[0] - WORD) > 2e-12:
        raise LaneError(f"the word clock does not run at one word a period after POR: edges {edges[:3]}")
    return edges[0] + WORD * np.arange(len(PLAN) + 2)


def sent_bits(setting):
    data = prbs7(64)
    bits, swing = [], []
    first, second = burst(data[:32]), burst(data[32:])
    for index, kind in enumerate(PLAN):
        if index == BURSTS[0]:
            bits += first
            swing += [STRONG_MVPP / 1e3] * len(first)
        elif index == BURSTS[1]:
            bits += second
            swing += [setting["weak_mvpp"] / 1e3] * len(second)
        elif index in range(BURSTS[0] + 1, BURSTS[0] + 4) or index in range(BURSTS[1] + 1, BURSTS[1] + 4):
            continue
        else:
            bits += [DARK] * WORD_BITS
            swing += [0.0] * WORD_BITS
    return np.array(bits), np.array(swing)


def request_pwl(wclk_edges, words, lead=0):
    """D input of a request flop: high before the edge that opens each listed word, low before the next.

    lead moves every request that many words earlier."""
    times, values, level = [0.0], [0.0], 0
    for index in range(len(PLAN)):
        wanted = 1 if index + lead in words else 0
        if wanted != level:
            change = wclk_edges[index] - WORD / 2
            times += [change, change + 20e-12]
            values += [level, wanted]
            level = wanted
    return times, values


SAVED = (["v(pad)", "v(wclk)"] + [f"v(de{index})" for index in range(8)] + [f"v(do{index})" for index in range(8)]
         + ["v(xlane.limp)", "v(xlane.limn)", "v(xlane.cke)", "v(xlane.cko)", "v(xlane.xfe.top)", "v(xlane.xfe.bot)",
            "v(xlane.pdrst)", "v(xlane.pdhold)", "i(vlane)"])

PINS = ("pad vtt ckp ckn ibias por pdrstreq pdholdreq slip idle half d7 d6 d5 d4 d3 d2 d1 d0 te4 te3 te2 te1 te0 "
        "to4 to3 to2 to1 to0 de7 de6 de5 de4 de3 de2 de1 de0 do7 do6 do5 do4 do3 do2 do1 do0 wclk vdd 0").split()


def lane_deck(setting, text, code, starts, wclk_edges, lead=0, delay=0.0):
    bits, swing = sent_bits(setting)
    times, values = source_pwl(bits, swing, starts[0])
    requests = {"PDRSTREQ": [PLAN.index("dark_reset"), *BURSTS],
                "PDHOLDREQ": [PLAN.index("dark_hold"), BURSTS[0] + 2, BURSTS[1] + 2]}
    body = [*supplies(), *clocks(), *power_on_reset(),
            f"Vemf emf 0 {pwl(times, values)}", "xtia emf tia_out tia", "xchannel tia_out pad channel",
            *static_inputs({"IDLE": 0, "HALF": 0, "SLIP": 0} | code_bits(code, TRIM_ZERO, TRIM_ZERO))]
    for name, words in requests.items():
        request_times, request_values = request_pwl(wclk_edges, words, lead)
        body += [f"V{name}_d {name.lower()}_d 0 {pwl(request_times, [level * setting['vdd'] for level in request_values])}",
                 f"x{name}_ff {name.lower()}_d wclk {name.lower()}_q vddb 0 bench_dff"]
        # extra clock-to-output of a placed request flop, as an RC on the bench side of the lane pin
        if delay > 0:
            body += [f"R{name}_late {name.lower()}_q {name.lower()}_late {delay / (0.693 * 10e-15):.4g}",
                     f"C{name}_late {name.lower()}_late 0 10f",
                     f"x{name}_sq {name.lower()}_late {name.lower()} vddb 0 bench_buffer"]
        else:
            body.append(f"R{name}_wire {name.lower()}_q {name.lower()} 1")
    body.append("xlane " + " ".join(PINS) + " lane")
    body += netlist.wire_lines([pin for pin in PINS if pin not in netlist.GROUND], prefix="top")
    stop = starts[len(PLAN)]
    # The lane's latches and hold loops stall ngspice's operating point, so the run powers up from zero instead.
    body += [f".tran 1p {stop:.4e} 0 2p uic", ".control", "run", "set wr_singlescale", "set wr_vecnames",
             "wrdata lane.txt " + " ".join(SAVED), ".endc"]
    return "\n".join(["* hohen-burst lane, two bursts", header(setting), text, bench_includes(),
                      f".param wirefac={setting['wirefac']}", f".save {' '.join(SAVED)}", *body, ".end", ""])


# ---- figures ------------------------------------------------------------------------------------

def figures(setting, table, starts, text, folder, dark_code, dark_offset):
    vdd, time = setting["vdd"], table["time"]
    bits, _ = sent_bits(setting)
    start = starts[0]
    burst_bits = [bits[word * WORD_BITS:(word + 4) * WORD_BITS] for word in BURSTS]
    found = {"dark_null_code": dark_code, "dark_offset_mv": 1e3 * dark_offset}

    # words
    _, even, odd = measure.demux_words(time, table["v(wclk)"], [table[f"v(de{index})"] for index in range(8)],
                                       [table[f"v(do{index})"] for index in range(8)], vdd)
    pairing, offset, _ = measure.align(even, odd, burst_bits[0])
    stream = measure.interleave(even, odd, pairing)
    total = 0
    for number, (word, sent) in enumerate(zip(BURSTS, burst_bits), 1):
        errors, _ = measure.word_errors(stream, offset + (word - BURSTS[0]) * WORD_BITS, sent)
        found[f"burst{number}_word_errors"] = errors
        total += errors
    found["word_errors"] = total
    found["data_bits"] = sum(int(np.count_nonzero(sent[2 * WORD_BITS:] != DARK)) for sent in burst_bits)
    found["slip_bits"] = offset % WORD_BITS

    # eye at the slicers' sampling instants
    instants = np.sort(np.concatenate([measure.crossings(time, table[f"v(xlane.{clock})"], vdd / 2) for clock in ("cke", "cko")]))
    instants = instants[(instants > start) & (instants < time[-1])]
    eye_input = table["v(xlane.limp)"] - table["v(xlane.limn)"]
    values = measure.sample(time, eye_input, instants)
    latency = measure.bit_latency(instants, values, bits, start)
    index = np.floor((instants - start) / UI).astype(int) - latency
    for number, word in enumerate(BURSTS, 1):
        first, last = (word + 1) * WORD_BITS, (word + 4) * WORD_BITS
        chosen = (index >= first) & (index < last)
        found[f"burst{number}_eye_mv"] = 1e3 * measure.inner_eye(values[chosen], bits[index[chosen]])
    found["eye_mv"] = found["burst2_eye_mv"]

    # threshold against the dark reference
    pad = table["v(pad)"]
    hold_edges = measure.crossings(time, table["v(xlane.pdhold)"], vdd / 2)

    def held(after):
        later = hold_edges[hold_edges > after]
        if len(later) == 0:
            raise LaneError("the detectors were never held")
        instant = later[0] + 300e-12
        return [float(measure.sample(time, table[f"v(xlane.xfe.{node})"], [instant])[0]) for node in ("top", "bot")]

    dark_top, dark_bottom = held(starts[PLAN.index("dark_hold")] - WORD / 2)
    dark_word = PLAN.index("dark_hold")
    dark_level = float(np.mean(measure.sample(time, pad, np.linspace(starts[dark_word], starts[dark_word + 1], 50, endpoint=False))))
    dark_null = pad_null(setting, text, folder, "null_dark", dark_top, dark_bottom, dark_code)
    for number, word in enumerate(BURSTS, 1):
        top, bottom = held(starts[word + 1])
        preamble = np.linspace(starts[word + 1] + 4 * UI, starts[word + 2], 120, endpoint=False) + 60e-12
        mid = float(np.mean(measure.sample(time, pad, preamble)))
        data = measure.sample(time, pad, np.linspace(starts[word + 2], starts[word + 4], 640, endpoint=False))
        swing = float(data.max() - data.min())
        null = pad_null(setting, text, folder, f"null_burst{number}", top, bottom, dark_code)
        found[f"burst{number}_vth_error_pct"] = measure.threshold_error_pct(null, mid, dark_null, dark_level, swing)
        found[f"burst{number}_swing_mv"] = 1e3 * swing
    found["vth_error_pct"] = found["burst2_vth_error_pct"]

    # energy over both bursts' data
    windows = [(starts[word + 2], starts[word + 4]) for word in BURSTS]
    found["energy_pj_bit"] = 1e12 * measure.energy_per_bit(time, table["i(vlane)"], vdd, windows, found["data_bits"])
    return found


ORDER = ["word_errors", "data_bits", "eye_mv", "vth_error_pct", "energy_pj_bit", "dark_null_code", "dark_offset_mv",
         "slip_bits", "burst1_word_errors", "burst2_word_errors", "burst1_eye_mv", "burst2_eye_mv",
         "burst1_vth_error_pct", "burst2_vth_error_pct", "burst1_swing_mv", "burst2_swing_mv"]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m hohen_burst.lane")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--wire", type=float, default=1.0)
    parser.add_argument("--weak", type=float, default=80.0)
    parser.add_argument("--rate", type=float, default=10.0)
    parser.add_argument("--behavioural", action="store_true", help="behavioural views, never for sign-off")
    parser.add_argument("--folder")
    parser.add_argument("--cells", help="a folder of trial cells, never for sign-off")
    parser.add_argument("--request-lead", type=int, default=0, help="words by which every request comes earlier")
    parser.add_argument("--request-delay", type=float, default=0.0, help="extra request delay in seconds")
    arguments = parser.parse_args(argv)
    setting = settings(arguments)
    if setting["rate"] != 10:
        print(f"lane: the {setting['rate']:g} Gb/s mode is not built yet", file=sys.stderr)
        return 2
    if (arguments.behavioural or arguments.cells) and os.environ.get("SIGNOFF_NETLIST"):
        print("lane: behavioural or trial views never run under signoff", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR") or arguments.folder or
                  ROOT / "build" / "lane" / f"{setting['corner']}-wire{setting['wirefac']:g}-weak{setting['weak_mvpp']:g}")
    folder.mkdir(parents=True, exist_ok=True)

    try:
        text = lane_netlist(arguments.behavioural, arguments.cells)
        code, offset = dark_null_code(setting, text, folder)
        edges = timing_run(setting, text, folder)
        starts = word_starts(edges)
        spice.run(lane_deck(setting, text, code, starts, edges, arguments.request_lead, arguments.request_delay),
                  folder, "lane", timeout=None)
        found = figures(setting, spice.read_table(folder / "lane.txt"), starts, text, folder, code, offset)
    except (spice.SpiceError, measure.MeasureError, netlist.NetlistError, LaneError) as error:
        print(f"lane: {error}", file=sys.stderr)
        return 1
    (folder / "lane.json").write_text(json.dumps({"starts": list(starts), "setting": setting, "figures": found}, indent=1))
    for name in ORDER:
        print(f"{name} = {found[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
