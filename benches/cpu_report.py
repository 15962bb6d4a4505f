#!/usr/bin/env python3
"""CPU time of each bench from the ngspice logs of a sign-off run."""

import re
import sys
from pathlib import Path

LINE = re.compile(r"^Total analysis time \(seconds\) = (\S+)\s*$", re.M)


class ReportError(Exception):
    pass


def run_seconds(log):
    """Sum the analysis times that the deck's rusage lines printed."""
    text = Path(log).read_text(errors="replace")
    found = LINE.findall(text)
    if not found:
        raise ReportError(f"{log} holds no CPU time")
    try:
        return sum(float(value) for value in found)
    except ValueError:
        raise ReportError(f"{log} holds an unreadable CPU time") from None


def bench_seconds(folder):
    """Map each bench to (runs, total seconds, longest run) under folder/spec."""
    logs = sorted(Path(folder).glob("spec/*/*/run.log"))
    if not logs:
        raise ReportError(f"no run logs under {folder}")
    table = {}
    for log in logs:
        bench = log.parent.parent.name
        seconds = run_seconds(log)
        runs, total, longest = table.get(bench, (0, 0.0, 0.0))
        table[bench] = (runs + 1, total + seconds, max(longest, seconds))
    return table


def main(argv):
    folder = argv[1] if len(argv) > 1 else "build/signoff/cim_column"
    try:
        table = bench_seconds(folder)
    except ReportError as error:
        print(f"cpu_report: {error}")
        return 1
    print(f"{'bench':10s} {'runs':>5s} {'CPU s':>9s} {'longest s':>10s}")
    for bench, (runs, total, longest) in sorted(table.items()):
        print(f"{bench:10s} {runs:5d} {total:9.1f} {longest:10.1f}")
    print(f"{'all':10s} {sum(r for r, _, _ in table.values()):5d} {sum(t for _, t, _ in table.values()):9.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
