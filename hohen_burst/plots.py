# ---------------------------------------------------------------------------
# plots.py  eye plot from a lane run
# ---------------------------------------------------------------------------
import argparse
import json
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from . import deck, measure, spice
from .stimulus import UI, WORD_BITS


def eye(folder, output):
    folder = Path(folder)
    run = json.loads((folder / "lane.json").read_text())
    table = spice.read_table(folder / "lane.txt")
    time, vdd = table["time"], run["setting"]["vdd"]
    start, guard = run["start"], run["guards"][1]
    bits = np.array(run["sent"])
    signal = 1e3 * (table["v(xlane.limp)"] - table["v(xlane.limn)"])
    instants = np.sort(np.concatenate([measure.crossings(time, table[f"v(xlane.{clock})"], vdd / 2) for clock in ("cke", "cko")]))
    instants = instants[(instants > start) & (instants < time[-1] - UI)]
    latency = measure.bit_latency(instants, measure.sample(time, signal, instants), bits, start)
    index = np.floor((instants - start) / UI).astype(int) - latency
    chosen = instants[(index >= guard + 2 * WORD_BITS) & (index < guard + 4 * WORD_BITS)]

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    offsets = np.linspace(-UI, UI, 201)
    for instant in chosen:
        axes.plot(1e12 * offsets, measure.sample(time, signal, instant + offsets), color="tab:blue", linewidth=0.6, alpha=0.6)
    axes.axvline(0, color="black", linewidth=0.8, linestyle="--")
    figures = run["figures"]
    axes.set_title(f"{run['setting']['weak_mvpp']:g} mVpp burst at the slicer input, {run['setting']['corner']}: "
                   f"eye {figures['burst2_eye_mv']:.0f} mV")
    axes.set_xlabel("time from the slicer's clock edge (ps)")
    axes.set_ylabel("limamp output, differential (mV)")
    axes.grid(alpha=0.3)
    figure.text(0.01, 0.01, f"transistor schematic, lane bench (python -m hohen_burst.lane), run in {folder}", fontsize=7)
    figure.tight_layout()
    figure.savefig(output)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m hohen_burst.plots")
    parser.add_argument("--eye", required=True, help="PNG to write")
    parser.add_argument("--folder", default=str(deck.ROOT / "build" / "lane" / "tt-wire1-weak80"))
    arguments = parser.parse_args(argv)
    eye(arguments.folder, arguments.eye)


if __name__ == "__main__":
    main()
