# ---------------------------------------------------------------------------
# phasedeck.py  slicer sampling instant against the eye centre
# ---------------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

import numpy as np

from . import deck, lanedeck, measure, netlist, spice
from .stimulus import UI, source_pwl

# ---- constants ----------------------------------------------------------------------------------

SWING              = 0.4
BITS               = 72
SETTLE_BITS        = 24
SAVED              = ["v(xlane.limp)", "v(xlane.limn)", "v(xlane.cke)", "v(xlane.cko)", "v(pad)"]


class PhaseError(deck.DeckError):
    pass


def alternating_deck(setting, text, phase):
    """The whole lane on alternating bits at 400 mVpp, the pad grid placed phase after a bench clock edge."""
    # The detectors track without reset or hold, so the threshold need not sit at mid-level. With alternating bits
    # that moves the rising and falling crossings by equal amounts in opposite directions, and the centre stays.
    bit = lanedeck.bit_time(setting)
    symbols = int(round(bit / UI))
    start = deck.CLOCK_START + 4 * bit + phase
    levels = [index % 2 for index in range(BITS)]
    times, values = source_pwl(np.repeat(levels, symbols), [SWING] * (BITS * symbols), start)
    stop = start + BITS * bit
    body = [*deck.supplies(), *deck.clocks(2 * bit), *deck.power_on_reset(),
            f"Vemf emf 0 {deck.pwl(times, values)}", "xtia emf tia_out tia", "xchannel tia_out pad channel",
            *deck.static_inputs({"IDLE": 0, "HALF": lanedeck.half(setting), "PDRSTREQ": 0, "PDHOLDREQ": 0, "SLIP": 0}
                                | deck.code_bits(deck.DAC_ZERO, deck.TRIM_ZERO, deck.TRIM_ZERO)),
            "xlane " + " ".join(lanedeck.PINS) + " lane",
            *netlist.wire_lines([pin for pin in lanedeck.PINS if pin not in netlist.GROUND], prefix="top"),
            f".save {' '.join(SAVED)}",
            f".tran 1p {stop:.4e} 0 {lanedeck.FINE_STEP:.0e} uic", ".control", "run", "set wr_singlescale",
            "set wr_vecnames", f"wrdata phases.txt {' '.join(SAVED)}", ".endc"]
    source = "\n".join(["* hohen-burst sampling phase", deck.header(setting), text, deck.bench_includes(),
                        f".param wirefac={setting['wirefac']}", *body, ".end", ""])
    return source, start


def offset_of(table, start, bit, vdd):
    """Sampling offset and eye opening at the limiter output over the settled alternating bits, in seconds."""
    time = table["time"]
    value = table["v(xlane.limp)"] - table["v(xlane.limn)"]
    instants = np.sort(np.concatenate([measure.crossings(time, table[f"v(xlane.{clock})"], vdd / 2)
                                       for clock in ("cke", "cko")]))
    first, last = start + SETTLE_BITS * bit, time[-1] - 2 * bit
    instants = instants[(instants > first) & (instants < last)]
    if len(instants) < 8:
        raise PhaseError("too few sampling instants after the detectors settle")

    # the bit that each instant decides, from the decisions' own latency against the pattern
    pattern = np.arange(BITS + 40) % 2
    values = measure.sample(time, value, instants)
    latency = measure.bit_latency(instants, values, pattern, start, bit=bit)
    index = np.floor((instants - start) / bit).astype(int) - latency
    return measure.sampling_offset(time, value, instants, pattern[index], bit)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m hohen_burst.phasedeck")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--wire", type=float, default=1.0)
    parser.add_argument("--weak", type=float, default=80.0)
    parser.add_argument("--rate", type=float, default=10.0)
    parser.add_argument("--phase", type=float, help="pad grid after a bench clock edge in ps, the lane's by default")
    parser.add_argument("--folder")
    arguments = parser.parse_args(argv)
    setting = deck.settings(arguments)
    folder = Path(arguments.folder or deck.ROOT / "build" / "phase" / f"{setting['corner']}-rate{setting['rate']:g}")
    try:
        bit = lanedeck.bit_time(setting)
        phase = (lanedeck.DATA_PHASE if bit == UI else lanedeck.DATA_PHASE_HALF) if arguments.phase is None \
            else 1e-12 * arguments.phase
        source, start = alternating_deck(setting, deck.lane_netlist(), phase)
        spice.run(source, folder, "phases", timeout=None)
        offset, width = offset_of(spice.read_table(folder / "phases.txt"), start, bit, setting["vdd"])
    except (spice.SpiceError, measure.MeasureError, netlist.NetlistError, deck.DeckError) as error:
        print(f"phasedeck: {error}", file=sys.stderr)
        return 1
    print(f"data_phase_ps = {1e12 * phase:.6g}")
    print(f"sampling_offset_ps = {1e12 * offset:.6g}")
    print(f"eye_open_ps = {1e12 * width:.6g}")
    print(f"cpu_s = {deck.cpu_seconds():.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
