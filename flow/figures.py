#!/usr/bin/env python3
"""Figures of the sequencer flow"""

import argparse
import math
import re
import sys
from pathlib import Path

FAILED_VIOLATIONS = 9999
FAILED_SLACK = -999.0
SUMMARY_KEYS = ("setup_slack", "hold_slack", "launch", "capture")


class ReportError(Exception):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}")


def route_violations(route_log, drc_report):
    """Violations after the last detailed-routing iteration, checked against the DRC report."""
    counts = re.findall(r"Number of violations = (\d+)", read_text(route_log))
    if not counts:
        raise ReportError(f"{route_log} holds no violation count")
    count = int(counts[-1])

    listed = 0
    for line in read_text(drc_report).splitlines():
        if line.startswith("violation type:"):
            listed += 1
        elif line and not line[0].isspace():
            raise ReportError(f"{drc_report}: unexpected line {line!r}")
    if listed != count:
        raise ReportError(f"{drc_report} lists {listed} violations, the route log {count}")
    return count


def timing_summary(path):
    """The corner's name and its figures in ns."""
    corner = None
    figures = {}
    for line in read_text(path).splitlines():
        fields = line.split()
        if len(fields) != 2:
            raise ReportError(f"{path}: unexpected line {line!r}")
        key, value = fields
        if key == "corner":
            corner = value
            continue
        if key not in SUMMARY_KEYS or key in figures:
            raise ReportError(f"{path}: unexpected line {line!r}")
        try:
            number = float(value)
        except ValueError:
            raise ReportError(f"{path}: {key} is not a number: {value!r}")
        # OpenSTA gives an unconstrained design an infinite slack
        if not math.isfinite(number) or abs(number) > 100:
            raise ReportError(f"{path}: {key} of {value} is out of range")
        figures[key] = number
    missing = [key for key in SUMMARY_KEYS if key not in figures]
    if corner is None or missing:
        raise ReportError(f"{path}: missing {' '.join(['corner'] * (corner is None) + missing)}")
    return corner, figures


def worst_slacks(summaries, corners):
    """Worst setup and hold slack over the corners, each of which must be present."""
    found = {corner: figures for corner, figures in summaries}
    missing = [corner for corner in corners if corner not in found]
    if missing or len(found) != len(summaries):
        raise ReportError(f"corners read: {[corner for corner, _ in summaries]}, expected {corners}")
    setup = min(found[corner]["setup_slack"] for corner in corners)
    hold = min(found[corner]["hold_slack"] for corner in corners)
    return setup, hold


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--route-log", required=True)
    parser.add_argument("--drc-report", required=True)
    parser.add_argument("--timing", nargs="+", required=True, help="summaries of the slow and fast corners")
    args = parser.parse_args(argv)
    status = 0

    # Read the routing result
    try:
        violations = route_violations(args.route_log, args.drc_report)
    except ReportError as error:
        print(f"flow: {error}")
        violations = FAILED_VIOLATIONS
        status = 1

    # Read every corner's timing
    try:
        summaries = [timing_summary(path) for path in args.timing]
        setup, hold = worst_slacks(summaries, ["slow", "fast"])
        for corner, figures in summaries:
            print(f"flow: {corner} corner, setup slack {figures['setup_slack']:.3f} ns, "
                  f"hold slack {figures['hold_slack']:.3f} ns, launch {figures['launch']:.3f} ns, "
                  f"capture {figures['capture']:.3f} ns")
    except ReportError as error:
        print(f"flow: {error}")
        setup = hold = FAILED_SLACK
        status = 1

    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    return status


if __name__ == "__main__":
    sys.exit(main())
