import subprocess
import sys

import pytest

from flow.figures import FlowReportError, combine, corner_timing, route_counts
from support import ROOT, figures

CASES = ROOT / "tests" / "cases"


def case(name):
    return (CASES / name).read_text()


def run_figures(route, *timing):
    command = [sys.executable, "flow/figures.py", "--route-log", str(CASES / route), "--timing"]
    command += [str(CASES / name) for name in timing]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True)


# ROUTE LOG
def test_clean_route_counts_the_last_check():
    assert route_counts(case("flow_route_clean.log")) == (0, 0)


def test_route_violations_are_counted():
    assert route_counts(case("flow_route_violations.log")) == (3, 2)


def test_truncated_route_log_fails():
    with pytest.raises(FlowReportError):
        route_counts(case("flow_route_truncated.log"))


# TIMING REPORTS
def test_corner_takes_recovery_and_removal_into_its_worst():
    assert corner_timing(case("flow_timing_fast.log")) == ("fast", 1.75, 0.172, 4.9)
    assert corner_timing(case("flow_timing_slow.log")) == ("slow", 3.25, 0.1, 5.0)


def test_negative_slack_stays_negative():
    assert corner_timing(case("flow_timing_fast_negative.log"))[1:3] == (-0.25, -0.05)


def test_worst_of_both_corners_in_either_order():
    slow = corner_timing(case("flow_timing_slow.log"))
    fast = corner_timing(case("flow_timing_fast.log"))
    assert combine([slow, fast]) == (1.75, 0.1, 4.9)
    assert combine([fast, slow]) == (1.75, 0.1, 4.9)


def test_one_corner_twice_fails():
    slow = corner_timing(case("flow_timing_slow.log"))
    with pytest.raises(FlowReportError):
        combine([slow, slow])


@pytest.mark.parametrize(
    "name", ["flow_timing_no_recovery.log", "flow_timing_garbled.log", "flow_timing_no_derate.log"]
)
def test_incomplete_or_garbled_timing_fails(name):
    with pytest.raises(FlowReportError):
        corner_timing(case(name))


# COMMAND LINE
def test_cli_prints_the_five_figures():
    done = run_figures("flow_route_violations.log", "flow_timing_slow.log", "flow_timing_fast.log")
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout) == {
        "drc_violations": 3,
        "antenna_violations": 2,
        "setup_slack_ns": 1.75,
        "hold_slack_ns": 0.1,
        "derate_pct": 4.9,
    }


def test_cli_keeps_negative_slack():
    done = run_figures("flow_route_clean.log", "flow_timing_fast_negative.log", "flow_timing_slow.log")
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["setup_slack_ns"] == -0.25
    assert found["hold_slack_ns"] == -0.05
    assert found["drc_violations"] == 0


@pytest.mark.parametrize(
    "route, timing",
    [
        ("flow_route_missing.log", ["flow_timing_slow.log", "flow_timing_fast.log"]),
        ("flow_route_clean.log", ["flow_timing_slow.log", "flow_timing_missing.log"]),
        ("flow_route_clean.log", ["flow_timing_slow.log"]),
        ("flow_route_clean.log", ["flow_timing_slow.log", "flow_timing_garbled.log"]),
        ("flow_route_truncated.log", ["flow_timing_slow.log", "flow_timing_fast.log"]),
    ],
)
def test_cli_fails_without_printing(route, timing):
    done = run_figures(route, *timing)
    assert done.returncode != 0
    assert done.stdout == ""
