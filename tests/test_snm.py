"""Tests of the read SNM measurement."""

import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
SCRIPT = os.path.join(ROOT, "benches", "snm.py")
sys.path.insert(0, os.path.join(ROOT, "benches"))

import snm  # noqa: E402


def run(case):
    result = subprocess.run(
        [sys.executable, SCRIPT, os.path.join(CASES, case)],
        capture_output=True, text=True, check=False,
    )
    print(result.stderr, end="")
    figures = [line for line in result.stdout.splitlines() if line.startswith("snm_mv = ")]
    assert len(figures) == 1, result.stdout
    return result.returncode, float(figures[0].split("=")[1])


def case_lobes(case):
    folder = os.path.join(CASES, case)
    return snm.lobes(snm.read_curve(os.path.join(folder, snm.FORCE_Q)),
                     snm.read_curve(os.path.join(folder, snm.FORCE_QB)))


# Ramps from 0.4 to 0.6 V on a 1 V supply fit a 0.4 V square in each lobe.
def test_symmetric_ramps_known_answer():
    code, value = run("snm_ramp_even")
    assert code == 0
    assert value == pytest.approx(400.0, abs=1.0)


# Steep steps at 0.3 V (Q side) and 0.5 V (QB side) leave lobes of about
# 0.3 V and 0.5 V. The steps are 20 mV wide, which gives 293.9 and 493.9 mV.
@pytest.mark.parametrize("case, q_low_lobe, q_high_lobe", [
    ("snm_q_low_small", 0.2939, 0.4939),
    ("snm_q_high_small", 0.4939, 0.2939),
])
def test_smaller_lobe_in_either_order(case, q_low_lobe, q_high_lobe):
    q_low, q_high = case_lobes(case)
    assert q_low == pytest.approx(q_low_lobe, abs=0.002)
    assert q_high == pytest.approx(q_high_lobe, abs=0.002)
    code, value = run(case)
    assert code == 0
    assert value == pytest.approx(293.9, abs=2.0)


@pytest.mark.parametrize("case", ["snm_monostable", "snm_garbled", "snm_missing", "no_such_case"])
def test_bad_input_fails(case):
    code, value = run(case)
    assert code != 0
    assert value < 0
