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


def folder_with(tmp_path, checks, case="glitch.txt"):
    """Copy one waveform case into a run folder and write its checks as given."""
    shutil.copy(CASES / case, tmp_path / case)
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


def cut_line(path, index):
    """Drop the last field of one line of a waveform file."""
    text = path.read_text().splitlines()
    text[index] = text[index].rsplit(" ", 1)[0]
    path.write_text("\n".join(text) + "\n")


@pytest.mark.parametrize("kind", ["sample", "window"])
def test_garbled_waveform_fails(tmp_path, kind):
    print(f"checking that a {kind} check over a cut waveform line fails")
    if kind == "sample":
        folder = folder_with(tmp_path, "vdd 1.0\nsample glitch.txt mac 1e-9 0\n")
        cut_line(folder / "glitch.txt", 3)
    else:
        folder = window_folder(tmp_path, "window window.txt sleep rst_n result\n")
        cut_line(folder / "window.txt", 5)
    with pytest.raises(measure.MeasureError, match="fields"):
        measure.run_checks(folder)


def failing_script_output(folder):
    """Run measure.py on a folder that it cannot measure; it must exit 1 with failing figures."""
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "measure.py"), str(folder)],
                            capture_output=True, text=True, env={"PATH": "/usr/bin:/bin"})
    assert result.returncode == 1
    assert "errors = 999" in result.stdout
    return result.stdout


def test_script_exits_nonzero_with_failing_figures(tmp_path):
    print("checking the script's own exit on a missing checks file")
    failing_script_output(tmp_path)


def case_folder(tmp_path, checks, case, vdd="1.0"):
    """The same, with the supply line written ahead of the checks."""
    return folder_with(tmp_path, f"vdd {vdd}\n" + checks, case)


def launch_folder(tmp_path, checks):
    return case_folder(tmp_path, checks, "launch.txt")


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


def wake_folder(tmp_path, checks):
    shutil.copy(CASES / "glitch.txt", tmp_path / "glitch.txt")
    return case_folder(tmp_path, checks, "wake.txt")


@pytest.mark.parametrize("fraction, expected", [("0.6", 0), ("0.3", 1), ("0.2", 2)])
def test_low_counts_bits_above_the_level(tmp_path, fraction, expected):
    print(f"checking the bits above {fraction} of the supply at 1.5 ns")
    # at 1.5 ns mac0 is at 0.25 and mac1 at 0.5 of the supply
    folder = wake_folder(tmp_path, f"low glitch.txt mac 1.5e-9 {fraction}\n")
    assert measure.run_checks(folder)["errors"] == expected


def test_wake_waits_for_the_ground_to_stay_low(tmp_path):
    print("checking a wake whose ground bounces out of its band once")
    # SLEEP falls through half supply at 1.1 ns, the supply stays above 95 % from
    # 3.5 ns and the ground below 5 % from 5.5 ns, after a bounce at 4.5 to 5.5 ns
    folder = wake_folder(tmp_path, "wake wake.txt sleep vdds vsst 7e-9\n")
    assert measure.run_checks(folder)["wake_ns"] == pytest.approx(4.4, abs=1e-6)


@pytest.mark.parametrize("lines", [
    ["wake wake.txt sleep vdds vsst 7e-9\n", "wake wake.txt sleep vdds_slow vsst_fast 7e-9\n"],
    ["wake wake.txt sleep vdds_slow vsst_fast 7e-9\n", "wake wake.txt sleep vdds vsst 7e-9\n"],
])
def test_wake_takes_the_later_rail_and_the_worst_line(tmp_path, lines):
    print("checking the later rail of each wake and the worst of two wakes")
    # the slow supply enters its band at 6.5 ns, after the fast ground at 2.5 ns
    folder = wake_folder(tmp_path, "".join(lines))
    assert measure.run_checks(folder)["wake_ns"] == pytest.approx(5.4, abs=1e-6)


def test_wake_counts_a_dip_before_its_stop(tmp_path):
    print("checking that a supply dip before the stop time moves the wake")
    # the supply dips below 95 % from 7.5 to 8.5 ns
    folder = wake_folder(tmp_path, "wake wake.txt sleep vdds vsst 9.5e-9\n")
    assert measure.run_checks(folder)["wake_ns"] == pytest.approx(7.4, abs=1e-6)


def test_wake_unsettled_at_its_stop_fails(tmp_path):
    print("checking that a ground still out of its band at the stop time fails")
    folder = wake_folder(tmp_path, "wake wake.txt sleep vdds vsst 5e-9\n")
    assert measure.run_checks(folder)["wake_ns"] == measure.FAIL_NS


def test_peak_of_one_window(tmp_path):
    print("checking the peak current before 4 ns")
    # the current peaks at 20 mA at 2 ns and at 30 mA at 5 ns
    folder = wake_folder(tmp_path, "peak wake.txt supply_ma 0 4e-9 peak_ma\n")
    assert measure.run_checks(folder)["peak_ma"] == pytest.approx(20.0)


@pytest.mark.parametrize("windows", [("0 4e-9", "1e-9 7e-9"), ("1e-9 7e-9", "0 4e-9")])
def test_peak_takes_the_worst_window_in_either_order(tmp_path, windows):
    print(f"checking the worst peak of the windows {windows}")
    lines = "".join(f"peak wake.txt supply_ma {window} peak_ma\n" for window in windows)
    folder = wake_folder(tmp_path, lines)
    assert measure.run_checks(folder)["peak_ma"] == pytest.approx(30.0)


def entry_folder(tmp_path, checks):
    return case_folder(tmp_path, checks, "entry.txt")


def test_entry_times_the_later_rail_out_of_its_band(tmp_path):
    print("checking the entry into sleep: SLEEP up at 1.1 ns, VDDS out at 6.1 ns, VSST at 12.25 ns")
    figures = measure.run_checks(entry_folder(tmp_path, "entry entry.txt sleep vdds vsst 21e-9\n"))
    assert figures["entry_ns"] == pytest.approx(11.15, abs=1e-6)
    assert figures["errors"] == 0


@pytest.mark.parametrize("lines", [
    ["entry entry.txt sleep vdds vsst_early 21e-9\n", "entry entry.txt sleep vdds_fast vsst_slow 21e-9\n"],
    ["entry entry.txt sleep vdds_fast vsst_slow 21e-9\n", "entry entry.txt sleep vdds vsst_early 21e-9\n"],
])
def test_entry_takes_the_later_rail_and_the_worst_line(tmp_path, lines):
    print("checking the later rail of each entry (supply, then ground) and the worst of two")
    # vdds leaves at 5.0 ns and vsst_early at 3.775 ns; vdds_fast at 2.9 ns and vsst_slow at 17.9 ns
    figures = measure.run_checks(entry_folder(tmp_path, "".join(lines)))
    assert figures["entry_ns"] == pytest.approx(17.9, abs=1e-6)
    assert figures["errors"] == 0


def test_entry_counts_a_rail_that_stays(tmp_path):
    print("checking that a ground held at its rail is an error and fails the entry time")
    figures = measure.run_checks(entry_folder(tmp_path, "entry entry.txt sleep vdds vsst_stuck 21e-9\n"))
    assert figures["errors"] == 1
    assert figures["entry_ns"] == measure.FAIL_NS


def test_entry_before_the_rails_leave_counts_both(tmp_path):
    print("checking an entry whose stop comes before either rail leaves its band")
    figures = measure.run_checks(entry_folder(tmp_path, "entry entry.txt sleep vdds vsst 5e-9\n"))
    assert figures["errors"] == 2


def test_script_fails_the_wake_time_when_it_cannot_measure(tmp_path):
    print("checking the script's failing figures for a wake with no waveform")
    (tmp_path / "checks.txt").write_text("vdd 1.08\nwake missing.txt sleep vdds vsst 7e-9\n")
    stdout = failing_script_output(tmp_path)
    assert f"wake_ns = {measure.FAIL_NS}" in stdout


def window_folder(tmp_path, checks):
    return case_folder(tmp_path, checks, "window.txt", vdd="1.2")


def test_window_finds_the_highest_bit_and_its_time(tmp_path, capsys):
    print("checking the clamped outputs between the fall of sleep and the rise of rst_n")
    # sleep falls through 0.6 V at 1.1 ns and rst_n rises through it at 6.1 ns, where
    # flag1, on its way up, is at 0.3 V
    folder = window_folder(tmp_path, "window window.txt sleep rst_n clamp_in result flag\n")
    figures = measure.run_checks(folder)
    assert figures["clamp_peak_pct"] == pytest.approx(25.0, abs=1e-6)
    assert "flag1 peaks at 300.0 mV (25.00 %) at 6.100 ns" in capsys.readouterr().out


def test_window_fails_a_pulse_inside_and_passes_pulses_outside(tmp_path, capsys):
    print("checking a 0.25 V pulse inside the window and 0.3 and 0.4 V pulses outside it")
    folder = window_folder(tmp_path, "window window.txt sleep rst_n result\n")
    inside = measure.run_checks(folder)["clamp_peak_pct"]
    assert "result1 peaks at 250.0 mV" in capsys.readouterr().out
    assert inside == pytest.approx(100 * 0.25 / 1.2, abs=1e-6)
    assert inside > 10
    # clamp_in1 pulses at 0.5 and 7.0 ns, outside the window, and clamp_in0 to 0.05 V at 3 ns
    folder = window_folder(tmp_path, "window window.txt sleep rst_n clamp_in\n")
    outside = measure.run_checks(folder)["clamp_peak_pct"]
    assert outside == pytest.approx(100 * 0.05 / 1.2, abs=1e-6)
    assert outside < 10


@pytest.mark.parametrize("buses", ["clamp_in result", "result clamp_in"])
def test_window_takes_the_highest_bus_in_either_order(tmp_path, buses):
    print(f"checking the highest of the buses {buses}")
    folder = window_folder(tmp_path, f"window window.txt sleep rst_n {buses}\n")
    assert measure.run_checks(folder)["clamp_peak_pct"] == pytest.approx(100 * 0.25 / 1.2, abs=1e-6)


@pytest.mark.parametrize("order", [("clamp_in", "result"), ("result", "clamp_in")])
def test_window_takes_the_worst_line_in_either_order(tmp_path, order):
    print(f"checking the worst of two window lines {order}")
    lines = "".join(f"window window.txt sleep rst_n {bus}\n" for bus in order)
    folder = window_folder(tmp_path, lines)
    assert measure.run_checks(folder)["clamp_peak_pct"] == pytest.approx(100 * 0.25 / 1.2, abs=1e-6)


@pytest.mark.parametrize("waveform", ["missing", "garbled"])
def test_script_fails_the_window_when_it_cannot_measure(tmp_path, waveform):
    print(f"checking the script's failing figures for a window over a {waveform} waveform")
    (tmp_path / "checks.txt").write_text("vdd 1.08\nwindow window.txt sleep rst_n clamp_in result flag\n")
    if waveform == "garbled":
        (tmp_path / "window.txt").write_text("time v(sleep)\n0 1.08\n1e-9 half\n")
    stdout = failing_script_output(tmp_path)
    assert f"clamp_peak_pct = {measure.FAIL_PCT}" in stdout


@pytest.mark.parametrize("make_folder, checks, message", [
    (wake_folder, "wake wake.txt sleep vdds ground 7e-9\n", "not in the waveform"),
    (wake_folder, "wake wake.txt vdds vdds vsst 7e-9\n", "does not fall"),
    (wake_folder, "wake wake.txt sleep vdds vsst 1e-9\n", "does not fall"),
    (wake_folder, "wake wake.txt sleep vdds vsst\n", "cannot read"),
    (wake_folder, "wake wake.txt sleep vdds vsst 12e-9\n", "outside the waveform"),
    (wake_folder, "peak wake.txt supply_ma 4e-9 2e-9 peak_ma\n", "empty"),
    (wake_folder, "peak wake.txt current 0 4e-9 peak_ma\n", "not in the waveform"),
    (wake_folder, "low glitch.txt mac 1e-9 low\n", "could not convert"),
    (entry_folder, "entry entry.txt vdds vdds vsst 21e-9\n", "does not rise"),
    (entry_folder, "entry entry.txt sleep vdds vsst 1e-9\n", "does not rise"),
    (entry_folder, "entry entry.txt sleep vdds gate 21e-9\n", "not in the waveform"),
    (entry_folder, "entry entry.txt sleep vdds vsst\n", "cannot read"),
    (entry_folder, "entry missing.txt sleep vdds vsst 21e-9\n", "missing"),
    (window_folder, "window missing.txt sleep rst_n result\n", "missing"),
    (window_folder, "window window.txt sleep reset result\n", "reset is not in the waveform"),
    (window_folder, "window window.txt sleep rst_n busy\n", "bus busy is not"),
    (window_folder, "window window.txt rst_n rst_n result\n", "rst_n does not fall"),
    (window_folder, "window window.txt sleep sleep result\n", "sleep does not rise"),
    (window_folder, "window window.txt sleep rst_n\n", "cannot read"),
])
def test_garbled_sleep_checks_fail(tmp_path, make_folder, checks, message):
    print(f"checking that a garbled sleep check fails: {checks.strip()}")
    with pytest.raises(measure.MeasureError, match=message):
        measure.run_checks(make_folder(tmp_path, checks))
