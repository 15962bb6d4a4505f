"""Row decoder wiring against the address"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tests"))

import decoder_eval  # noqa: E402


def test_every_address_raises_its_own_row():
    raised = decoder_eval.evaluate(ROOT / "top" / "decoder.sp")
    print("rows raised:", raised)
    assert raised == {address: [address] for address in range(16)}
    assert decoder_eval.check(ROOT / "top" / "decoder.sp") == []


def test_pa_pb_exchange_in_one_driver_is_wrong():
    path = CASES / "decoder_pa_pb_swapped.sp"
    # AND3 is symmetric, so every address still raises its own row
    assert decoder_eval.evaluate(path) == {address: [address] for address in range(16)}
    problems = decoder_eval.check(path)
    print(problems)
    assert any(problem.startswith("xwl6: PA on h1") for problem in problems)
    assert all(problem.startswith("xwl6:") for problem in problems)


def test_predecoder_inputs_exchanged_move_the_rows():
    path = CASES / "decoder_predecoders_swapped.sp"
    raised = decoder_eval.evaluate(path)
    print("rows raised:", raised)
    # address 6 is low half 2 and high half 1, so it lands on row 9, and back
    assert raised[6] == [9]
    assert raised[9] == [6]
    assert raised[1] == [4]
    assert raised[12] == [3]
    assert raised[0] == [0] and raised[15] == [15]
    problems = decoder_eval.check(path)
    assert "address 6 raises rows [9]" in problems
    assert "address 9 raises rows [6]" in problems


def test_exchanged_wordlines_are_wrong():
    path = CASES / "decoder_rows_swapped.sp"
    raised = decoder_eval.evaluate(path)
    assert raised[5] == [6] and raised[6] == [5]
    assert decoder_eval.check(path) == ["address 5 raises rows [6]", "address 6 raises rows [5]"]


def test_missing_predecoder_raises():
    with pytest.raises(decoder_eval.NetlistError, match="never driven"):
        decoder_eval.evaluate(CASES / "decoder_no_high_predecoder.sp")


def test_garbled_netlist_raises():
    with pytest.raises(decoder_eval.NetlistError, match="no .subckt decoder"):
        decoder_eval.evaluate(CASES / "decoder_garbled.sp")


def test_missing_file_raises():
    with pytest.raises(FileNotFoundError):
        decoder_eval.evaluate(CASES / "no_such_decoder.sp")


def test_command_line_exit_codes():
    print("checking the command line on a good and a bad netlist")
    assert decoder_eval.main(["decoder_eval", str(ROOT / "top" / "decoder.sp")]) == 0
    assert decoder_eval.main(["decoder_eval", str(CASES / "decoder_rows_swapped.sp")]) == 1
    assert decoder_eval.main(["decoder_eval", str(CASES / "no_such_decoder.sp")]) == 2
