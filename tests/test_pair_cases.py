"""Kept worst pairs and the pair deck"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import model_bench  # noqa: E402
import timing  # noqa: E402
import tree  # noqa: E402


def test_kept_pairs_read_with_their_sums():
    print("reading every kept pair and its MAC before and after")
    sums = {}
    for path in sorted((CASES / "mac_pairs").glob("*.txt")):
        weights, before, after = model_bench.read_pair_case(path)
        sums[path.stem] = (tree.reference_mac(weights, before), tree.reference_mac(weights, after))
    assert sums["model_ss_97_63"] == (97, 63)
    assert sums["unit_delay_64_111"] == (64, 111)
    for name, (before, after) in sums.items():
        low, high = name.split("_")[-2:]
        assert (before, after) == (int(low), int(high)), name


@pytest.mark.parametrize("case, reason", [("no_after", "in_after"), ("no_equals", "unparsed"),
                                          ("weight_too_large", "0..15"), ("short_vector", "16 IN bits")])
def test_garbled_pair_cases_fail(case, reason):
    print(f"checking that the pair case {case} fails")
    with pytest.raises(ValueError, match=reason):
        model_bench.read_pair_case(CASES / "pair_case" / f"{case}.txt")
    with pytest.raises(OSError):
        model_bench.read_pair_case(CASES / "pair_case" / "absent.txt")


def test_pair_deck_sets_the_pair_on_the_compute_fixture():
    print("building the pair deck of the mac bench's pair from the compute fixture")
    network = timing.Network(tree.load_tree(ROOT))
    pair = model_bench.read_pair_case(CASES / "mac_pairs" / "model_ss_97_63.txt")
    settings = {"header": "header.spice", "netlist": "cells.spice"}
    deck = model_bench.pair_deck(settings, network, pair, 0, "pair_b")
    fixture = (ROOT / "benches" / "compute_path.sp").read_text()
    assert "xtree p0_0 p0_1" in deck and "xtree p0_0 p0_1" in fixture
    assert "top/bitcell_array.sp" not in deck
    assert "$ROOT" not in deck
    assert ".param weight0=7 in_start0=0 in_mid0=1" in deck
    assert ".param weight15=13 in_start15=1 in_mid15=1" in deck
    assert deck.index(".param weight0=15") < deck.index(".param weight0=7")
    assert "wrdata pair_b.txt v(in0) v(mac0)" in deck
    assert f".tran {model_bench.PAIR_STEP_PS}p 4.54n" in deck


def test_pair_deck_holds_the_first_vector_and_moves_early():
    print("checking that the pair deck holds its logic nets and moves its sources at 0.5 ns")
    network = timing.Network(tree.load_tree(ROOT))
    pair = model_bench.read_pair_case(CASES / "mac_pairs" / "model_ss_97_63.txt")
    deck = model_bench.pair_deck({"header": "header.spice", "netlist": "cells.spice"}, network, pair, 0)
    assert "bhold_xtree_xlevel4_con5 xtree.xlevel4.con5 0" in deck
    assert ".ic v(t0)" not in deck
    assert deck.index(".param mid_at=2n") < deck.index(".param mid_at=0.5n") < deck.index(".tran")
