"""Flow report parsing tests"""

import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import flow  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


# corner reports

def test_known_slow_report():
    setup, hold = flow.corner_slacks(case("corner_slow.rpt"), "slow")
    assert setup == pytest.approx(0.3261, abs=1e-6)
    assert hold == pytest.approx(0.6445, abs=1e-6)


@pytest.mark.parametrize("name", ["corner_fast_worst_first.rpt", "corner_fast_worst_last.rpt"])
def test_worst_path_in_either_order(name):
    setup, hold = flow.corner_slacks(case(name), "fast")
    assert setup == pytest.approx(-0.1520, abs=1e-6)
    assert hold == pytest.approx(0.0310, abs=1e-6)


def test_report_of_another_corner_fails():
    with pytest.raises(flow.ReportError, match="fast corner"):
        flow.corner_slacks(case("corner_slow.rpt"), "fast")


def test_missing_hold_section_fails():
    with pytest.raises(flow.ReportError, match="worst slack min"):
        flow.corner_slacks(case("corner_no_hold.rpt"), "slow")


def test_missing_hold_paths_fail():
    text = case("corner_no_hold.rpt") + "worst slack min 0.6445\n"
    with pytest.raises(flow.ReportError, match="no min path"):
        flow.corner_slacks(text, "slow")


def test_garbled_worst_slack_fails():
    with pytest.raises(flow.ReportError, match="unparsed slack line"):
        flow.corner_slacks(case("corner_garbled.rpt"), "slow")


def test_garbled_path_slack_fails():
    text = case("corner_slow.rpt").replace("0.4193   slack", "0.4l93   slack")
    with pytest.raises(flow.ReportError, match="unparsed path slack"):
        flow.corner_slacks(text, "slow")


def test_swapped_sign_fails():
    text = case("corner_slow.rpt").replace("0.3261   slack (MET)", "-0.3261   slack (MET)")
    with pytest.raises(flow.ReportError, match="disagree"):
        flow.corner_slacks(text, "slow")


def test_worst_line_against_paths_fails():
    text = case("corner_slow.rpt").replace("worst slack max 0.3261", "worst slack max 0.6522")
    with pytest.raises(flow.ReportError, match="differs"):
        flow.corner_slacks(text, "slow")


def test_infinite_worst_slack_fails():
    text = case("corner_slow.rpt").replace("worst slack min 0.6445", "worst slack min INF")
    with pytest.raises(flow.ReportError, match="unparsed slack line"):
        flow.corner_slacks(text, "slow")


# route log and DRC report

def test_clean_route_takes_last_iteration():
    assert flow.route_counts(case("route_clean.log")) == (0, 0)


def test_rerouted_block_takes_last_counts():
    assert flow.route_counts(case("route_antenna_repair.log")) == (3, 1)


def test_antenna_check_before_last_route_fails():
    with pytest.raises(flow.ReportError, match="no antenna check"):
        flow.route_counts(case("route_no_antenna.log"))


def test_garbled_violation_count_fails():
    with pytest.raises(flow.ReportError, match="unparsed route line"):
        flow.route_counts(case("route_garbled.log"))


def test_empty_route_log_fails():
    with pytest.raises(flow.ReportError, match="no detailed-route violation count"):
        flow.route_counts("")


def test_drc_markers():
    assert flow.drc_markers(case("route_drc_three.rpt")) == 3
    assert flow.drc_markers("") == 0


# whole run folder

def run_folder(root, route_log, drc_report, fast_report):
    logs = root / "logs" / flow.STAGE_PATH
    reports = root / "reports" / flow.STAGE_PATH
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    shutil.copy(CASES / route_log, logs / "5_2_route.log")
    if drc_report:
        shutil.copy(CASES / drc_report, reports / "5_route_drc.rpt")
    else:
        (reports / "5_route_drc.rpt").write_text("")
    shutil.copy(CASES / "corner_slow.rpt", reports / "corner_slow.rpt")
    if fast_report:
        shutil.copy(CASES / fast_report, reports / "corner_fast.rpt")
    return root


def test_run_folder_figures(tmp_path):
    work = run_folder(tmp_path, "route_antenna_repair.log", "route_drc_three.rpt",
                      "corner_fast_worst_last.rpt")
    figures = flow.flow_figures(work)
    assert figures["route_violations"] == 4
    assert figures["setup_slack_slow_ns"] == pytest.approx(0.3261, abs=1e-6)
    assert figures["hold_slack_slow_ns"] == pytest.approx(0.6445, abs=1e-6)
    assert figures["setup_slack_fast_ns"] == pytest.approx(-0.1520, abs=1e-6)
    assert figures["hold_slack_fast_ns"] == pytest.approx(0.0310, abs=1e-6)


def test_drc_report_against_log_fails(tmp_path):
    work = run_folder(tmp_path, "route_antenna_repair.log", None, "corner_fast_worst_last.rpt")
    with pytest.raises(flow.ReportError, match="DRC report lists 0"):
        flow.flow_figures(work)


def test_missing_corner_report_fails(tmp_path):
    work = run_folder(tmp_path, "route_clean.log", None, None)
    with pytest.raises(flow.ReportError, match="corner_fast.rpt is missing"):
        flow.flow_figures(work)
