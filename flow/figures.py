#!/usr/bin/env python3
"""Routing violations and worst slack (setup, hold and clock pulse width) of the routed control logic,
from the flow's reports."""

import argparse
import json
import math
import re
import sys
from pathlib import Path

ROUTE_KEY = "detailedroute__route__drc_errors"
WORST = re.compile(r"^worst slack (max|min) (\S+)\s*$")
PULSE_CHECK = "Check: sequential_clock_pulse_width"
SLACK = re.compile(r"^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$")


class ReportError(Exception):
    pass


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}")


def route_violations(path):
    try:
        metrics = json.loads(read(path))
    except json.JSONDecodeError as error:
        raise ReportError(f"{path} is not JSON: {error.msg}")
    if not isinstance(metrics, dict) or ROUTE_KEY not in metrics:
        raise ReportError(f"{path} has no {ROUTE_KEY}")
    value = metrics[ROUTE_KEY]
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise ReportError(f"{path}: {ROUTE_KEY} is {value!r}, not a count")
    return value


def pulse_slack(path, lines):
    """Slack of the worst clock pulse-width check, from report_check_types -verbose."""
    starts = [number for number, line in enumerate(lines) if line.strip() == PULSE_CHECK]
    if not starts:
        raise ReportError(f"{path} has no pulse-width check")
    if len(starts) > 1:
        raise ReportError(f"{path} line {starts[1] + 1}: a second pulse-width check")
    for number in range(starts[0] + 1, len(lines)):
        match = SLACK.match(lines[number])
        if match:
            try:
                value = float(match.group(1))
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                raise ReportError(f"{path} line {number + 1}: pulse-width slack '{match.group(1)}' is not a number")
            return value
    raise ReportError(f"{path}: the pulse-width check has no slack")


def worst_slack(path):
    """Worst of setup, hold and pulse-width slack in ns, with each of them."""
    text = read(path)
    lines = text.splitlines()

    # check_setup heads the report: an unclocked or unconstrained point leaves a slack that means nothing
    warnings = [line for line in lines if line.startswith("Warning:")]
    if warnings:
        raise ReportError(f"{path}: {warnings[0]}")

    found = {}
    for number, line in enumerate(lines, 1):
        match = WORST.match(line)
        if not match:
            continue
        kind, field = match.groups()
        if kind in found:
            raise ReportError(f"{path} line {number}: a second worst {kind} slack")
        try:
            value = float(field)
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise ReportError(f"{path} line {number}: worst {kind} slack '{field}' is not a number")
        found[kind] = value

    missing = [kind for kind in ("max", "min") if kind not in found]
    if missing:
        raise ReportError(f"{path} has no worst {' or '.join(missing)} slack")
    pulse = pulse_slack(path, lines)
    return min(found["max"], found["min"], pulse), found["max"], found["min"], pulse


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--route", required=True, help="metrics of the detailed router (JSON)")
    parser.add_argument("--slow", required=True, help="timing report at the slow library corner")
    parser.add_argument("--fast", required=True, help="timing report at the fast library corner")
    options = parser.parse_args()

    try:
        violations = route_violations(options.route)
        slow = worst_slack(options.slow)[0]
        fast = worst_slack(options.fast)[0]
    except ReportError as error:
        sys.exit(f"figures.py: {error}")

    print(f"route_violations = {violations}")
    print(f"slack_slow_ns = {slow:.4f}")
    print(f"slack_fast_ns = {fast:.4f}")


if __name__ == "__main__":
    main()
