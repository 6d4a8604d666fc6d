import os
import shutil
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
import pytest

from meas import flow
from meas.flow import FlowReportError, route_violations, worst_slacks

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "flow")


def case(name):
    return os.path.join(CASES, name)


def test_route_known_count():
    assert route_violations(case("drc_3.rpt"), case("route_3.log")) == 3


def test_route_clean_after_the_router_finished():
    assert route_violations(case("drc_clean.rpt"), case("route_0.log")) == 0


def test_route_clean_report_of_an_unfinished_router_fails():
    with pytest.raises(FlowReportError, match="did not finish"):
        route_violations(case("drc_clean.rpt"), case("route_unfinished.log"))


def test_route_report_and_log_must_agree():
    with pytest.raises(FlowReportError, match="lists 0 violations"):
        route_violations(case("drc_clean.rpt"), case("route_3.log"))


def test_route_garbled_line_fails():
    with pytest.raises(FlowReportError, match="cannot read"):
        route_violations(case("drc_garbled.rpt"), case("route_3.log"))


def test_route_missing_report_fails():
    with pytest.raises(FlowReportError, match="missing"):
        route_violations(case("no_such.rpt"), case("route_0.log"))


def test_slack_known_answer_reads_only_the_constrained_sections():
    # the unconstrained section below them holds -9.99, which must not be read
    assert worst_slacks(case("finish_known.rpt")) == (1.79, 0.12)


def test_slack_slow_corner_worse():
    assert worst_slacks(case("finish_slow_worse.rpt")) == (1.25, 0.21)


def test_slack_fast_corner_worse():
    assert worst_slacks(case("finish_fast_worse.rpt")) == (0.87, 0.08)


def test_negative_slack_stays_negative():
    setup, hold = worst_slacks(case("finish_violated.rpt"))
    assert setup == -0.42
    # printed as -0.00 but violated: kept below zero, within the printed digit
    assert -0.01 < hold < 0


def test_garbled_slack_fails():
    with pytest.raises(FlowReportError, match="cannot read"):
        worst_slacks(case("finish_garbled.rpt"))


def test_missing_report_fails():
    with pytest.raises(FlowReportError, match="missing"):
        worst_slacks(case("no_such.rpt"))


def test_report_without_the_flow_corners_fails(tmp_path):
    text = open(case("finish_known.rpt")).read().replace("Corner: slow", "Corner: default")
    (tmp_path / "6_finish.rpt").write_text(text)
    with pytest.raises(FlowReportError, match="Corner: default"):
        worst_slacks(str(tmp_path / "6_finish.rpt"))


def test_report_without_paths_fails(tmp_path):
    text = open(case("finish_known.rpt")).read()
    head, _, tail = text.partition("finish report_checks -path_delay max")
    body_end = tail.index("=====")
    (tmp_path / "6_finish.rpt").write_text(
        head + "finish report_checks -path_delay max\n---\nNo paths found.\n\n" + tail[body_end:]
    )
    with pytest.raises(FlowReportError, match="no paths"):
        worst_slacks(str(tmp_path / "6_finish.rpt"))


def flow_tree(root, drc, log, finish):
    reports = root.joinpath("reports", *flow.FLOW_PATH)
    logs = root.joinpath("logs", *flow.FLOW_PATH)
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    shutil.copy(case(drc), reports / "5_route_drc.rpt")
    shutil.copy(case(log), logs / "5_2_route.log")
    if finish:
        shutil.copy(case(finish), reports / "6_finish.rpt")


def test_main_prints_the_figures(tmp_path, capsys):
    flow_tree(tmp_path, "drc_3.rpt", "route_3.log", "finish_violated.rpt")
    assert flow.main([str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines == ["route_violations = 3", "setup_slack_ns = -0.42", "hold_slack_ns = -0.005"]


def test_main_fails_without_the_final_report(tmp_path, capsys):
    flow_tree(tmp_path, "drc_clean.rpt", "route_0.log", None)
    assert flow.main([str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""
