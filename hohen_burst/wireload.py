# ---------------------------------------------------------------------------
# wireload.py  lane, budget, detectors and subtractor with doubled wire loads
# ---------------------------------------------------------------------------
import argparse
import json
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import blocks, deck, measure, netlist, spice

# ---- study set-up ------------------------------------------------------------------------------

WIRE_FACTORS  = (1.0, 2.0)
WORKERS       = 2
AC_START      = 1e6
AC_STOP       = 100e9
AC_PER_DECADE = 40

# Each row of the table: label, bench, figure, format
ROWS = [
    ("detector attack tau (ns)",           "detector", "attack_tau_ns",   "{:.3f}"),
    ("detector hold tau (ns)",             "detector", "hold_tau_ns",     "{:.0f}"),
    ("droop over 72 bits (%)",             "detector", "droop_pct",       "{:.2f}"),
    ("threshold error, 80 mVpp (%)",       "lane",     "vth_error_pct",   "{:+.2f}"),
    ("threshold error, 400 mVpp (%)",      "lane",     "burst1_vth_error_pct", "{:+.2f}"),
    ("eye at the slicer, 80 mVpp (mV)",    "lane",     "eye_mv",          "{:.0f}"),
    ("word errors",                        "lane",     "word_errors",     "{:.0f}"),
    ("energy (pJ/bit)",                    "lane",     "energy_pj_bit",   "{:.3f}"),
    ("model eye, 80 mVpp (mV)",            "model",    "eye_mv",          "{:.0f}"),
    ("chain gain, pad to limiter",         "model",    "gain",            "{:.2f}"),
    ("input-referred sigma (mV)",          "model",    "sigma_mv",        "{:.1f}"),
    ("penalty at 10 Gb/s (dB)",            "model",    "penalty_10g_db",  "{:.2f}"),
    ("penalty at 5 Gb/s (dB)",             "model",    "penalty_5g_db",   "{:.2f}"),
]

COMMANDS = {
    "lane":     "hohen_burst.lane",
    "model":    "hohen_burst.blocks",
    "detector": "hohen_burst.detector",
}


class WireloadError(RuntimeError):
    pass


# ---- measurement --------------------------------------------------------------------------------

def gain_and_bandwidth(frequency, gain):
    """Gain at the first frequency, and the first frequency at which the gain has fallen 3 dB below it,
    interpolated in log frequency and dB."""
    frequency, gain = measure._checked(frequency, gain)
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise measure.MeasureError("the frequencies must be positive and rising")
    if not gain[0] > 0:
        raise measure.MeasureError("no gain at the first frequency")
    level = gain[0] / math.sqrt(2)
    below = np.nonzero(gain < level)[0]
    if len(below) == 0:
        raise measure.MeasureError("the gain never falls 3 dB inside the sweep")
    index = below[0]
    if np.any(gain[:index] <= 0):
        raise measure.MeasureError("the gain reaches zero before its 3 dB point")
    low, high = 20 * np.log10(gain[index - 1:index + 1])
    share = (20 * math.log10(level) - low) / (high - low)
    decades = np.log10(frequency[index - 1:index + 1])
    return float(gain[0]), float(10 ** (decades[0] + share * (decades[1] - decades[0])))


# ---- deck ---------------------------------------------------------------------------------------

def subtractor_ac(setting, folder, text=None):
    """Small-signal gain and -3 dB bandwidth from the pad (the signal follower's input) to the subtractor's
    differential output, at the dark point with the DAC at its zero code and the detectors replaced by their
    held values. The pad is driven by the TIA model through the channel, and the subtractor is loaded as in the
    lane by the DAC, the CTLE and limiter behind it and one wire load a net at the setting's wirefac."""
    bench = deck.Bench(setting, text or deck.lane_netlist(), folder)
    held = bench.dark_point("dark_point")
    extra = []
    body = ["Vemf emf 0 dc 0.35 ac 1", "xtia emf tia_out tia", "xchannel tia_out pad channel",
            *bench.held_chain(None, extra, False, held["top_held"], held["bottom_held"]),
            ".control", f"ac dec {AC_PER_DECADE} {AC_START:g} {AC_STOP:g}",
            "let gain = mag((v(subp) - v(subn))/v(pad))",
            "set wr_singlescale", "set wr_vecnames", "wrdata subtractor_ac.txt gain", ".endc"]
    try:
        bench.run("subtractor_ac", "subtractor ac, detectors held", body, extra)
    except spice.SpiceError as error:
        raise WireloadError(f"subtractor_ac: the ac run failed ({error})") from None
    table = bench.table("subtractor_ac")
    if "frequency" not in table or "gain" not in table:
        raise WireloadError("subtractor_ac: the ac run wrote no frequency or gain")
    return gain_and_bandwidth(table["frequency"], np.real(table["gain"]))


# ---- study --------------------------------------------------------------------------------------

def printed_figures(text):
    """Figures that a bench printed as 'name = number' lines."""
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*([a-z][a-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*", line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def run_bench(bench, corner, wire, folder):
    """One bench at one corner and wire factor in its own folder; its printed figures."""
    folder.mkdir(parents=True, exist_ok=True)
    command = [sys.executable, "-m", COMMANDS[bench], "--corner", corner, "--wire", f"{wire:g}", "--folder", str(folder)]
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run(command, cwd=deck.ROOT, env=environment, capture_output=True, text=True)
    (folder / "bench.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise WireloadError(f"{bench} at {corner}, wire x{wire:g} failed: {result.stderr.strip()[-400:]}")
    return printed_figures(result.stdout)


def subtractor(corner, wire, folder):
    setting = deck.settings(argparse.Namespace(corner=corner, wire=wire, weak=80.0, rate=10.0))
    gain, bandwidth = subtractor_ac(setting, folder)
    return {"gain": gain, "bandwidth_ghz": bandwidth / 1e9}


def study(corner, folder):
    jobs = [(bench, wire) for wire in WIRE_FACTORS for bench in ("lane", "model", "detector")]
    with ThreadPoolExecutor(WORKERS) as pool:
        futures = {job: pool.submit(run_bench, job[0], corner, job[1], folder / f"{job[0]}-wire{job[1]:g}")
                   for job in jobs}
        found = {job: future.result() for job, future in futures.items()}
    for wire in WIRE_FACTORS:
        found[("subtractor", wire)] = subtractor(corner, wire, folder / f"subtractor-wire{wire:g}")
    return found


def table(corner, found):
    rows = ROWS + [("subtractor gain", "subtractor", "gain", "{:.2f}"),
                   ("subtractor bandwidth (GHz)", "subtractor", "bandwidth_ghz", "{:.1f}")]
    lines = [f"wire-load study at {corner}, transistor schematic (model rows from its block measurements)",
             f"{'':36s} {'x1':>10s} {'x2':>10s}"]
    for label, bench, name, form in rows:
        cells = []
        for wire in WIRE_FACTORS:
            figures = found[(bench, wire)]
            if name not in figures:
                raise WireloadError(f"{bench} at wire x{wire:g} printed no {name}")
            cells.append(form.format(figures[name]))
        lines.append(f"{label:36s} {cells[0]:>10s} {cells[1]:>10s}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m hohen_burst.wireload")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder")
    arguments = parser.parse_args(argv)
    folder = Path(arguments.folder or deck.ROOT / "build" / "wireload" / arguments.corner)
    try:
        found = study(arguments.corner, folder)
        text = table(arguments.corner, found)
    except (WireloadError, deck.DeckError, spice.SpiceError, measure.MeasureError, netlist.NetlistError) as error:
        print(f"wireload: {error}", file=sys.stderr)
        return 1
    (folder / "wireload.json").write_text(json.dumps({f"{bench}-x{wire:g}": figures
                                                      for (bench, wire), figures in found.items()}, indent=1))
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
