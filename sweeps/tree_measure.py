#!/usr/bin/env python3
"""Adder tree comparison figures."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

from measure import (FAIL_NS, MeasureError, bus_bits, bus_value, first_rise,  # noqa: E402
                     read_waveforms, settle_time, wrong_bits)

CHECK_FILE = "tree_checks.txt"
LOW, HIGH = 0.2, 0.8
# A sum node toggles when its settled value moves by more than this share of VDD.
TOGGLE = 0.25


def slowest_edge(times, signal, start, stop, vdd):
    """Longest 20-80 % transition inside (start, stop], or None if the signal makes none.

    A transition runs from the last crossing of the level it leaves to the first
    crossing of the far level, so a pulse that turns back before the far level is
    no edge.
    """
    low, high = LOW * vdd, HIGH * vdd
    longest = None
    left_low = left_high = None
    for index in range(1, len(times)):
        t0, t1 = times[index - 1], times[index]
        if t1 <= start or t0 > stop:
            continue
        v0, v1 = signal[index - 1], signal[index]

        def crossing(level):
            return t0 + (level - v0) * (t1 - t0) / (v1 - v0)

        if v0 < low <= v1:
            left_low = crossing(low)
        if v0 > high >= v1:
            left_high = crossing(high)
        if v0 < high <= v1 and left_low is not None:
            longest = max(longest or 0.0, crossing(high) - left_low)
            left_low = None
        if v0 > low >= v1 and left_high is not None:
            longest = max(longest or 0.0, crossing(low) - left_high)
            left_high = None
    return longest


def lowest_swing(columns, before, stop, vdd):
    """Smallest max - min over (before, stop] of a node that toggles, as (swing, node).

    Every column but time is a sum node. None when no node toggles.
    """
    times = columns["time"]
    worst = None
    for name, signal in columns.items():
        if name == "time":
            continue
        inside = [value for time, value in zip(times, signal) if before <= time <= stop]
        if not inside:
            raise MeasureError(f"{name} has no sample from {before:g} to {stop:g}")
        if abs(inside[-1] - inside[0]) <= TOGGLE * vdd:
            continue
        swing = max(inside) - min(inside)
        if worst is None or swing < worst[0]:
            worst = (swing, name)
    return worst


def measure_run(folder, name, outputs, sums, before, start_value, stop, end_value, vdd):
    """Figures of one run, and its wrong bits."""
    columns = read_waveforms(folder / outputs)
    times = columns["time"]
    if "v(in0)" not in columns:
        raise MeasureError(f"{outputs} holds no v(in0)")
    edge = first_rise(times, columns["v(in0)"], before, stop, vdd / 2)
    if edge is None:
        raise MeasureError(f"in0 does not rise between {before:g} and {stop:g} in {outputs}")
    threshold = vdd / 2
    got_before = bus_value(columns, "mac", before, threshold)
    got = bus_value(columns, "mac", stop, threshold)
    errors = wrong_bits(got_before, start_value) + wrong_bits(got, end_value)
    delay = settle_time(columns, "mac", edge, stop, threshold)
    print(f"{name}: MAC {got_before} before the edge at {edge * 1e9:.3f} ns (expected {start_value}), "
          f"{got} at {stop * 1e9:.2f} ns (expected {end_value})")
    edges = [slowest_edge(times, bit, edge, stop, vdd) for bit in bus_bits(columns, "mac")]
    slowest = max((value, bit) for bit, value in enumerate(edges) if value is not None)
    print(f"{name}: slowest 20-80 % edge on MAC{slowest[1]}, {slowest[0] * 1e9:.3f} ns")
    swing = lowest_swing(read_waveforms(folder / sums), before, stop, vdd)
    if swing is None:
        raise MeasureError(f"no sum node toggles in {sums}")
    print(f"{name}: lowest sum swing on {swing[1]}, {swing[0] * 1e3:.1f} mV")
    return errors, {
        f"{name}_delay_ns": delay * 1e9 if errors == 0 else FAIL_NS,
        f"{name}_edge_ns": slowest[0] * 1e9,
        f"{name}_swing_mv": swing[0] * 1e3,
    }


def run_checks(folder):
    """Read the checks file in folder and return the figures and the wrong bits."""
    folder = Path(folder)
    check_file = folder / CHECK_FILE
    if not check_file.is_file():
        raise MeasureError(f"{check_file} is missing")
    vdd = None
    figures = {}
    errors = 0
    for number, line in enumerate(check_file.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        try:
            if fields[0] == "vdd" and len(fields) == 2:
                vdd = float(fields[1])
            elif fields[0] == "run" and len(fields) == 8:
                if vdd is None:
                    raise MeasureError("the supply line must come first")
                name, outputs, sums = fields[1:4]
                before, start_value = float(fields[4]), int(fields[5])
                stop, end_value = float(fields[6]), int(fields[7])
                wrong, run_figures = measure_run(folder, name, outputs, sums, before, start_value,
                                                 stop, end_value, vdd)
                errors += wrong
                figures.update(run_figures)
            else:
                raise MeasureError(f"cannot read the line {line!r}")
        except ValueError as error:
            raise MeasureError(f"{check_file}:{number}: {error}") from None
    if not figures:
        raise MeasureError(f"{check_file} has no runs")
    figures["errors"] = errors
    return figures


def main(argv):
    folder = os.environ.get("SIGNOFF_DIR", argv[1] if len(argv) > 1 else ".")
    try:
        figures = run_checks(folder)
    except MeasureError as error:
        print(f"tree_measure: {error}")
        print("errors = 999")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 1 if figures["errors"] else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
