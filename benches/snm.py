#!/usr/bin/env python3
"""Read static noise margin from the two half-cell curves of the rsnm bench."""

import math
import os
import sys

import numpy as np

FORCE_Q = "snm_force_q.txt"
FORCE_QB = "snm_force_qb.txt"
FAILING = -1.0
MIN_POINTS = 20
GRID_POINTS = 20001


class CurveError(Exception):
    pass


def read_curve(path):
    """Return the Q and QB columns of one wrdata file."""
    if not os.path.isfile(path):
        raise CurveError(f"{path} is missing")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < MIN_POINTS + 1:
        raise CurveError(f"{path} has {len(lines)} lines")

    # find the columns by their vector names
    header = [name.lower() for name in lines[0]]
    columns = {}
    for index, name in enumerate(header):
        if name.endswith(".q)") or name == "v(q)":
            columns["q"] = index
        elif name.endswith(".qb)") or name == "v(qb)":
            columns["qb"] = index
    if set(columns) != {"q", "qb"}:
        raise CurveError(f"{path} has no q and qb columns in {lines[0]}")

    try:
        rows = np.array([[float(value) for value in row] for row in lines[1:]])
    except ValueError as error:
        raise CurveError(f"{path}: {error}") from None
    if rows.ndim != 2 or rows.shape[1] != len(header):
        raise CurveError(f"{path} has ragged rows")
    if not np.all(np.isfinite(rows)):
        raise CurveError(f"{path} holds non-finite values")
    return rows[:, columns["q"]], rows[:, columns["qb"]]


def rotate(q, qb):
    """Map the (Q, QB) plane onto axes along and across the diagonal."""
    return (q - qb) / math.sqrt(2.0), (q + qb) / math.sqrt(2.0)


def lobes(q_forced, qb_forced):
    """Return the largest square sides (V) of the lobes that hold Q low and Q high.

    q_forced is (Q, QB) from the run that sweeps Q, qb_forced from the run that
    sweeps QB. Each curve is extended flat beyond its sweep, so that stable
    points at the rails still count as crossings.
    """
    q_a, qb_a = q_forced
    q_b, qb_b = qb_forced
    if np.any(np.diff(q_a) <= 0) or np.any(np.diff(qb_b) <= 0):
        raise CurveError("the forced node does not rise through the sweep")
    span = max(q_a[-1] - q_a[0], qb_b[-1] - qb_b[0])

    # extend both curves past the rails
    q_a = np.concatenate(([q_a[0] - span], q_a, [q_a[-1] + span]))
    qb_a = np.concatenate(([qb_a[0]], qb_a, [qb_a[-1]]))
    q_b = np.concatenate(([q_b[0]], q_b, [q_b[-1]]))
    qb_b = np.concatenate(([qb_b[0] - span], qb_b, [qb_b[-1] + span]))

    # rotate and order both by the across-diagonal axis
    across_a, along_a = rotate(q_a, qb_a)
    across_b, along_b = rotate(q_b, qb_b)
    across_b, along_b = across_b[::-1], along_b[::-1]
    if np.any(np.diff(across_a) <= 0) or np.any(np.diff(across_b) <= 0):
        raise CurveError("a transfer curve is not monotonic")

    # measure the diagonal gap between the curves
    low = max(across_a[0], across_b[0])
    high = min(across_a[-1], across_b[-1])
    grid = np.linspace(low, high, GRID_POINTS)
    gap = np.interp(grid, across_a, along_a) - np.interp(grid, across_b, along_b)

    # find where the curves cross
    sign = np.sign(gap)
    for index in range(1, len(sign)):
        if sign[index] == 0:
            sign[index] = sign[index - 1]
    crossings = np.nonzero(sign[:-1] * sign[1:] < 0)[0]
    if len(crossings) < 3:
        raise CurveError(f"{len(crossings)} crossing(s), so the cell has no two stable lobes")

    # size each lobe between the outer crossings
    inner = slice(crossings[0], crossings[-1] + 2)
    inner_gap = gap[inner]
    inner_grid = grid[inner]
    positive = inner_gap.max()
    negative = -inner_gap.min()
    if positive <= 0 or negative <= 0:
        raise CurveError("a lobe is empty")
    positive_at = inner_grid[np.argmax(inner_gap)]
    negative_at = inner_grid[np.argmin(inner_gap)]

    # convert diagonals to square sides
    sides = {positive_at: positive / math.sqrt(2.0), negative_at: negative / math.sqrt(2.0)}
    q_low_side = sides[min(sides)]
    q_high_side = sides[max(sides)]
    return q_low_side, q_high_side


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    print(f"snm: reading curves in {folder}", file=sys.stderr)
    try:
        q_forced = read_curve(os.path.join(folder, FORCE_Q))
        qb_forced = read_curve(os.path.join(folder, FORCE_QB))
        q_low, q_high = lobes(q_forced, qb_forced)
    except CurveError as error:
        print(f"snm: {error}", file=sys.stderr)
        print(f"snm_mv = {FAILING:g}")
        return 1
    print(f"snm: lobe holding Q low {1e3 * q_low:.2f} mV, Q high {1e3 * q_high:.2f} mV", file=sys.stderr)
    print(f"snm_mv = {1e3 * min(q_low, q_high):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
