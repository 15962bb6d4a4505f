"""Operating point holds of the compute path"""

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "levels"
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import compute_levels  # noqa: E402
import timing  # noqa: E402
import tree  # noqa: E402

PAIR_WEIGHTS = [7, 11, 8, 5, 3, 15, 7, 6, 6, 6, 13, 13, 11, 9, 7, 13]
PAIR_BEFORE = [0, 1, 0, 1, 1, 1, 1, 0, 0, 1, 1, 1, 1, 0, 0, 1]


@pytest.fixture(scope="module")
def network():
    return timing.Network(tree.load_tree(ROOT))


def mac_levels(levels, network):
    return sum(levels[net] << bit for bit, net in enumerate(network.outputs))


def test_committed_file_is_the_generated_one(network):
    print("comparing benches/compute_levels.sp with a fresh one from the tree's netlist")
    assert compute_levels.OUTPUT.read_text() == compute_levels.text(network), \
        "run python3 benches/compute_levels.py after a change of the tree"


@pytest.mark.parametrize("weights, in_bits, mac", [
    ([15] * 16, [1] * 16, 240),
    ([15] * 16, [0] * 16, 0),
    (PAIR_WEIGHTS, PAIR_BEFORE, 97),
    ([1, 2] + [0] * 14, [1, 1] + [0] * 14, 3),
    ([2, 1] + [0] * 14, [1, 0] + [0] * 14, 2),
])
def test_levels_give_the_sum(network, weights, in_bits, mac):
    print(f"evaluating the level parameters for MAC {mac}")
    levels = compute_levels.levels(network, weights, in_bits)
    assert mac_levels(levels, network) == mac
    assert levels["pn0_1"] == 1 - ((weights[0] >> 1) & in_bits[0])


def test_levels_match_the_tree_on_every_net(network):
    print("checking every net's level against the tree's own evaluation")
    values = network.values(PAIR_WEIGHTS, PAIR_BEFORE)
    levels = compute_levels.levels(network, PAIR_WEIGHTS, PAIR_BEFORE)
    nets = [net for net in values if net not in ("vdd", "vss", "vsst")]
    assert len(nets) == 380
    assert {net: levels[net] for net in nets} == {net: values[net] for net in nets}


def test_every_hold_lets_go(network):
    print("checking that each logic net has one hold and that every hold is released")
    holds = [line for line in compute_levels.text(network).splitlines() if line.startswith("bhold")]
    nodes = [line.split()[1] for line in holds]
    assert len(nodes) == len(set(nodes)) == 16 * 4 + 380 + 8
    assert "xtree.xlevel4.con5" in nodes and "p15_3" in nodes and "sink7" in nodes and "inb15" in nodes
    assert all(line.endswith("*max(0, 1 - time/50e-12)") for line in holds)
    released = re.search(r"bhold_sink0 sink0 0 I = 0.1\*\(V\(sink0\) - \{vdd\*\(1 - level_mac0\)\}\)", "\n".join(holds))
    assert released


@pytest.mark.parametrize("case, reason", [("garbled", "unparsed"), ("stray_word", "unknown name and"),
                                          ("undefined", "unknown name level_p0_9")])
def test_broken_files_fail(network, case, reason):
    print(f"checking that the levels file {case} fails")
    with pytest.raises(compute_levels.LevelError, match=reason):
        compute_levels.levels(network, [0] * 16, [0] * 16, CASES / f"{case}.sp")
    with pytest.raises(OSError):
        compute_levels.levels(network, [0] * 16, [0] * 16, CASES / "absent.sp")


def test_gate_before_its_driver_fails(network):
    print("checking that a gate reading an undriven net fails")
    broken = timing.Network.__new__(timing.Network)
    broken.gates = list(reversed(network.gates))
    broken.outputs = network.outputs
    broken.products = network.products
    with pytest.raises(compute_levels.LevelError, match="before it is driven"):
        compute_levels.text(broken)
