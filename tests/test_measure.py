"""Tests of the bench measurement script."""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "measure"
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402


def folder_with(tmp_path, checks):
    shutil.copy(CASES / "glitch.txt", tmp_path / "glitch.txt")
    (tmp_path / "checks.txt").write_text(checks)
    return tmp_path


def test_glitch_settles_at_its_last_crossing(tmp_path):
    print("checking the settle time of a bus whose bit 1 glitches")
    shutil.copy(CASES / "glitch_checks.txt", tmp_path / "checks.txt")
    shutil.copy(CASES / "glitch.txt", tmp_path / "glitch.txt")
    figures = measure.run_checks(tmp_path)
    # bit 1 returns to 0 at 3.0 ns, 2.0 ns after the edge at 1.0 ns
    assert figures["delay_ns"] == pytest.approx(2.0, abs=1e-6)
    assert figures["errors"] == 0


def test_sample_reads_bits_in_order(tmp_path):
    print("checking the bus value before, during and after the glitch")
    folder = folder_with(tmp_path, "vdd 1.0\nsample glitch.txt mac 0.5e-9 0\n"
                         "sample glitch.txt mac 2.5e-9 3\nsample glitch.txt mac 5e-9 1\n")
    assert measure.run_checks(folder)["errors"] == 0


def test_wrong_value_counts_bits_and_fails_the_delay(tmp_path):
    print("checking that a wrong final value fails both figures")
    folder = folder_with(tmp_path, "vdd 1.0\nsettle glitch.txt mac 1e-9 6e-9 2\n")
    figures = measure.run_checks(folder)
    assert figures["errors"] == 2
    assert figures["delay_ns"] == measure.FAIL_NS


@pytest.mark.parametrize("order", [(3.0, 7.5), (7.5, 3.0)])
def test_max_takes_the_worst_in_either_order(tmp_path, order):
    print(f"checking the worst of {order}")
    lines = "".join(f"max leakage_ua {value}\n" for value in order)
    (tmp_path / "checks.txt").write_text("vdd 1.32\n" + lines)
    assert measure.run_checks(tmp_path) == {"leakage_ua": 7.5}


@pytest.mark.parametrize("windows", [("1e-9", "2.5e-9"), ("2.5e-9", "1e-9")])
def test_delay_is_the_longest_window_in_either_order(tmp_path, windows):
    print(f"checking the longest of two settle windows {windows}")
    # from 1.0 ns the bus settles 2.0 ns later, from 2.5 ns only 0.5 ns later
    lines = "".join(f"settle glitch.txt mac {start} 6e-9 1\n" for start in windows)
    folder = folder_with(tmp_path, "vdd 1.0\n" + lines)
    assert measure.run_checks(folder)["delay_ns"] == pytest.approx(2.0, abs=1e-6)


@pytest.mark.parametrize("checks, message", [
    ("vdd 1.0\nsample missing.txt mac 1e-9 0\n", "missing"),
    ("vdd 1.0\nsample glitch.txt mac 1e-9\n", "cannot read"),
    ("vdd 1.0\nsample glitch.txt mac soon 0\n", "could not convert"),
    ("sample glitch.txt mac 1e-9 0\n", "supply line"),
    ("vdd 1.0\nsample glitch.txt bus 1e-9 0\n", "not in the waveform"),
    ("vdd 1.0\nsample glitch.txt mac 9e-9 0\n", "outside the waveform"),
    ("", "no checks"),
])
def test_garbled_checks_fail(tmp_path, checks, message):
    print(f"checking that a garbled check fails: {message}")
    folder = folder_with(tmp_path, checks)
    with pytest.raises(measure.MeasureError, match=message):
        measure.run_checks(folder)


def test_garbled_waveform_fails(tmp_path):
    print("checking that a cut waveform line fails")
    folder = folder_with(tmp_path, "vdd 1.0\nsample glitch.txt mac 1e-9 0\n")
    text = (folder / "glitch.txt").read_text().splitlines()
    text[3] = text[3].rsplit(" ", 1)[0]
    (folder / "glitch.txt").write_text("\n".join(text) + "\n")
    with pytest.raises(measure.MeasureError, match="fields"):
        measure.run_checks(folder)


def test_script_exits_nonzero_with_failing_figures(tmp_path):
    print("checking the script's own exit on a missing checks file")
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "measure.py"), str(tmp_path)],
                            capture_output=True, text=True, env={"PATH": "/usr/bin:/bin"})
    assert result.returncode == 1
    assert "errors = 999" in result.stdout


def launch_folder(tmp_path, checks):
    shutil.copy(CASES / "launch.txt", tmp_path / "launch.txt")
    (tmp_path / "checks.txt").write_text("vdd 1.0\n" + checks)
    return tmp_path


def test_launch_runs_to_the_last_bit(tmp_path):
    print("checking the clock-to-bus time of two buses and their slowdown")
    folder = launch_folder(tmp_path, "launch launch.txt clk fast 0.5e-9 2.5e-9 direct_ns\n"
                           "launch launch.txt clk slow 0.5e-9 2.5e-9 switched_ns\n"
                           "slowdown switched_ns direct_ns slowdown_pct\n")
    figures = measure.run_checks(folder)
    # the clock crosses at 1.0 ns, the fast bus's last bit at 1.3 ns and the slow one's at 1.5 ns
    assert figures["direct_ns"] == pytest.approx(0.3, abs=1e-6)
    assert figures["switched_ns"] == pytest.approx(0.5, abs=1e-6)
    assert figures["slowdown_pct"] == pytest.approx(100 * (0.5 / 0.3 - 1), abs=1e-4)


def test_slowdown_keeps_its_sign(tmp_path):
    print("checking that a faster bus gives a negative slowdown")
    folder = launch_folder(tmp_path, "launch launch.txt clk fast 0.5e-9 2.5e-9 fast_ns\n"
                           "launch launch.txt clk slow 0.5e-9 2.5e-9 slow_ns\n"
                           "slowdown fast_ns slow_ns slowdown_pct\n")
    assert measure.run_checks(folder)["slowdown_pct"] == pytest.approx(-40.0, abs=1e-4)


def test_launch_takes_the_rising_clock_edge(tmp_path):
    print("checking that the falling clock edge at 3 ns is passed over")
    folder = launch_folder(tmp_path, "launch launch.txt clk fast 2e-9 6e-9 direct_ns\n")
    # the next rising edge is at 5.0 ns, and bit 0 falls at 5.1 ns
    assert measure.run_checks(folder)["direct_ns"] == pytest.approx(0.1, abs=1e-6)


@pytest.mark.parametrize("windows", [("0.5e-9 2.5e-9", "4e-9 6e-9"), ("4e-9 6e-9", "0.5e-9 2.5e-9")])
def test_launch_is_the_longest_edge_in_either_order(tmp_path, windows):
    print(f"checking the longest of two launches {windows}")
    lines = "".join(f"launch launch.txt clk slow {window} switched_ns\n" for window in windows)
    assert measure.run_checks(launch_folder(tmp_path, lines))["switched_ns"] == pytest.approx(0.5, abs=1e-6)


def test_quiet_bus_fails_the_launch_and_the_slowdown(tmp_path):
    print("checking that a bus that never moves fails its figures")
    folder = launch_folder(tmp_path, "launch launch.txt clk quiet 0.5e-9 2.5e-9 switched_ns\n"
                           "launch launch.txt clk fast 0.5e-9 2.5e-9 direct_ns\n"
                           "slowdown switched_ns direct_ns slowdown_pct\n")
    figures = measure.run_checks(folder)
    assert figures["switched_ns"] == measure.FAIL_NS
    assert figures["slowdown_pct"] == measure.FAIL_PCT


@pytest.mark.parametrize("checks, message", [
    ("launch launch.txt clock fast 0.5e-9 2.5e-9 direct_ns\n", "clock clock is not"),
    ("launch launch.txt clk fast 1.5e-9 2.5e-9 direct_ns\n", "does not rise"),
    ("launch launch.txt clk fast 0.5e-9 2.5e-9\n", "cannot read"),
    ("launch launch.txt clk fast 0.5e-9 2.5e-9 direct_ns\nslowdown switched_ns direct_ns pct\n",
     "needs the launch figure switched_ns"),
])
def test_garbled_launch_fails(tmp_path, checks, message):
    print(f"checking that a garbled launch check fails: {message}")
    with pytest.raises(measure.MeasureError, match=message):
        measure.run_checks(launch_folder(tmp_path, checks))
