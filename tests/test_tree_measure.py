"""Tests of the adder tree comparison's measurement script."""

import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "tree"
sys.path.insert(0, str(ROOT / "sweeps"))

import tree_measure  # noqa: E402
from measure import FAIL_NS, MeasureError  # noqa: E402


def run_folder(tmp_path, checks=None):
    """Copy the tree case into a run folder, with its own checks or the ones given."""
    for name in ("outputs.txt", "sums.txt", "checks.txt"):
        shutil.copy(CASES / name, tmp_path / name)
    (tmp_path / tree_measure.CHECK_FILE).write_text(checks or (CASES / "checks.txt").read_text())
    return tmp_path


def reverse_columns(path):
    """Rewrite a waveform file with every column but time in reverse order."""
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    path.write_text("\n".join(" ".join(row[:1] + row[:0:-1]) for row in rows) + "\n")


def test_known_answer(tmp_path):
    print("checking delay, slowest edge and lowest swing of the tree case")
    figures = tree_measure.run_checks(run_folder(tmp_path))
    # MAC1 falls last through half VDD at 3.75 ns, 2.75 ns after in0 at 1.0 ns
    assert figures["step_delay_ns"] == pytest.approx(2.75, abs=1e-6)
    # MAC1 falls from 80 to 20 % in 0.9 ns, slower than any rise
    assert figures["step_edge_ns"] == pytest.approx(0.9, abs=1e-6)
    # node b peaks at 0.7 V and settles at 0.6 V, node c returns to 0 and does not count
    assert figures["step_swing_mv"] == pytest.approx(700.0, abs=1e-3)
    assert figures["errors"] == 0


def test_columns_in_either_order(tmp_path):
    print("checking that the worst is found with the columns reversed")
    folder = run_folder(tmp_path)
    reverse_columns(folder / "outputs.txt")
    reverse_columns(folder / "sums.txt")
    figures = tree_measure.run_checks(folder)
    assert figures["step_delay_ns"] == pytest.approx(2.75, abs=1e-6)
    assert figures["step_edge_ns"] == pytest.approx(0.9, abs=1e-6)
    assert figures["step_swing_mv"] == pytest.approx(700.0, abs=1e-3)


@pytest.mark.parametrize("rise, fall", [(0.3, 0.9), (0.9, 0.3)])
def test_slowest_edge_takes_either_direction(rise, fall):
    print(f"checking the slowest of a {rise} ns rise and a {fall} ns fall")
    times = [0.0, 1.0, 1.0 + rise / 0.6, 5.0, 5.0 + fall / 0.6, 9.0]
    signal = [0.0, 0.0, 1.0, 1.0, 0.0, 0.0]
    assert tree_measure.slowest_edge(times, signal, 0.5, 9.0, 1.0) == pytest.approx(max(rise, fall))


def test_pulse_short_of_the_far_level_is_no_edge():
    print("checking that a pulse to 70 % of VDD makes no edge")
    times = [0.0, 1.0, 2.0, 3.0, 4.0]
    signal = [0.0, 0.0, 0.7, 0.0, 0.0]
    assert tree_measure.slowest_edge(times, signal, 0.5, 4.0, 1.0) is None


@pytest.mark.parametrize("sums, what", [("0 5.9e-9 7", "final sum"), ("4 5.9e-9 5", "sum before the edge")])
def test_wrong_sum_fails_the_delay(tmp_path, sums, what):
    print(f"checking that a wrong {what} fails the run")
    folder = run_folder(tmp_path, f"vdd 1.0\nrun step outputs.txt sums.txt 0.5e-9 {sums}\n")
    figures = tree_measure.run_checks(folder)
    assert figures["errors"] == 1
    assert figures["step_delay_ns"] == FAIL_NS
    assert tree_measure.main(["tree_measure.py", str(folder)]) == 1


@pytest.mark.parametrize("checks, message", [
    ("vdd 1.0\nrun step outputs.txt missing.txt 0.5e-9 0 5.9e-9 5\n", "missing"),
    ("vdd 1.0\nrun step missing.txt sums.txt 0.5e-9 0 5.9e-9 5\n", "missing"),
    ("vdd 1.0\nrun step outputs.txt sums.txt 0.5e-9 0 5.9e-9\n", "cannot read"),
    ("vdd 1.0\nrun step outputs.txt sums.txt soon 0 5.9e-9 5\n", "could not convert"),
    ("run step outputs.txt sums.txt 0.5e-9 0 5.9e-9 5\n", "supply line"),
    ("vdd 1.0\nrun step sums.txt sums.txt 0.5e-9 0 5.9e-9 5\n", "no v\\(in0\\)"),
    ("vdd 1.0\nrun step outputs.txt sums.txt 0.5e-9 0 9e-9 5\n", "outside the waveform"),
    ("vdd 1.0\n", "no runs"),
])
def test_garbled_input_fails(tmp_path, checks, message):
    print(f"checking that a garbled input fails: {message}")
    folder = run_folder(tmp_path, checks)
    with pytest.raises(MeasureError, match=message):
        tree_measure.run_checks(folder)
    assert tree_measure.main(["tree_measure.py", str(folder)]) == 1


def test_garbled_waveform_fails(tmp_path):
    print("checking that a cut waveform line fails")
    folder = run_folder(tmp_path)
    lines = (folder / "sums.txt").read_text().splitlines()
    lines[40] = " ".join(lines[40].split()[:3])
    (folder / "sums.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="fields"):
        tree_measure.run_checks(folder)


def test_missing_checks_file_fails(tmp_path):
    print("checking that a run folder without its checks fails")
    with pytest.raises(MeasureError, match="missing"):
        tree_measure.run_checks(tmp_path)
