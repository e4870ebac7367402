"""Flow figure tests"""

import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "flow"))

import figures  # noqa: E402
import run_flow  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "flow")
CORNERS = ("slow", "fast")


def case(name):
    return os.path.join(CASES, name)


def test_each_corner_slack_is_read():
    slack = figures.read_corner_slack(case("corner_slack.rpt"), CORNERS)
    assert slack == {("slow", "setup"): pytest.approx(0.5009), ("slow", "hold"): pytest.approx(0.8031),
                     ("fast", "setup"): pytest.approx(2.3262), ("fast", "hold"): pytest.approx(0.1967)}


def test_worst_setup_at_slow_and_hold_at_fast():
    slack = figures.read_corner_slack(case("corner_slack.rpt"), CORNERS)
    assert figures.worst_slack(slack, "setup") == (pytest.approx(0.5009), "slow")
    assert figures.worst_slack(slack, "hold") == (pytest.approx(0.1967), "fast")


def test_worst_setup_at_fast_and_hold_at_slow_with_fast_first():
    slack = figures.read_corner_slack(case("corner_slack_reversed.rpt"), CORNERS)
    assert figures.worst_slack(slack, "setup") == (pytest.approx(-0.1234), "fast")
    assert figures.worst_slack(slack, "hold") == (pytest.approx(0.0420), "slow")


def test_missing_corner_fails():
    with pytest.raises(figures.FlowReportError, match="no hold slack for corner fast"):
        figures.read_corner_slack(case("corner_slack_missing.rpt"), CORNERS)


def test_unexpected_corner_fails():
    with pytest.raises(figures.FlowReportError, match="unexpected corner fast"):
        figures.read_corner_slack(case("corner_slack.rpt"), ("slow",))


def test_garbled_slack_fails():
    with pytest.raises(figures.FlowReportError, match="not a number"):
        figures.read_corner_slack(case("corner_slack_garbled.rpt"), CORNERS)


def test_unconstrained_corner_fails():
    with pytest.raises(figures.FlowReportError, match="no constrained path"):
        figures.read_corner_slack(case("corner_slack_unconstrained.rpt"), CORNERS)


def test_unparsed_or_repeated_line_fails(tmp_path):
    report = tmp_path / "extra.rpt"
    report.write_text(open(case("corner_slack.rpt")).read() + "worst slack max 0.50\n")
    with pytest.raises(figures.FlowReportError, match="unparsed line"):
        figures.read_corner_slack(str(report), CORNERS)
    report.write_text(open(case("corner_slack.rpt")).read() + "fast hold 0.0100\n")
    with pytest.raises(figures.FlowReportError, match="given twice"):
        figures.read_corner_slack(str(report), CORNERS)


def test_missing_slack_report_fails(tmp_path):
    with pytest.raises(figures.FlowReportError, match="cannot be read"):
        figures.read_corner_slack(str(tmp_path / "6_corner_slack.rpt"), CORNERS)


def test_route_violations_are_the_final_count():
    assert figures.read_route_violations(case("route.json")) == 7


def test_route_report_without_count_fails():
    with pytest.raises(figures.FlowReportError, match="no metric detailedroute__route__drc_errors"):
        figures.read_route_violations(case("route_no_count.json"))


def test_garbled_route_report_fails():
    with pytest.raises(figures.FlowReportError, match="not valid JSON"):
        figures.read_route_violations(case("route_garbled.json"))


def test_route_count_that_is_no_number_fails():
    with pytest.raises(figures.FlowReportError, match="not a number"):
        figures.read_route_violations(case("route_not_count.json"))


def test_missing_route_report_fails(tmp_path):
    with pytest.raises(figures.FlowReportError, match="cannot be read"):
        figures.read_route_violations(str(tmp_path / "5_2_route.json"))


def test_work_folder_is_under_the_signoff_run_folder(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert run_flow.work_folder(None) == os.path.join(str(tmp_path), "flow")
    assert run_flow.work_folder("build/flow_other") == os.path.join(ROOT, "build", "flow_other")
    monkeypatch.delenv("SIGNOFF_DIR")
    assert run_flow.work_folder(None) == os.path.join(ROOT, "build", "flow")


def test_cores_are_the_usable_ones_up_to_two(monkeypatch):
    monkeypatch.setattr(run_flow.os, "sched_getaffinity", lambda pid: {3})
    assert run_flow.core_count() == 1
    monkeypatch.setattr(run_flow.os, "sched_getaffinity", lambda pid: {0, 1, 2, 3, 4, 5, 6, 7})
    assert run_flow.core_count() == 2
