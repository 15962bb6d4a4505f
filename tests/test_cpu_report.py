"""Tests of the CPU time report."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import cpu_report  # noqa: E402


def write_log(build, bench, run, text, name="run.log"):
    folder = build / "spec" / bench / run
    folder.mkdir(parents=True, exist_ok=True)
    (folder / name).write_text(text)
    return folder


def write_command(build, bench, run, decks):
    """A command bench's folder: its own log and one deck.sp and deck.log for each ngspice run."""
    folder = write_log(build, bench, run, "model: corner tt\n", name="command.log")
    for deck, text in decks.items():
        (folder / f"{deck}.sp").write_text("* deck\n")
        (folder / f"{deck}.log").write_text(text)
    return folder


def test_sums_runs_and_keeps_the_longest(tmp_path):
    print("checking sums over analyses and runs, in both orders")
    write_log(tmp_path, "mac", "ss", "Total analysis time (seconds) = 2.5\nx\nTotal analysis time (seconds) = 1.5\n")
    write_log(tmp_path, "mac", "tt", "Total analysis time (seconds) = 7\n")
    write_log(tmp_path, "read", "ff", "Total analysis time (seconds) = 0.25\n")
    table, without = cpu_report.bench_seconds(tmp_path)
    assert table["mac"] == (2, pytest.approx(11.0), pytest.approx(7.0))
    assert table["read"] == (1, pytest.approx(0.25), pytest.approx(0.25))
    assert without == []


def test_command_bench_sums_its_decks(tmp_path):
    print("checking a command bench's decks, each log beside its deck, and a bench with no deck")
    write_command(tmp_path, "model", "tt_sample_1", {"stages": "Total analysis time (seconds) = 100\n",
                                                     "pair": "Total analysis time (seconds) = 40\n"})
    write_command(tmp_path, "model", "tt_sample_2", {"stages": "Total analysis time (seconds) = 90\n",
                                                     "pair": "Total analysis time (seconds) = 60\n"})
    folder = write_command(tmp_path, "model", "ss_sample_1", {"stages": "Total analysis time (seconds) = 20\n"})
    (folder / "notes.log").write_text("Total analysis time (seconds) = 1000\n")
    write_command(tmp_path, "sequencer", "tt", {})
    table, without = cpu_report.bench_seconds(tmp_path)
    assert table["model"] == (3, pytest.approx(310.0), pytest.approx(150.0))
    assert without == ["sequencer"]


def test_command_deck_without_cpu_time_fails(tmp_path):
    print("checking that a command bench's deck log with no CPU time fails")
    write_command(tmp_path, "model", "ff_sample_1", {"stages": "Total analysis time (seconds) = 100\n",
                                                     "pair": "Error: no such vector\n"})
    with pytest.raises(cpu_report.ReportError, match="pair.log holds no CPU time"):
        cpu_report.bench_seconds(tmp_path)


def test_faults_apart_from_benches(tmp_path):
    print("checking that each planted fault's runs are summed on their own")
    write_log(tmp_path, "energy", "tt", "Total analysis time (seconds) = 150\n")
    write_log(tmp_path / "faults" / "adder_wire_unit" / "run", "energy", "tt",
              "Total analysis time (seconds) = 140\n")
    write_command(tmp_path / "faults" / "carry_pullup_digit" / "run", "model", "fs_sample_1",
                  {"stages": "Total analysis time (seconds) = 30\n", "pair": "Total analysis time (seconds) = 20\n"})
    write_command(tmp_path / "faults" / "carry_pullup_digit" / "run", "model", "fs_sample_2",
                  {"stages": "Total analysis time (seconds) = 35\n", "pair": "Total analysis time (seconds) = 5\n"})
    table, _ = cpu_report.bench_seconds(tmp_path)
    assert table == {"energy": (1, pytest.approx(150.0), pytest.approx(150.0))}
    faults = cpu_report.fault_seconds(tmp_path)
    assert faults["adder_wire_unit"] == (1, pytest.approx(140.0), pytest.approx(140.0))
    assert faults["carry_pullup_digit"] == (2, pytest.approx(90.0), pytest.approx(50.0))


def test_reference_is_the_energy_deck_at_tt(tmp_path):
    print("checking the speed reference and its absence")
    write_log(tmp_path, "energy", "tt", "Total analysis time (seconds) = 150.08\n")
    write_log(tmp_path, "mac", "tt", "Total analysis time (seconds) = 75\n")
    assert cpu_report.reference_seconds(tmp_path) == pytest.approx(150.08)
    with pytest.raises(cpu_report.ReportError, match="no speed reference"):
        cpu_report.reference_seconds(tmp_path / "nothing")


def test_main_prints_tables_and_fails_on_a_bad_log(tmp_path, capsys):
    print("checking the printed report, and a failing exit on a bad log")
    write_log(tmp_path, "energy", "tt", "Total analysis time (seconds) = 150\n")
    write_log(tmp_path / "faults" / "adder_wire_unit" / "run", "energy", "tt",
              "Total analysis time (seconds) = 140\n")
    assert cpu_report.main(["cpu_report.py", str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    assert "adder_wire_unit" in printed
    assert "ngspice CPU s of benches and faults: 290.0" in printed
    assert cpu_report.main(["cpu_report.py", "--reference", str(tmp_path)]) == 0
    assert "150.0 CPU s" in capsys.readouterr().out
    write_log(tmp_path / "faults" / "footer_driver_input" / "run", "sleep_entry", "ff", "Circuit: entry\n")
    assert cpu_report.main(["cpu_report.py", str(tmp_path)]) == 1


def test_log_without_cpu_time_fails(tmp_path):
    print("checking that a log with no CPU time fails")
    write_log(tmp_path, "mac", "tt", "Circuit: mac\n")
    with pytest.raises(cpu_report.ReportError, match="no CPU time"):
        cpu_report.bench_seconds(tmp_path)


def test_garbled_and_missing_fail(tmp_path):
    print("checking a garbled figure, a folder with neither log, and a missing folder")
    write_log(tmp_path, "mac", "tt", "Total analysis time (seconds) = fast\n")
    with pytest.raises(cpu_report.ReportError, match="unreadable"):
        cpu_report.bench_seconds(tmp_path)
    (tmp_path / "bare" / "spec" / "wake" / "ff").mkdir(parents=True)
    with pytest.raises(cpu_report.ReportError, match="neither a run log nor a command log"):
        cpu_report.bench_seconds(tmp_path / "bare")
    with pytest.raises(cpu_report.ReportError, match="no run logs"):
        cpu_report.bench_seconds(tmp_path / "nothing")
