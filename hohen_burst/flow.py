# ---------------------------------------------------------------------------
# flow.py  hb_ctrl through the stock OpenROAD flow, and its figures
# ---------------------------------------------------------------------------
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from .blocks import cpu_seconds

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "flow" / "run"
CORNERS = ("slow", "fast")
REQUESTS = ("pdrstreq", "pdholdreq", "slip")
RESULTS = Path("results") / "asap7" / "hb_ctrl" / "base"
ROUTE_LOG = Path("logs") / "asap7" / "hb_ctrl" / "base" / "5_2_route.log"
ROUTE_DRC = Path("reports") / "asap7" / "hb_ctrl" / "base" / "5_route_drc.rpt"


class FlowError(RuntimeError):
    pass


# ---- timing report -------------------------------------------------------------------------------

NUMBER = r"(-?\d+(?:\.\d+)?)"
SLACK_LINE = re.compile(rf"^(setup|hold)_slack_ps (\w+) {NUMBER}$")
REQUEST_LINE = re.compile(rf"^request (\w+) clock_to_output_ps {NUMBER} budget_ps {NUMBER}$")


def read_timing(text):
    """Slacks by check and corner, and each request's clock-to-output and budget, all in ps."""
    slack = {"setup": {}, "hold": {}}
    requests = {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        found = SLACK_LINE.match(line)
        if found and found.group(2) in CORNERS:
            slack[found.group(1)][found.group(2)] = float(found.group(3))
            continue
        found = REQUEST_LINE.match(line)
        if found and found.group(1) in REQUESTS:
            requests[found.group(1)] = (float(found.group(2)), float(found.group(3)))
            continue
        raise FlowError(f"timing report line {number} not understood: {line!r}")

    for check, corners in slack.items():
        missing = [corner for corner in CORNERS if corner not in corners]
        if missing:
            raise FlowError(f"timing report has no {check} slack at {', '.join(missing)}")
    missing = [port for port in REQUESTS if port not in requests]
    if missing:
        raise FlowError(f"timing report has no clock-to-output for {', '.join(missing)}")
    return slack, requests


def tightest_request(requests):
    """The request with the least budget left: (port, clock_to_output_ps, budget_ps)."""
    port = min(requests, key=lambda name: requests[name][1] - requests[name][0])
    return (port, *requests[port])


# ---- routing violations --------------------------------------------------------------------------

VIOLATIONS_LINE = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$")


def read_violations(log_text, drc_text):
    """Violations left by detailed routing: the log's last count, which the marker report must agree with."""
    counts = [int(found.group(1)) for found in map(VIOLATIONS_LINE.search, log_text.splitlines()) if found]
    if not counts:
        raise FlowError("the routing log has no violation count")
    if drc_text is None:
        raise FlowError("detailed routing wrote no violation report")
    markers = len(re.findall(r"^\s*violation type:", drc_text, flags=re.MULTILINE))
    if markers != counts[-1]:
        raise FlowError(f"the routing log counts {counts[-1]} violations and its report {markers}")
    return counts[-1]


# ---- run -----------------------------------------------------------------------------------------

def read_file(path, required=True):
    if not path.is_file():
        if required:
            raise FlowError(f"missing {path}")
        return None
    return path.read_text(errors="replace")


def figures(folder):
    slack, requests = read_timing(read_file(folder / "timing.rpt"))
    violations = read_violations(read_file(folder / ROUTE_LOG), read_file(folder / ROUTE_DRC, required=False))
    port, arrival, budget = tightest_request(requests)
    found = {
        "setup_slack_ns": min(slack["setup"].values()) / 1000,
        "hold_slack_ns": min(slack["hold"].values()) / 1000,
        "drc_violations": violations,
        "request_clock_to_output_ns": arrival / 1000,
        "request_budget_ns": budget / 1000,
    }
    return found, slack, requests, port


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m hohen_burst.flow")
    parser.add_argument("--folder", default=None, help="run folder (default $SIGNOFF_DIR/flow or build/flow)")
    parser.add_argument("--read", action="store_true", help="read the reports of the run already in the folder")
    arguments = parser.parse_args(argv)
    if arguments.folder:
        folder = Path(arguments.folder)
    elif os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"]) / "flow"
    else:
        folder = ROOT / "build" / "flow"

    try:
        if not arguments.read:
            done = subprocess.run([str(SCRIPT), str(folder)], cwd=ROOT)
            if done.returncode != 0:
                raise FlowError(f"flow/run stopped with exit code {done.returncode}")
        found, slack, requests, port = figures(folder)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    for corner in CORNERS:
        print(f"{corner}: setup {slack['setup'][corner]:.1f} ps, hold {slack['hold'][corner]:.1f} ps")
    for name, (arrival, budget) in requests.items():
        print(f"{name}: clock-to-output {arrival:.1f} ps at the slow corner against {budget:.1f} ps")
    print(f"tightest request: {port}")
    print(f"setup_slack_ns = {found['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {found['hold_slack_ns']:.4f}")
    print(f"drc_violations = {found['drc_violations']}")
    print(f"request_clock_to_output_ns = {found['request_clock_to_output_ns']:.4f}")
    print(f"request_budget_ns = {found['request_budget_ns']:.4f}")
    print(f"request_margin_ns = {found['request_budget_ns'] - found['request_clock_to_output_ns']:.4f}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
