#!/usr/bin/env python3
"""CPU time of each bench and planted fault from the ngspice logs of a sign-off run."""

import argparse
import re
import sys
from pathlib import Path

LINE = re.compile(r"^Total analysis time \(seconds\) = (\S+)\s*$", re.M)

# the energy deck at tt, the machine's speed reference
REFERENCE = ("energy", "tt")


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


def point_logs(point):
    """ngspice logs of one run folder: run.log of a deck, or each deck.log beside its deck.sp of a command."""
    if (point / "run.log").is_file():
        return [point / "run.log"]
    return sorted(log for log in point.glob("*.log") if log.with_suffix(".sp").is_file())


def spec_seconds(spec):
    """Map each bench under spec/ to (runs, total seconds, longest run); benches with no ngspice deck apart."""
    table, without = {}, []
    for point in sorted(folder for folder in spec.glob("*/*") if folder.is_dir()):
        bench = point.parent.name
        logs = point_logs(point)
        if not logs:
            if not (point / "command.log").is_file():
                raise ReportError(f"{point} holds neither a run log nor a command log")
            without.append(bench)
            continue
        seconds = sum(run_seconds(log) for log in logs)
        runs, total, longest = table.get(bench, (0, 0.0, 0.0))
        table[bench] = (runs + 1, total + seconds, max(longest, seconds))
    return table, sorted(set(without) - set(table))


def bench_seconds(folder):
    """Benches of the main run under folder/spec."""
    spec = Path(folder) / "spec"
    table, without = spec_seconds(spec)
    if not table:
        raise ReportError(f"no run logs under {folder}")
    return table, without


def fault_seconds(folder):
    """Map each planted fault's run under folder/faults to (runs, total seconds, longest run)."""
    table = {}
    for run in sorted(Path(folder).glob("faults/*/run")):
        benches, _ = spec_seconds(run / "spec")
        if benches:
            table[run.parent.name] = (sum(r for r, _, _ in benches.values()),
                                      sum(t for _, t, _ in benches.values()),
                                      max(l for _, _, l in benches.values()))
    return table


def reference_seconds(folder):
    """CPU time of the speed reference, the energy deck at tt."""
    bench, corner = REFERENCE
    log = Path(folder) / "spec" / bench / corner / "run.log"
    if not log.is_file():
        raise ReportError(f"{log} is missing, so the run has no speed reference")
    return run_seconds(log)


def print_table(title, table):
    print(f"{title:22s} {'runs':>5s} {'CPU s':>9s} {'longest s':>10s}")
    for name, (runs, total, longest) in sorted(table.items()):
        print(f"{name:22s} {runs:5d} {total:9.1f} {longest:10.1f}")
    print(f"{'all':22s} {sum(r for r, _, _ in table.values()):5d} {sum(t for _, t, _ in table.values()):9.1f}")


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default="build/signoff/cim_column")
    parser.add_argument("--reference", action="store_true",
                        help="print only the energy deck's CPU time at tt, the machine's speed reference")
    args = parser.parse_args(argv[1:])
    try:
        if args.reference:
            print(f"speed reference: energy deck at tt, {reference_seconds(args.folder):.1f} CPU s")
            return 0
        benches, without = bench_seconds(args.folder)
        faults = fault_seconds(args.folder)
    except ReportError as error:
        print(f"cpu_report: {error}")
        return 1
    print_table("bench", benches)
    if without:
        print(f"no ngspice deck: {', '.join(without)}")
    if faults:
        print_table("planted fault", faults)
    total = sum(t for _, t, _ in benches.values()) + sum(t for _, t, _ in faults.values())
    print(f"ngspice CPU s of benches and faults: {total:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
