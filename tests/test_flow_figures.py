import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

from printed import figures  # noqa: E402


def run(route="flow_route.json", slow="flow_timing_fast.rpt", fast="flow_timing_fast.rpt"):
    command = [sys.executable, str(ROOT / "flow" / "figures.py"),
               "--route", str(CASES / route), "--slow", str(CASES / slow), "--fast", str(CASES / fast)]
    return subprocess.run(command, capture_output=True, text=True)


# routed block, fast corner

def test_routed_report():
    result = run()
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"route_violations": 0,
                                      "slack_slow_ns": pytest.approx(0.1047, abs=1e-6),
                                      "slack_fast_ns": pytest.approx(0.1047, abs=1e-6)}


def test_route_violations_counted():
    result = run(route="flow_route_violations.json")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["route_violations"] == 4


# worst of setup, hold and clock pulse width, each corner from its own report

@pytest.mark.parametrize("slow, fast, slack_slow, slack_fast", [
    ("flow_timing_setup_worse.rpt", "flow_timing_hold_worse.rpt", 0.25, 0.04),
    ("flow_timing_hold_worse.rpt", "flow_timing_setup_worse.rpt", 0.04, 0.25),
    ("flow_timing_pulse_worse.rpt", "flow_timing_setup_worse.rpt", 0.02, 0.25),
    ("flow_timing_setup_worse.rpt", "flow_timing_pulse_worse.rpt", 0.25, 0.02),
])
def test_worst_of_setup_hold_and_pulse(slow, fast, slack_slow, slack_fast):
    result = run(slow=slow, fast=fast)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["slack_slow_ns"] == pytest.approx(slack_slow, abs=1e-6)
    assert values["slack_fast_ns"] == pytest.approx(slack_fast, abs=1e-6)


def test_negative_slack_is_printed():
    result = run(fast="flow_timing_negative.rpt")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["slack_fast_ns"] == pytest.approx(-0.31, abs=1e-6)


def test_violated_pulse_width_is_printed():
    result = run(fast="flow_timing_pulse_violated.rpt")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["slack_fast_ns"] == pytest.approx(-0.05, abs=1e-6)


# reports that must give no figure

@pytest.mark.parametrize("slow, says", [
    ("missing.rpt", "cannot read"),
    ("empty.txt", "no worst max or min slack"),
    ("flow_timing_truncated.rpt", "no worst min slack"),
    ("flow_timing_garbled.rpt", "'0.2x50' is not a number"),
    ("flow_timing_unclocked.rpt", "'INF' is not a number"),
    ("flow_timing_twice.rpt", "a second worst max slack"),
    ("flow_timing_unconstrained.rpt", "missing set_input_delay"),
    ("flow_timing_no_pulse.rpt", "has no pulse-width check"),
    ("flow_timing_pulse_garbled.rpt", "pulse-width slack 'O.3288' is not a number"),
    ("flow_timing_pulse_twice.rpt", "a second pulse-width check"),
    ("flow_timing_pulse_no_slack.rpt", "the pulse-width check has no slack"),
])
def test_bad_timing_report_fails(slow, says):
    result = run(slow=slow)
    assert result.returncode != 0
    assert says in result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize("route, says", [
    ("missing.json", "cannot read"),
    ("flow_route_garbled.json", "is not JSON"),
    ("flow_route_no_count.json", "has no detailedroute__route__drc_errors"),
])
def test_bad_route_metrics_fail(route, says):
    result = run(route=route)
    assert result.returncode != 0
    assert says in result.stderr
    assert result.stdout == ""
