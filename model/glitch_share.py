#!/usr/bin/env python3
# Glitch share of the column bench's 4-bit MAC

import argparse
import sys
from pathlib import Path

import timing

# column bench's weights and activations (activation r is nibble r)
WEIGHTS = [9, 3, 14, 7, 0, 12, 5, 10, 15, 6, 1, 11, 4, 13, 8, 2]
ACTIVATIONS = [9, 12, 9, 9, 8, 9, 12, 8, 9, 9, 8, 12, 13, 8, 9, 8]


def mac_steps(activations=ACTIVATIONS):
    """Return the five IN steps of a 4-bit MAC: idle, bit 3 to bit 0, idle."""
    idle = [0] * len(activations)
    levels = [idle] + [[(value >> bit) & 1 for value in activations] for bit in (3, 2, 1, 0)] + [idle]
    names = ["idle", "bit 3", "bit 2", "bit 1", "bit 0", "idle"]
    return [(f"{names[i]} to {names[i + 1]}", levels[i], levels[i + 1]) for i in range(5)]


def shares(events, weights=WEIGHTS, activations=ACTIVATIONS):
    """Return [(step, transitions, needed)] for each step of the MAC."""
    rows = []
    for name, before, after in mac_steps(activations):
        reference = "rise" if any(a > b for a, b in zip(after, before)) else "fall"
        total, needed = timing.transition_counts(events, weights, before, after, reference)
        rows.append((name, total, needed))
    return rows


def main():
    parser = argparse.ArgumentParser(description="Count the model's glitch transitions in one 4-bit MAC.")
    parser.add_argument("tables", help="tables.json of a model bench run")
    args = parser.parse_args()
    if not Path(args.tables).is_file():
        sys.exit(f"missing tables {args.tables}")
    events = timing.Events(timing.load_model(timing.read_tables(args.tables)))
    print("step, transitions, needed, glitch share")
    for name, total, needed in shares(events):
        print(f"{name}, {total}, {needed}, {100 * (total - needed) / total:.0f} %")
    return 0


if __name__ == "__main__":
    sys.exit(main())
