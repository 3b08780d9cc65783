#!/usr/bin/env python3
# =============================================================================
# flow_report.py  slack and route violations from the sequencer flow
# =============================================================================

import argparse
import json
import math
import os
import re
import sys

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
RUN = os.path.join("sky130hd", "sequencer", "base")


class ReportError(Exception):
    pass


def read_text(path):
    if not os.path.isfile(path):
        raise ReportError(f"no report {path}")
    with open(path) as handle:
        return handle.read()


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{where}: {text!r} is not a number")
    if not math.isfinite(value):
        raise ReportError(f"{where}: {text!r} is not finite")
    return value


# -----------------------------------------------------------------------------
# Slack of each corner
# -----------------------------------------------------------------------------
# The flow's own per-corner report holds one block for each corner and check,
# headed 'corner NAME CHECK', with one slack_only table of path groups.

def read_corner_slack(path, corners=CORNERS):
    """{(corner, check): worst slack in ns} over every path group."""
    sections = {}
    current = None
    for count, line in enumerate(read_text(path).splitlines(), 1):
        where = f"{path}:{count}"
        words = line.split()
        if not words or set(line.strip()) == {"-"}:
            continue
        if words[0] == "corner":
            if len(words) != 3 or words[2] not in CHECKS:
                raise ReportError(f"{where}: unreadable heading {line!r}")
            current = (words[1], words[2])
            if current in sections:
                raise ReportError(f"{where}: {current[0]} {current[1]} given twice")
            sections[current] = []
        elif words == ["Group", "Slack"]:
            if current is None:
                raise ReportError(f"{where}: table before any heading")
        elif len(words) == 2 and current is not None:
            sections[current].append(number(words[1], where))
        else:
            raise ReportError(f"{where}: unparsed line {line!r}")

    worst = {}
    for corner in corners:
        for check in CHECKS:
            slacks = sections.get((corner, check))
            if not slacks:
                raise ReportError(f"{path}: no {check} slack at corner {corner}")
            worst[(corner, check)] = min(slacks)
    return worst


# -----------------------------------------------------------------------------
# Route violations
# -----------------------------------------------------------------------------
# The detailed router writes one 'violation type:' entry per violation, and an
# empty report when clean, so its count is checked against its metrics.

def read_route_violations(drc_path, metrics_path):
    text = read_text(drc_path)
    entries = len(re.findall(r"^\s*violation type:", text, re.MULTILINE))
    if text.strip() and not entries:
        raise ReportError(f"{drc_path}: no violation entry in a report that is not empty")
    try:
        metrics = json.loads(read_text(metrics_path))
    except json.JSONDecodeError as error:
        raise ReportError(f"{metrics_path}: {error}")
    key = "detailedroute__route__drc_errors"
    if not isinstance(metrics, dict) or key not in metrics:
        raise ReportError(f"{metrics_path}: no {key}")
    counted = metrics[key]
    if not isinstance(counted, int) or isinstance(counted, bool):
        raise ReportError(f"{metrics_path}: {key} is {counted!r}")
    if counted != entries:
        raise ReportError(f"{drc_path} lists {entries} violations, {metrics_path} {counted}")
    return counted


# -----------------------------------------------------------------------------
# Layout summary
# -----------------------------------------------------------------------------

def read_layout(metrics_path):
    try:
        metrics = json.loads(read_text(metrics_path))
    except json.JSONDecodeError as error:
        raise ReportError(f"{metrics_path}: {error}")
    keys = {
        "die area (um2)": "finish__design__die__area",
        "core area (um2)": "finish__design__core__area",
        "cell area (um2)": "finish__design__instance__area__stdcell",
        "cells": "finish__design__instance__count__stdcell",
        "fill cells": "finish__design__instance__count__class:fill_cell",
        "tap cells": "finish__design__instance__count__class:tap_cell",
    }
    missing = [key for key in keys.values() if key not in metrics]
    if missing:
        raise ReportError(f"{metrics_path}: no {', '.join(missing)}")
    return {label: metrics[key] for label, key in keys.items()}


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def figures(work):
    reports = os.path.join(work, "reports", RUN)
    logs = os.path.join(work, "logs", RUN)
    slack = read_corner_slack(os.path.join(reports, "6_corner_slack.rpt"))
    return {
        "setup_slack_ns": min(slack[(corner, "setup")] for corner in CORNERS),
        "hold_slack_ns": min(slack[(corner, "hold")] for corner in CORNERS),
        "route_violations": read_route_violations(os.path.join(reports, "5_route_drc.rpt"),
                                                  os.path.join(logs, "5_2_route.json")),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of the sequencer flow.")
    parser.add_argument("work", help="WORK_HOME of the flow")
    parser.add_argument("--layout", action="store_true",
                        help="print the routed area and cell count instead")
    args = parser.parse_args(argv)
    try:
        if args.layout:
            for label, value in read_layout(os.path.join(args.work, "logs", RUN,
                                                         "6_report.json")).items():
                print(f"{label:<18}{value}")
            return 0
        values = figures(args.work)
    except ReportError as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
