"""Unit-delay timing of the adder tree"""

import shlex
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import tree  # noqa: E402

PAIR_FILE = ROOT / "tests" / "cases" / "mac_longest_pair.txt"


@pytest.fixture(scope="module")
def timing():
    return tree.Timing(tree.load_tree(ROOT))


def one_row(row, weight):
    weights = [0] * 16
    weights[row] = weight
    low = [0] * 16
    high = [0] * 16
    high[row] = 1
    return weights, low, high


def changed(outputs):
    return {name: events for name, events in outputs.items() if events}


def test_single_sum_path(timing):
    # W0 = 1 moves only MAC0: input path, then one sum arc in each of the
    # four levels, 0.40 + 4 x 0.30 ns.
    weights, low, high = one_row(0, 1)
    settle, before, after, outputs = timing.settle(weights, low, high)
    assert (before, after) == (0, 1)
    assert changed(outputs) == {"mac0": [(pytest.approx(1.60), 1)]}
    assert settle == pytest.approx(1.60, abs=1e-9)

    settle, before, after, outputs = timing.settle(weights, high, low)
    assert (before, after) == (1, 0)
    assert changed(outputs) == {"mac0": [(pytest.approx(1.60), 0)]}
    assert settle == pytest.approx(1.60, abs=1e-9)


def test_path_through_product_driver(timing):
    # W5 = 2 moves only MAC1: input path, product driver, four sum arcs and
    # the output inverter of level 4, 0.40 + 0.07 + 4 x 0.30 + 0.07 ns.
    weights, low, high = one_row(5, 2)
    settle, before, after, outputs = timing.settle(weights, low, high)
    assert (before, after) == (0, 2)
    assert changed(outputs) == {"mac1": [(pytest.approx(1.74), 1)]}
    assert settle == pytest.approx(1.74, abs=1e-9)


def test_glitch_counts(timing):
    # MAC is 8 before and after, but MAC3 falls when the level-1 sum of rows
    # 0 and 1 drops to 7 and rises again when the carry of 7 + 1 ripples
    # through level 2: 0.40 + 0.30 + 3 x 0.15 + 0.30 + 0.30 + 0.30 + 0.07 ns.
    weights = [8, 7, 1] + [0] * 13
    before_bits = [1] + [0] * 15
    after_bits = [0, 1, 1] + [0] * 13
    settle, before, after, outputs = timing.settle(weights, before_bits, after_bits)
    print(f"glitch case outputs: {changed(outputs)}")
    assert (before, after) == (8, 8)
    assert [value for _, value in outputs["mac3"]] == [0, 1]
    assert outputs["mac3"][-1][0] == pytest.approx(2.12)
    assert settle == pytest.approx(2.12, abs=1e-9)


def test_delay_table_is_used(timing):
    doubled = {key: (2 * rise, 2 * fall) for key, (rise, fall) in tree.ARC_DELAYS_NS.items()}
    slow = tree.Timing(tree.load_tree(ROOT), doubled)
    weights, low, high = one_row(5, 2)
    assert slow.settle(weights, low, high)[0] == pytest.approx(3.48, abs=1e-9)


def test_rise_and_fall_delays_apart():
    # Slow only the rising input path: MAC0 rising waits, falling does not.
    delays = dict(tree.ARC_DELAYS_NS)
    delays[("input_path", "IN", "P")] = (1.40, 0.40)
    skewed = tree.Timing(tree.load_tree(ROOT), delays)
    weights, low, high = one_row(0, 1)
    assert skewed.settle(weights, low, high)[0] == pytest.approx(2.60, abs=1e-9)
    assert skewed.settle(weights, high, low)[0] == pytest.approx(1.60, abs=1e-9)


def test_missing_arc_delay():
    delays = dict(tree.ARC_DELAYS_NS)
    del delays[("full_adder", "CI", "CON")]
    with pytest.raises(KeyError, match="CON"):
        tree.Timing(tree.load_tree(ROOT), delays)


def test_no_change_settles_at_zero(timing):
    weights = [15] * 16
    bits = [1, 0] * 8
    settle, before, after, outputs = timing.settle(weights, bits, bits)
    assert settle == 0.0
    assert before == after == 120
    assert not changed(outputs)


def test_full_swing_within_route(timing):
    route = timing.longest_route()
    for before_bits, after_bits, before_mac, after_mac in (([0] * 16, [1] * 16, 0, 240),
                                                           ([1] * 16, [0] * 16, 240, 0)):
        settle, before, after, _ = timing.settle([15] * 16, before_bits, after_bits)
        print(f"{before_mac} -> {after_mac}: {settle:.3f} ns, route {route:.3f} ns")
        assert (before, after) == (before_mac, after_mac)
        assert 1.0 < settle <= route


class OrderedTiming:
    """Stand-in whose settle time is the number of rows rising, or falling."""

    def __init__(self, sign):
        self.sign = sign

    def settle(self, weights, before, after):
        return float(self.sign * (sum(after) - sum(before))), 0, 0, {}


@pytest.mark.parametrize("sign, expected", [(1, ([0] * 16, [1] * 16)), (-1, ([1] * 16, [0] * 16))])
def test_search_keeps_longest_in_either_order(sign, expected):
    time, pair = tree.search_longest(OrderedTiming(sign), pairs=2, seed=1)
    assert time == 16.0
    assert (pair[1], pair[2]) == expected


def test_pair_file_rejects_garbage(tmp_path):
    text = PAIR_FILE.read_text()
    headless = tmp_path / "headless.txt"
    headless.write_text("\n".join(text.splitlines()[1:]) + "\n")
    with pytest.raises(ValueError):
        tree.read_pair(headless)
    short = tmp_path / "short.txt"
    short.write_text(text.replace("weights = ", "weights = 3 "))
    with pytest.raises(ValueError):
        tree.read_pair(short)
    with pytest.raises(FileNotFoundError):
        tree.read_pair(tmp_path / "absent.txt")


def test_committed_pair_is_consistent(timing):
    pair = tree.read_pair(PAIR_FILE)
    settle, before, after, _ = timing.settle(pair["weights"], pair["in_before"], pair["in_after"])
    print(f"committed pair: MAC {before} -> {after}, {settle:.3f} ns")
    assert before == pair["mac_before"] == tree.reference_mac(pair["weights"], pair["in_before"])
    assert after == pair["mac_after"] == tree.reference_mac(pair["weights"], pair["in_after"])
    assert settle == pytest.approx(pair["settle_ns"], abs=5e-4)
    assert settle >= timing.settle([15] * 16, [0] * 16, [1] * 16)[0]
    assert settle >= timing.settle([15] * 16, [1] * 16, [0] * 16)[0]


def test_search_command_reproduces_pair(tmp_path):
    command = tree.read_pair(PAIR_FILE)["command"]
    words = shlex.split(command)
    assert words[:3] == ["python3", "model/tree.py", "search"]
    assert "--out" in words
    words[words.index("--out") + 1] = str(tmp_path / "pair.txt")
    print(f"running: {' '.join(words)}")
    subprocess.run([sys.executable] + words[1:], cwd=ROOT, check=True)
    expected = PAIR_FILE.read_text().splitlines()[1:]
    assert (tmp_path / "pair.txt").read_text().splitlines()[1:] == expected
