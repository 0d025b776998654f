# ---------------------------------------------------------------------------
# test_flow.py  flow bench readers on report excerpts
# ---------------------------------------------------------------------------
from pathlib import Path

import pytest

from hohen_burst import flow

CASES = Path(__file__).resolve().parent / "cases"


def timing_text():
    return (CASES / "flow_timing.rpt").read_text()


def swap_corners(text):
    return text.replace("slow", "@").replace("fast", "slow").replace("@", "fast")


# ---- timing --------------------------------------------------------------------------------------

def test_timing_report_reads_each_corner_and_request():
    slack, requests = flow.read_timing(timing_text())
    assert slack == {"setup": {"slow": 112.4, "fast": 640.2}, "hold": {"slow": 35.1, "fast": 12.7}}
    assert requests["slip"] == (190.25, 600.0)
    assert requests["pdrstreq"] == (180.5, 1200.0)


def test_figures_take_the_worst_corner_in_both_orders():
    for text, setup, hold in ((timing_text(), 0.1124, 0.0127),
                              (swap_corners(timing_text()), 0.1124, 0.0127),
                              ("\n".join(reversed(timing_text().splitlines())), 0.1124, 0.0127)):
        slack, _ = flow.read_timing(text)
        assert min(slack["setup"].values()) / 1000 == pytest.approx(setup)
        assert min(slack["hold"].values()) / 1000 == pytest.approx(hold)
    slack, _ = flow.read_timing(swap_corners(timing_text()))
    assert slack["hold"]["slow"] == 12.7 and slack["setup"]["fast"] == 112.4


def test_negative_slack_keeps_its_sign():
    slack, _ = flow.read_timing(timing_text().replace("hold_slack_ps fast 12.70", "hold_slack_ps fast -4.25"))
    assert min(slack["hold"].values()) == -4.25


def test_tightest_request_is_the_least_budget_left_not_the_latest():
    _, requests = flow.read_timing(timing_text())
    assert flow.tightest_request(requests) == ("slip", 190.25, 600.0)
    requests["pdholdreq"] = (1150.0, 1200.0)
    assert flow.tightest_request(requests) == ("pdholdreq", 1150.0, 1200.0)


@pytest.mark.parametrize("damage", [
    lambda text: text.replace("hold_slack_ps fast 12.70\n", ""),
    lambda text: text.replace("request slip clock_to_output_ps 190.25 budget_ps 600.00\n", ""),
    lambda text: text.replace("setup_slack_ps slow 112.40", "setup_slack_ps slow nan"),
    lambda text: text.replace("setup_slack_ps fast", "setup_slack_ps typical"),
    lambda text: text + "Error: no path to slip\n",
    lambda text: "",
])
def test_garbled_or_short_timing_report_fails(damage):
    with pytest.raises(flow.FlowError):
        flow.read_timing(damage(timing_text()))


# ---- routing violations --------------------------------------------------------------------------

def test_violations_are_the_last_count_and_match_the_report():
    log = (CASES / "flow_route.log").read_text()
    assert flow.read_violations(log, "") == 0
    dirty = log + "[INFO DRT-0199]   Number of violations = 2.\n"
    report = (CASES / "flow_route_drc.rpt").read_text()
    assert flow.read_violations(dirty, report) == 2


def test_violation_count_and_report_that_disagree_fail():
    log = (CASES / "flow_route.log").read_text()
    with pytest.raises(flow.FlowError):
        flow.read_violations(log, (CASES / "flow_route_drc.rpt").read_text())


def test_route_log_without_a_count_or_a_report_fails():
    with pytest.raises(flow.FlowError):
        flow.read_violations("[INFO DRT-0198] Complete detail routing.\n", "")
    with pytest.raises(flow.FlowError):
        flow.read_violations((CASES / "flow_route.log").read_text(), None)


# ---- run folder ----------------------------------------------------------------------------------

def test_missing_report_in_a_run_folder_fails(tmp_path):
    (tmp_path / "timing.rpt").write_text(timing_text())
    with pytest.raises(flow.FlowError, match="missing"):
        flow.figures(tmp_path)


def test_run_folder_gives_every_figure(tmp_path):
    (tmp_path / "timing.rpt").write_text(timing_text())
    for path, case in ((flow.ROUTE_LOG, "flow_route.log"), (flow.ROUTE_DRC, None)):
        (tmp_path / path).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / path).write_text((CASES / case).read_text() if case else "")
    found, _, _, port = flow.figures(tmp_path)
    assert port == "slip"
    assert found == pytest.approx({"setup_slack_ns": 0.1124, "hold_slack_ns": 0.0127, "drc_violations": 0,
                                   "request_clock_to_output_ns": 0.19025, "request_budget_ns": 0.6})
