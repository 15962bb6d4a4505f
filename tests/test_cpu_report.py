"""Tests of the CPU time report."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import cpu_report  # noqa: E402


def write_log(build, bench, run, text):
    folder = build / "spec" / bench / run
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(text)


def test_sums_runs_and_keeps_the_longest(tmp_path):
    print("checking sums over analyses and runs, in both orders")
    write_log(tmp_path, "mac", "ss", "Total analysis time (seconds) = 2.5\nx\nTotal analysis time (seconds) = 1.5\n")
    write_log(tmp_path, "mac", "tt", "Total analysis time (seconds) = 7\n")
    write_log(tmp_path, "read", "ff", "Total analysis time (seconds) = 0.25\n")
    table = cpu_report.bench_seconds(tmp_path)
    assert table["mac"] == (2, pytest.approx(11.0), pytest.approx(7.0))
    assert table["read"] == (1, pytest.approx(0.25), pytest.approx(0.25))


def test_log_without_cpu_time_fails(tmp_path):
    print("checking that a log with no CPU time fails")
    write_log(tmp_path, "mac", "tt", "Circuit: mac\n")
    with pytest.raises(cpu_report.ReportError, match="no CPU time"):
        cpu_report.bench_seconds(tmp_path)


def test_garbled_and_missing_fail(tmp_path):
    print("checking a garbled figure and a missing folder")
    write_log(tmp_path, "mac", "tt", "Total analysis time (seconds) = fast\n")
    with pytest.raises(cpu_report.ReportError, match="unreadable"):
        cpu_report.bench_seconds(tmp_path)
    with pytest.raises(cpu_report.ReportError, match="no run logs"):
        cpu_report.bench_seconds(tmp_path / "nothing")
