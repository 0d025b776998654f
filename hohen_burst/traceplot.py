# ---------------------------------------------------------------------------
# traceplot.py  hb_ctrl's calibration codes, word by word
# ---------------------------------------------------------------------------
import argparse
import json
import tempfile
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib import ticker

from . import logic, model

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "model_tt.json"
TAIL_WORDS   = 6
LINEAR_WORDS = 64
TICKS        = (0, 16, 32, 48, 64, 128, 256, 512)


class TraceError(RuntimeError):
    pass


def trace(record):
    """Edges from the first after POR to a few words past the end of calibration, and the codes registered at
    each."""
    cycles = record["cycles"]
    end = record["calibration_end"]
    if end < 1 or any(len(cycles[name]) <= end for name in ("dac", "trime", "trimo", "pdrstreq")):
        raise TraceError("the record ends before its calibration does")
    last = min(end + TAIL_WORDS, len(cycles["dac"]))
    edges = list(range(last))
    return edges, {name: [int(cycles[name][edge]) for edge in edges] for name in ("dac", "trime", "trimo", "pdrstreq")}


def plot(record, parameters, offsets, source, output):
    edges, codes = trace(record)
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.5), dpi=100,
                                          gridspec_kw={"height_ratios": (3, 2)})
    upper.step(edges, codes["dac"], where="post", color="tab:blue", label="DAC code")
    upper.axhline(record["dac"], color="tab:blue", linewidth=0.6, linestyle=":")
    upper.set_ylabel("DAC code")
    upper.set_ylim(0, 256)
    upper.legend(fontsize=7, loc="upper right")
    lower.step(edges, codes["trime"], where="post", color="tab:orange", label="even trim")
    lower.step(edges, codes["trimo"], where="post", color="tab:green", label="odd trim")
    lower.set_ylabel("trim code")
    lower.set_ylim(0, 32)
    lower.set_xlabel("WCLK edge after POR (linear to 64, then logarithmic)")
    lower.legend(fontsize=7, loc="upper right")
    # The SAR steps take a few dozen words and the trims' refinement some hundreds, so the axis turns
    # logarithmic past the SAR.
    for axes in (upper, lower):
        axes.axvline(record["calibration_end"], color="grey", linewidth=0.8, linestyle="--")
        axes.set_xscale("symlog", linthresh=LINEAR_WORDS, linscale=2)
        axes.set_xlim(0, edges[-1])
        axes.set_xticks([tick for tick in TICKS if tick < edges[-1]] + [edges[-1]])
        axes.xaxis.set_major_formatter(ticker.ScalarFormatter())
        axes.grid(alpha=0.3)
    upper.set_title(f"hb_ctrl calibration on the model, {parameters.corner}: offsets {offsets.pad_mv:+.1f} mV at the pad, "
                    f"{offsets.even_mv:+.1f} and {offsets.odd_mv:+.1f} mV at the slicers", fontsize=8)
    figure.text(0.01, 0.01, f"RTL under cocotb on Icarus around the lane model (python -m hohen_burst.traceplot), "
                            f"parameters {source}", fontsize=6)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(output)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m hohen_burst.traceplot")
    parser.add_argument("--parameters", default=str(CASE))
    parser.add_argument("--output", required=True, help="PNG to write")
    arguments = parser.parse_args(argv)
    path = Path(arguments.parameters)
    parameters = model.load_parameters(path)
    raw = json.loads(path.read_text())
    if "offsets" not in raw:
        raise SystemExit(f"traceplot: {path} holds no offsets")
    offsets = model.Offsets(**raw["offsets"])
    with tempfile.TemporaryDirectory() as folder:
        record = logic.lane_record(parameters, offsets, Path(folder))
    try:
        shown = path.resolve().relative_to(ROOT)
    except ValueError:
        shown = path
    plot(record, parameters, offsets, shown, arguments.output)
    print(f"training trace: DAC {record['dac']}, trims {record['trime']} and {record['trimo']}, "
          f"calibration ends at edge {record['calibration_end']}")


if __name__ == "__main__":
    main()
