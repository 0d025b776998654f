# ---------------------------------------------------------------------------
# firstburst.py  detectors' threshold for a burst after calibration or a burst
# ---------------------------------------------------------------------------
import argparse
import json
import sys
from pathlib import Path

import numpy as np

from . import deck, detector, lanedeck, measure, netlist, spice
from .stimulus import DARK, UI, WORD_BITS, prbs7, source_pwl

# ---- sequences ----------------------------------------------------------------------------------

# Words as clkdiv windows them in the lane. The lane's run starts from zero and has two dark words before its
# first reset window, which ends the calibration; the dark hold follows, then the guard of the first burst.
LANE_START         = ["dark", "dark", "reset", "hold"]
# hb_ctrl's calibration resets the detectors in every word, so on the chip the dark hold follows many windows
CALIBRATED_START   = ["dark", "dark"] + ["reset"] * 6 + ["hold"]
WEAK               = [("reset", 0), ("preamble", 1), ("data", 1), ("data", 1)]
STRONG             = [("reset", 0), ("preamble", 0), ("data", 0), ("data", 0)]
GAP                = [("dark", 0)] * 4
# Before the SLIP requests align it, the pad's word grid lies LATE_POR_BITS off the word clock's, so the first
# burst's windows fall that many bits off its words. Each case gives its words, the pad's lag against the windows
# in bits, and the word from which HALF is high (None for HALF by the rate alone).
CASES = {
    "weak_first":        (LANE_START + WEAK, 0, None),
    "weak_first_late":   (LANE_START + WEAK, 8, None),
    "weak_second":       (LANE_START + STRONG + GAP + WEAK, 0, None),
    "weak_calibrated":   (CALIBRATED_START + WEAK, 0, None),
    "strong_first":      (LANE_START + STRONG, 0, None),
    "strong_first_late": (LANE_START + STRONG, 8, None),
    "half_written":      (LANE_START + STRONG + GAP + WEAK, 0, len(LANE_START + STRONG) + 1),
}
STRONG_MVPP        = 400.0
# At 5 Gb/s a 2 ps step stopped with "timestep too small" at the final point at tt and at the HALF edge at ss.
FINE_STEP          = 1e-12
PROBES             = ("top", "bot", "xtop.extra", "xbottom.extra", "xtop.drive", "xbottom.drive", "xtop.cutb",
                      "xbottom.cutg", "xtop.window", "xbottom.window", "xtop.late", "xbottom.late")
SAVED              = ["v(pad)", "v(pdrst)", "v(pdhold)"] + [f"v(xfe.{probe})" for probe in PROBES]


class FirstBurstError(RuntimeError):
    pass


def expand(words, weak, strong, lag=0):
    """Pad bits, swing, PDRST and PDHOLD a bit for a list of words, the pad lagging the windows by lag bits."""
    bits, swing, reset, hold = [], [], [], []
    held = 0
    data = iter(prbs7(WORD_BITS * len(words)))
    for word in words:
        kind, level = word if isinstance(word, tuple) else (word, 0)
        amplitude = (strong, weak)[level]
        for index in range(WORD_BITS):
            in_reset = kind == "reset" and detector.RESET_BITS[0] <= index < detector.RESET_BITS[1]
            if in_reset:
                held = 0
            if kind in ("hold", "data") and index == 0:
                held = 1
            reset.append(int(in_reset))
            hold.append(held)
            if kind == "preamble":
                bits.append((1, 1, 0, 0)[index % 4])
            elif kind == "data":
                bits.append(next(data))
            else:
                bits.append(DARK)
            swing.append(amplitude if kind in ("preamble", "data") else 0.0)
    bits, swing = [DARK] * lag + bits, [0.0] * lag + swing
    return bits, swing, reset + [0] * lag, hold + hold[-1:] * lag


class FirstBurst(deck.Bench):
    """Both detectors, their followers and the subtractor with its load, through the channel, over a word sequence."""

    def simulate(self, name, words, lag, weak, half=False, switch=None, step=detector.STEP):
        bit = UI * (2 if half else 1)
        symbols = 2 if half else 1
        bits, swing, reset, hold = expand(words, weak, STRONG_MVPP / 1e3, lag)
        start = 2 * UI
        expanded = [value for value in bits for _ in range(symbols)]
        amplitudes = [value for value in swing for _ in range(symbols)]
        times, values = source_pwl(expanded, amplitudes, start)
        reset_times, reset_levels = detector.control_pwl(reset, bit, start)
        hold_times, hold_levels = detector.control_pwl(hold, bit, start)
        vdd, cells = self.setting["vdd"], self.cells
        codes = {f"D{index}": (deck.DAC_ZERO >> index) & 1 for index in range(8)}
        lines = [f"Vemf emf 0 {deck.pwl(times, values)}", "xtia emf tia_out tia", "xchannel tia_out pad channel",
                 f"Vpdrst_src pdrst_src 0 {deck.pwl(reset_times, [level * vdd for level in reset_levels])}",
                 f"Vpdhold_src pdhold_src 0 {deck.pwl(hold_times, [level * vdd for level in hold_levels])}",
                 "xpdrst_drv pdrst_src pdrst vddb 0 bench_buffer", "xpdhold_drv pdhold_src pdhold vddb 0 bench_buffer",
                 *deck.static_inputs(codes | {"IDLE": 0} | ({"HALF": int(half)} if switch is None else {})),
                 deck.instance(cells, "xbias", "bias", {"ibias": "ibias"}),
                 deck.instance(cells, "xfe", "frontend", {"pad": "pad", "vtt": "vtt", "pdrst": "pdrst",
                                                            "pdhold": "pdhold", "outp": "subp", "outn": "subn"}
                                 | {f"d{index}": f"d{index}" for index in range(8)}),
                 deck.instance(cells, "xctle", "ctle", {"inp": "subp", "inn": "subn", "outp": "ctlp", "outn": "ctln"}),
                 f".save {' '.join(SAVED)}",
                 f".tran 1p {start + len(bits) * bit + 0.5e-9:.4e} 0 {step:.0e} uic", ".control", "run",
                 "set wr_singlescale", "set wr_vecnames", f"wrdata {name}.txt {' '.join(SAVED)}", ".endc"]
        if switch is not None:
            # HALF written between bursts, with a real edge through a bench driver
            instant = start + switch * WORD_BITS * bit
            lines[:0] = [f"VHALF_src half_src 0 PWL(0 0 {instant:.4e} 0 {instant + 20e-12:.4e} {vdd})",
                         "xHALF_drv half_src half vddb 0 bench_buffer"]
        try:
            self.run(name, "detectors over a word sequence", lines)
        except spice.SpiceError as error:
            raise FirstBurstError(f"{name}: the run failed ({error})") from None
        return self.table(name), start, bit

    def figures(self, name, words, lag, weak, half=False, switch=None):
        step = FINE_STEP if half or switch is not None else detector.STEP
        table, start, bit = self.simulate(name, words, lag, weak, half, switch, step)
        time, pad = table["time"], table["v(pad)"]
        kinds = [word[0] if isinstance(word, tuple) else word for word in words]
        word = WORD_BITS * bit

        def state(instant):
            return {probe: float(measure.sample(time, table[f"v(xfe.{probe})"], [instant])[0]) for probe in PROBES}

        # dark reference, held as the lane takes it
        dark_word = kinds.index("hold")
        dark_hold = start + dark_word * word
        dark = state(dark_hold + 300e-12)
        dark_level = float(np.mean(measure.sample(time, pad, np.linspace(dark_hold + 50e-12, dark_hold + word, 50))))
        dark_null = lanedeck.pad_null(self.setting, self.text, self.folder, f"{name}_null_dark", dark["top"], dark["bot"],
                                  deck.DAC_ZERO)
        found = {"dark": dark, "bursts": []}
        for number, kind in enumerate(kinds):
            if kind != "preamble":
                continue
            preamble_start = start + number * word + lag * bit
            data_start = preamble_start + word
            later = [index for index in range(number + 1, len(kinds)) if kinds[index] == "data"]
            held = state(start + later[0] * word + 300e-12)
            window = np.linspace(preamble_start + 4 * bit, data_start, 120, endpoint=False) + 60e-12
            mid = float(np.mean(measure.sample(time, pad, window)))
            levels = measure.sample(time, pad, np.linspace(data_start, data_start + 2 * word, 640, endpoint=False))
            swing = float(levels.max() - levels.min())
            null = lanedeck.pad_null(self.setting, self.text, self.folder, f"{name}_null_{number}", held["top"], held["bot"],
                                 deck.DAC_ZERO)
            found["bursts"].append({"word": number, "swing_mv": 1e3 * swing,
                                    "vth_error_pct": measure.threshold_error_pct(null, mid, dark_null, dark_level, swing),
                                    "mid": mid, "start": state(preamble_start), "held": held})
        return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m hohen_burst.firstburst")
    parser.add_argument("--corner", default="ss")
    parser.add_argument("--wire", type=float, default=1.0)
    parser.add_argument("--weak", type=float, default=80.0)
    parser.add_argument("--rate", type=float, default=10.0)
    parser.add_argument("--case", action="append", choices=sorted(CASES))
    parser.add_argument("--folder")
    parser.add_argument("--cells", help="a folder of trial cells")
    arguments = parser.parse_args(argv)
    setting = deck.settings(arguments)
    folder = Path(arguments.folder or deck.ROOT / "build" / "firstburst" / f"{setting['corner']}-rate{setting['rate']:g}")
    folder.mkdir(parents=True, exist_ok=True)
    results = {}
    try:
        bench = FirstBurst(setting, deck.lane_netlist(folder=arguments.cells), folder)
        for case in arguments.case or sorted(CASES):
            words, lag, switch = CASES[case]
            results[case] = bench.figures(case, words, lag, setting["weak_mvpp"] / 1e3, setting["rate"] == 5, switch)
    except (spice.SpiceError, measure.MeasureError, netlist.NetlistError, deck.DeckError, FirstBurstError) as error:
        print(f"firstburst: {error}", file=sys.stderr)
        return 1
    (folder / "firstburst.json").write_text(json.dumps(results, indent=1))
    for case, found in results.items():
        for burst in found["bursts"]:
            print(f"{case} word {burst['word']}: vth_error_pct = {burst['vth_error_pct']:.4g}, "
                  f"swing {burst['swing_mv']:.4g} mV")
    print(f"cpu_s = {deck.cpu_seconds():.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
