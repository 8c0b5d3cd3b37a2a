from pathlib import Path

import pytest

from secband_vco import flow_reports

CASES = Path(__file__).resolve().parent / "cases"

# tests/cases/flow_sta_slow.txt: the end of a slow-corner session of flow/sta.tcl
SLOW_SETUP_TEXT = "0.6250"
SLOW_SETUP = 0.625
SLOW_HOLD = 0.1611
SLOW_CELLS = 831


# DRC report of the detailed router

def test_drc_report_known_count():
    assert flow_reports.drc_violations((CASES / "flow_drc_two.rpt").read_text()) == 2


def test_empty_drc_report_is_clean():
    assert flow_reports.drc_violations("") == 0


@pytest.mark.parametrize("garble", [
    lambda text: text.replace("bbox = (137.3900, 65.4450)", "bbox = (137.3900 65.4450)", 1),  # broken box
    lambda text: "\n".join(text.splitlines()[:-1]),  # ends inside a violation
    lambda text: text.replace("violation type:", "violation:", 1),  # unknown line
    lambda text: "Number of violations = 0\n",  # a log, not a report
])
def test_garbled_drc_report_fails(garble):
    with pytest.raises(ValueError):
        flow_reports.drc_violations(garble((CASES / "flow_drc_two.rpt").read_text()))


# routing log: last iteration and the antenna check

def test_route_log_known_answers():
    log = (CASES / "flow_route_tail.txt").read_text()
    # iteration 27 left 2, the last one 0
    assert flow_reports.route_violations(log) == 0
    assert flow_reports.antenna_violations(log) == (0, 0)


def test_antenna_counts_are_the_last_check():
    log = (CASES / "flow_route_tail.txt").read_text()
    log += "[INFO ANT-0002] Found 2 net violations.\n[INFO ANT-0001] Found 5 pin violations.\n"
    assert flow_reports.antenna_violations(log) == (2, 5)


def test_route_log_without_antenna_check_fails():
    log = (CASES / "flow_route_tail.txt").read_text()
    cut = log[:log.index("[INFO ANT-0002]")]
    assert flow_reports.route_violations(cut) == 0
    with pytest.raises(ValueError):
        flow_reports.antenna_violations(cut)
    with pytest.raises(ValueError):
        flow_reports.route_violations(cut.replace("Number of violations", "Number of faults"))


# timing session of flow/sta.tcl

def test_sta_figures_known_answers():
    found = flow_reports.sta_figures((CASES / "flow_sta_slow.txt").read_text(), "slow")
    assert found["setup_slack_ns"] == pytest.approx(SLOW_SETUP)
    assert found["hold_slack_ns"] == pytest.approx(SLOW_HOLD)
    assert found["cells"] == SLOW_CELLS
    assert set(found) == set(flow_reports.STA_FIGURES)


def test_sta_figures_of_another_corner_are_not_taken():
    with pytest.raises(ValueError):
        flow_reports.sta_figures((CASES / "flow_sta_slow.txt").read_text(), "fast")


@pytest.mark.parametrize("garble", [
    lambda text: text.replace("sta slow done = 1", ""),  # session stopped early
    lambda text: text.replace("sta slow hold_slack_ns", "sta slow hold_slack"),  # a figure missing
    lambda text: text.replace(f"setup_slack_ns = {SLOW_SETUP_TEXT}", "setup_slack_ns = INF"),  # not finite
    lambda text: text.replace(f"setup_slack_ns = {SLOW_SETUP_TEXT}", "setup_slack_ns = 1.2.3"),  # not a number
])
def test_garbled_sta_log_fails(garble):
    with pytest.raises(ValueError):
        flow_reports.sta_figures(garble((CASES / "flow_sta_slow.txt").read_text()), "slow")
