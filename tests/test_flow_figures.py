"""Tests of the flow's figure script."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "flow"
sys.path.insert(0, str(ROOT / "flow"))

import figures  # noqa: E402


def run(capsys, route="route_clean.log", drc="drc_clean.rpt", timing=("timing_slow.txt", "timing_fast.txt")):
    status = figures.main(["--route-log", str(CASES / route), "--drc-report", str(CASES / drc),
                           "--timing", *[str(CASES / name) for name in timing]])
    printed = {}
    for line in capsys.readouterr().out.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            printed[name] = float(value)
    return status, printed


def test_clean_route_has_no_violations():
    print("reading a route log whose last iteration is clean")
    assert figures.route_violations(CASES / "route_clean.log", CASES / "drc_clean.rpt") == 0


def test_violations_come_from_the_last_iteration():
    print("reading a route log that ends with three violations")
    assert figures.route_violations(CASES / "route_three.log", CASES / "drc_three.rpt") == 3


def test_report_that_disagrees_with_the_log_fails():
    print("checking that a clean log against a report of three fails")
    with pytest.raises(figures.ReportError):
        figures.route_violations(CASES / "route_clean.log", CASES / "drc_three.rpt")


@pytest.mark.parametrize("route, drc", [
    ("route_no_count.log", "drc_clean.rpt"),
    ("route_three.log", "drc_garbled.rpt"),
    ("missing.log", "drc_clean.rpt"),
    ("route_clean.log", "missing.rpt"),
])
def test_unreadable_routing_fails(route, drc):
    print(f"checking that {route} with {drc} fails")
    with pytest.raises(figures.ReportError):
        figures.route_violations(CASES / route, CASES / drc)


def test_summary_known_answer():
    print("reading the slow corner's summary")
    corner, values = figures.timing_summary(CASES / "timing_slow.txt")
    assert corner == "slow"
    assert values == {"setup_slack": 0.0339, "hold_slack": 0.129, "launch": 1.4661, "capture": 1.517}


@pytest.mark.parametrize("order", [("timing_slow.txt", "timing_fast.txt"), ("timing_fast.txt", "timing_slow.txt")])
def test_worst_of_both_corners(capsys, order):
    print(f"taking the worst slacks of {order[0]} and {order[1]}")
    status, printed = run(capsys, timing=order)
    assert status == 0
    # setup is worst at slow, hold at fast
    assert printed == {"route_violations": 0, "setup_slack_ns": 0.0339, "hold_slack_ns": -0.042}


@pytest.mark.parametrize("timing", [
    ("timing_slow.txt",),
    ("timing_slow.txt", "timing_slow.txt"),
    ("timing_unconstrained.txt", "timing_fast.txt"),
    ("timing_garbled.txt", "timing_fast.txt"),
    ("timing_slow.txt", "timing_no_hold.txt"),
    ("timing_slow.txt", "missing.txt"),
])
def test_bad_timing_prints_failing_slacks(capsys, timing):
    print(f"checking that {' and '.join(timing)} print failing slacks")
    status, printed = run(capsys, timing=timing)
    assert status != 0
    assert printed["setup_slack_ns"] < 0 and printed["hold_slack_ns"] < 0
    assert printed["route_violations"] == 0


def test_missing_drc_report_prints_failing_violations(capsys):
    print("checking that a missing DRC report prints a failing count")
    status, printed = run(capsys, drc="missing.rpt")
    assert status != 0
    assert printed["route_violations"] > 0
    assert printed["setup_slack_ns"] == 0.0339
