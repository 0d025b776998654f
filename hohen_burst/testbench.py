# ---------------------------------------------------------------------------
# testbench.py  block testbenches at a locked corner or crossing
# ---------------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

from . import deck, spice

# ---- constants ----------------------------------------------------------------------------------

FOLDER             = deck.ROOT / "bench" / "blocks"
HEADER             = "header.sp"
OVERRIDES          = ("temp", "vdd", "rfac", "cfac")
LOG_NOISE          = ("Warning: Model issue", "  .model", "unrecognized parameter")


class TestbenchError(deck.DeckError):
    pass


# ---- corner and header --------------------------------------------------------------------------

def setting(corner, **overrides):
    """A locked corner, with any of temperature, supply, rfac and cfac moved for a crossing."""
    entry = deck.corner(corner)
    found = {"corner": corner, "process": entry["process"], "temp": float(entry["temp"]), "vdd": float(entry["vdd"]),
             "rfac": float(entry["params"]["rfac"]), "cfac": float(entry["params"]["cfac"])}
    unknown = set(overrides) - set(OVERRIDES)
    if unknown:
        raise TestbenchError(f"no setting {', '.join(sorted(unknown))} to move")
    return found | {key: float(value) for key, value in overrides.items() if value is not None}


def label(found):
    """Folder name of a setting: the corner, then each value that differs from the locked corner."""
    locked = setting(found["corner"])
    moved = [f"{key}{found[key]:g}" for key in OVERRIDES if found[key] != locked[key]]
    return "-".join([found["corner"], *moved])


def write_header(found, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / HEADER
    path.write_text(f"* hohen-burst corner header, {label(found)}\n" + deck.corner_header(found))
    return path


def testbench(name):
    path = FOLDER / f"{name}_tb.sp"
    if not path.is_file():
        known = ", ".join(sorted(item.name[:-len("_tb.sp")] for item in FOLDER.glob("*_tb.sp")))
        raise TestbenchError(f"no testbench {name!r} (known: {known})")
    return path


# ---- run ----------------------------------------------------------------------------------------

def run(text, found, folder, name):
    """A testbench deck run in folder beside its corner header. The deck's relative includes are looked up from
    bench/blocks, as if it ran there."""
    write_header(found, folder)
    return spice.run(text, folder, name, timeout=None, search=[FOLDER])


def report(log):
    lines = [line for line in log.splitlines() if line.strip() and not line.startswith(LOG_NOISE)]
    if not spice.values(log):
        raise TestbenchError("the testbench printed no figure")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run a block testbench at a locked corner or a crossing of one.")
    parser.add_argument("bench", help="testbench name, such as clkbuf for bench/blocks/clkbuf_tb.sp")
    parser.add_argument("--corner", default="tt")
    for key in OVERRIDES:
        parser.add_argument(f"--{key}", type=float, help=f"{key} of a crossing, instead of the corner's own")
    parser.add_argument("--folder", help="run folder, build/blocks/<corner and crossing> unless given")
    arguments = parser.parse_args(argv)

    try:
        found = setting(arguments.corner, **{key: getattr(arguments, key) for key in OVERRIDES})
        folder = Path(arguments.folder or deck.ROOT / "build" / "blocks" / label(found))
        text = testbench(arguments.bench).read_text()
        before = deck.cpu_seconds()
        log = run(text, found, folder, f"{arguments.bench}_tb")
        print(report(log))
    except (spice.SpiceError, deck.DeckError) as error:
        print(f"testbench: {error}", file=sys.stderr)
        return 1
    print(f"cpu_s = {deck.cpu_seconds() - before:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
