# ---------------------------------------------------------------------------
# stepdeck.py  short lane deck for the largest time step
# ---------------------------------------------------------------------------
import argparse
import sys
from argparse import Namespace
from pathlib import Path

import numpy as np

from . import deck, lanedeck, measure, netlist, spice
from .stimulus import DARK, UI, WORD, burst, prbs7, source_pwl

# ---- constants ----------------------------------------------------------------------------------

# Requests registered at each word clock edge after POR, so that every request flop switches both ways
REQUESTS           = {"pdrstreq":  [1, 0, 1, 0, 0, 0, 1, 0],
                      "pdholdreq": [0, 1, 0, 1, 1, 0, 0, 1],
                      "slip":      [0, 0, 0, 0, 1, 0, 1, 0]}
DARK_BITS          = 20
DATA_BITS          = 32
DATA_START         = 2.0e-9
STRONG_MVPP        = 400.0
CODES              = (deck.DAC_ZERO, deck.TRIM_ZERO, deck.TRIM_ZERO)
SAVED              = ["v(wclk)", "v(pdholdreq)", "v(xlane.pdrst)", "v(xlane.pdhold)"]


# ---- deck ---------------------------------------------------------------------------------------

def word_edges(setting, text, folder):
    """Word clock edges after POR, from the lane's own timing run."""
    first = lanedeck.timing_run(setting, text, folder)
    return first + WORD * np.arange(len(REQUESTS["slip"]))


def step_deck(setting, text, edges, stop, step):
    """The lane from zero through a dark start and one 400 mVpp burst, with every request flop switching."""
    bits = np.array([DARK] * DARK_BITS + burst(prbs7(DATA_BITS)) + [DARK] * int(np.ceil(stop / UI)))
    swing = np.where(bits == DARK, 0.0, STRONG_MVPP / 1e3)
    times, values = source_pwl(bits, swing, DATA_START + lanedeck.DATA_PHASE)
    body = [*deck.supplies(), *deck.clocks(), *deck.power_on_reset(),
            f"Vemf emf 0 {deck.pwl(times, values)}", "xtia emf tia_out tia", "xchannel tia_out pad channel",
            *deck.static_inputs({"IDLE": 0, "HALF": 0} | deck.code_bits(*CODES))]
    for name, levels in REQUESTS.items():
        request_times, request_values = lanedeck.request_pwl(edges, levels)
        body += [f"V{name}_d {name}_d 0 {deck.pwl(request_times, [level * setting['vdd'] for level in request_values])}",
                 f"x{name}_ff {name}_d wclk {name} vddb 0 bench_dff"]
    body.append("xlane " + " ".join(lanedeck.PINS) + " lane")
    body += netlist.wire_lines([pin for pin in lanedeck.PINS if pin not in netlist.GROUND], prefix="top")
    body += [f".tran 1p {stop:.4e} 0 {step:.0e} uic", ".control", "run", "set wr_singlescale", "set wr_vecnames",
             f"wrdata step.txt {' '.join(SAVED)}", ".endc"]
    return "\n".join(["* hohen-burst short lane deck for the time step", deck.header(setting), text,
                      deck.bench_includes(), f".param wirefac={setting['wirefac']}", f".save {' '.join(SAVED)}",
                      *body, ".end", ""])


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the lane from zero to a few word clock edges at one step.")
    parser.add_argument("--corner", default="ff")
    parser.add_argument("--step", type=float, default=4.0, help="largest time step in ps")
    parser.add_argument("--stop", type=float, default=8.0, help="end of the transient in ns")
    parser.add_argument("--folder")
    arguments = parser.parse_args(argv)
    setting = deck.settings(Namespace(corner=arguments.corner, wire=1, weak=80, rate=10))
    folder = Path(arguments.folder or deck.ROOT / "build" / "stepdeck" / f"{arguments.corner}-{arguments.step:g}ps")

    try:
        text = deck.lane_netlist()
        edges = word_edges(setting, text, folder)
        stop = arguments.stop * 1e-9
        before = deck.cpu_seconds()
        spice.run(step_deck(setting, text, edges, stop, arguments.step * 1e-12), folder, "step", timeout=None)
        spent = deck.cpu_seconds() - before
        table = spice.read_table(folder / "step.txt")
    except (spice.SpiceError, deck.DeckError) as error:
        print(f"stepdeck: {error}", file=sys.stderr)
        return 1
    if table["time"][-1] < stop * (1 - 1e-6):
        print(f"stepdeck: the transient ended at {1e9 * table['time'][-1]:.4g} ns", file=sys.stderr)
        return 1
    clocked = measure.crossings(table["time"], table["v(wclk)"], setting["vdd"] / 2)
    print(f"step_ps         = {arguments.step:g}")
    print(f"word_edges      = {int(np.sum(clocked > deck.POR_RELEASE))}")
    print(f"transient_cpu_s = {spent:.1f}")
    print(f"cpu_s           = {deck.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
