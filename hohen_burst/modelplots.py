# ---------------------------------------------------------------------------
# modelplots.py  bathtub and yield plots from the model
# ---------------------------------------------------------------------------
import argparse
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from . import model

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "model_tt.json"
FLOOR = 1e-40
LABELS = {"10g": "10 Gb/s", "5g": "5 Gb/s"}
COLOURS = {"10g": "tab:blue", "5g": "tab:orange"}


def caption(figure, parameters, path):
    try:
        shown = Path(path).resolve().relative_to(ROOT)
    except ValueError:
        shown = Path(path)
    figure.text(0.01, 0.01, f"model (python -m hohen_burst.modelplots), corner {parameters.corner}, parameters {shown}",
                fontsize=7)


def bathtub(parameters, rates, path, output):
    """Estimated BER against sampling phase for the 80 mVpp burst and for a burst at the 99.7 % yield
    sensitivity, with beta at the 99.7 % point of the worse slicer."""
    sigma_t, threshold_sigma = model.noise_sigmas(parameters)
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for name, bits in model.RATES:
        rate = rates[name]
        beta = model.BETA_MEAN - rate.beta_half_width
        offsets = np.arange(-rate.channel.ui_ps / 2, rate.channel.ui_ps / 2 + 0.1, 1.0)
        for swing, style in ((model.BURST_MVPP, "-"), (rate.sensitivity_mv, "--")):
            found = [model.swing_ber(swing, beta, model.link(parameters, bits, rate.channel.phase_ps + offset),
                                     sigma_t, threshold_sigma) for offset in offsets]
            axes.semilogy(offsets, np.maximum(found, FLOOR), style, color=COLOURS[name],
                          label=f"{LABELS[name]}, {swing:.1f} mVpp")
    axes.axhline(model.TARGET_BER, color="black", linewidth=0.8)
    for edge in (-model.EYE_WIDTH_PS / 2, model.EYE_WIDTH_PS / 2):
        axes.axvline(edge, color="grey", linewidth=0.8, linestyle=":")
    axes.set_ylim(FLOOR, 1)
    axes.set_xlabel("sampling phase from the best one (ps)")
    axes.set_ylabel("estimated BER, equation (4)")
    axes.set_title(f"Bathtub, beta at the {100 * model.YIELD_TARGET:g} % point, {parameters.corner}")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, loc="lower left")
    caption(figure, parameters, path)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(output)
    plt.close(figure)


def yield_curve(parameters, rates, path, output):
    """Yield of (6) against the sensitivity specification at both rates."""
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for name, _ in model.RATES:
        rate = rates[name]
        chips = np.sort(rate.chips)
        share = np.arange(1, len(chips) + 1) / len(chips) * rate.coverage
        axes.step(chips, 100 * share, where="post", color=COLOURS[name],
                  label=f"{LABELS[name]}: {rate.penalty_db:.2f} dB at {100 * model.YIELD_TARGET:g} %")
        axes.axvline(rate.offset_free_mv, color=COLOURS[name], linewidth=0.8, linestyle=":",
                     label=f"{LABELS[name]} offset-free, {rate.offset_free_mv:.1f} mVpp")
        axes.plot(rate.sensitivity_mv, 100 * model.YIELD_TARGET, "o", color=COLOURS[name])
    axes.axhline(100 * model.YIELD_TARGET, color="black", linewidth=0.8)
    axes.set_xlabel("sensitivity specification (mVpp at the pad, BER 1e-10)")
    axes.set_ylabel("yield (%)")
    axes.set_title(f"Yield against sensitivity, {len(rates['10g'].chips)} chips, {parameters.corner}")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8, loc="lower right")
    caption(figure, parameters, path)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(output)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m hohen_burst.modelplots")
    parser.add_argument("--parameters", default=str(CASE))
    parser.add_argument("--bathtub", default=str(ROOT / "doc" / "plots" / "bathtub.png"))
    parser.add_argument("--yield-plot", default=str(ROOT / "doc" / "plots" / "yield_sensitivity.png"))
    parser.add_argument("--seed", type=int, default=1)
    arguments = parser.parse_args(argv)
    parameters = model.load_parameters(arguments.parameters)
    rates = model.analyse(parameters, arguments.seed)
    bathtub(parameters, rates, arguments.parameters, arguments.bathtub)
    yield_curve(parameters, rates, arguments.parameters, arguments.yield_plot)


if __name__ == "__main__":
    main()
