# =============================================================================
# test_flow_report.py  known answers for the sequencer flow reader
# =============================================================================

import os
import shutil
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import flow_report  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    return os.path.join(CASES, name)


def work_tree(root, slack="flow_slack_known.rpt", drc="flow_drc_clean.rpt",
              route="flow_route_clean.json"):
    reports = os.path.join(root, "reports", flow_report.RUN)
    logs = os.path.join(root, "logs", flow_report.RUN)
    os.makedirs(reports)
    os.makedirs(logs)
    for name, folder, target in ((slack, reports, "6_corner_slack.rpt"),
                                 (drc, reports, "5_route_drc.rpt"),
                                 (route, logs, "5_2_route.json")):
        if name:
            shutil.copy(case(name), os.path.join(folder, target))
    return str(root)


# -----------------------------------------------------------------------------
# Slack
# -----------------------------------------------------------------------------

def test_known_report_gives_each_corner_its_worst_group():
    slack = flow_report.read_corner_slack(case("flow_slack_known.rpt"))
    assert slack[("slow", "setup")] == pytest.approx(17997.9805)
    assert slack[("slow", "hold")] == pytest.approx(0.8305)
    assert slack[("fast", "setup")] == pytest.approx(17999.3418)
    assert slack[("fast", "hold")] == pytest.approx(0.2633)


def test_worst_corner_is_picked_when_slow_is_worse(tmp_path):
    values = flow_report.figures(work_tree(tmp_path, slack="flow_slack_slow_worse.rpt"))
    assert values["setup_slack_ns"] == pytest.approx(-1.25)
    assert values["hold_slack_ns"] == pytest.approx(-0.04)


def test_worst_corner_is_picked_when_fast_is_worse(tmp_path):
    values = flow_report.figures(work_tree(tmp_path, slack="flow_slack_fast_worse.rpt"))
    assert values["setup_slack_ns"] == pytest.approx(2.0)
    assert values["hold_slack_ns"] == pytest.approx(0.05)


@pytest.mark.parametrize("name", ["flow_slack_missing_corner.rpt", "flow_slack_garbled.rpt",
                                  "flow_slack_no_paths.rpt", "no_such_report.rpt"])
def test_unusable_slack_report_fails(name):
    with pytest.raises(flow_report.ReportError):
        flow_report.read_corner_slack(case(name))


# -----------------------------------------------------------------------------
# Route violations
# -----------------------------------------------------------------------------

def test_clean_route_counts_zero():
    assert flow_report.read_route_violations(case("flow_drc_clean.rpt"),
                                             case("flow_route_clean.json")) == 0


def test_violations_are_counted():
    assert flow_report.read_route_violations(case("flow_drc_two.rpt"),
                                             case("flow_route_two.json")) == 2


@pytest.mark.parametrize("drc, route", [
    ("flow_drc_two.rpt", "flow_route_clean.json"),
    ("flow_drc_clean.rpt", "flow_route_two.json"),
    ("flow_drc_garbled.rpt", "flow_route_clean.json"),
    ("flow_drc_clean.rpt", "flow_route_no_count.json"),
    ("flow_drc_clean.rpt", "flow_slack_known.rpt"),
    ("no_such_report.rpt", "flow_route_clean.json"),
    ("flow_drc_clean.rpt", "no_such_metrics.json"),
])
def test_unusable_route_report_fails(drc, route):
    with pytest.raises(flow_report.ReportError):
        flow_report.read_route_violations(case(drc), case(route))


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def test_command_prints_exactly_three_figures(tmp_path, capsys):
    assert flow_report.main([work_tree(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines == ["setup_slack_ns = 17998", "hold_slack_ns = 0.2633", "route_violations = 0"]


@pytest.mark.parametrize("missing", ["slack", "drc", "route"])
def test_command_fails_on_a_missing_report(tmp_path, capsys, missing):
    assert flow_report.main([work_tree(tmp_path, **{missing: None})]) == 1
    assert " = " not in capsys.readouterr().out


def test_layout_summary_reads_area_and_count(tmp_path, capsys):
    logs = os.path.join(tmp_path, "logs", flow_report.RUN)
    os.makedirs(logs)
    shutil.copy(case("flow_finish.json"), os.path.join(logs, "6_report.json"))
    assert flow_report.main([str(tmp_path), "--layout"]) == 0
    out = capsys.readouterr().out
    assert "cells             48" in out
    assert "cell area (um2)   414.147" in out
    assert flow_report.main([str(tmp_path / "none"), "--layout"]) == 1
