"""Tests of the logic levels written for the IP's operating points."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "ip_levels"
sys.path.insert(0, str(ROOT / "benches"))

import ip_levels  # noqa: E402

PINS = {"a": "a", "b": "b", "y": "y", "z": "z", "s": "s", "vdd": "vdd", "vss": "vss", "gnd": "gnd"}


def chain_levels(a, b, gnd=0, seeds=None):
    subckts = ip_levels.parse_netlist([CASES / "gates.sp"])
    devices, owned = ip_levels.flatten(subckts, "chain", PINS, "xc")
    fixed = {"a": a, "b": b, "vdd": 1, "vss": 0, "gnd": gnd}
    return ip_levels.evaluate(devices, fixed, seeds or {}), owned


@pytest.mark.parametrize("a, b, y", [(0, 0, 1), (0, 1, 0), (1, 0, 1), (1, 1, 1)])
def test_gates_give_their_logic(a, b, y):
    print(f"checking the inverter and the NAND with a={a}, b={b}")
    levels, _ = chain_levels(a, b)
    assert levels["xc.n1"] == 1 - a
    assert levels["y"] == y


@pytest.mark.parametrize("a, b, mid", [(0, 1, 0), (1, 1, 0), (0, 0, 1), (1, 0, None)])
def test_stack_node_follows_its_path_or_its_neighbours(a, b, mid):
    print(f"checking the node between the NAND's pull-downs with a={a}, b={b}")
    # with both pull-downs off it sits between the high output and VSS, so it stays open
    assert chain_levels(a, b)[0]["xc.xn.mid"] == mid


@pytest.mark.parametrize("a, b, c, s1, s2", [(0, 0, 0, 1, 0), (0, 0, 1, 1, None), (0, 1, 1, 1, 1), (1, 0, 1, 1, 0), (1, 1, 0, 0, 0)])
def test_stack_of_three_takes_levels_from_both_ends(a, b, c, s1, s2):
    print(f"checking the NAND3's stack nodes with a={a}, b={b}, c={c}")
    subckts = ip_levels.parse_netlist([CASES / "gates.sp"])
    pins = {"a": "a", "b": "b", "c": "c", "y": "y", "vdd": "vdd", "vss": "vss"}
    devices, _ = ip_levels.flatten(subckts, "nand3", pins, "xg")
    levels = ip_levels.evaluate(devices, {"a": a, "b": b, "c": c, "vdd": 1, "vss": 0}, {})
    assert (levels["xg.s1"], levels["xg.s2"]) == (s1, s2)


@pytest.mark.parametrize("seed, q", [(0, 1), (1, 0)])
def test_latch_holds_its_seed(seed, q):
    print(f"checking the latch seeded with qb={seed}")
    levels, _ = chain_levels(0, 0, seeds={"xc.xl.qb": seed})
    assert levels["xc.xl.qb"] == seed
    assert levels["z"] == q


def test_latch_without_seed_is_open():
    print("checking that a latch with no seed and no write gets no level")
    levels, _ = chain_levels(0, 0)
    assert levels["z"] is None and levels["xc.xl.qb"] is None


def test_fight_is_left_open():
    print("checking that a pass gate writing against the loop gets no level")
    # en = b is high, so d = a drives qb against the loop's inverter, which the
    # switches alone cannot rank
    levels, _ = chain_levels(1, 1)
    assert levels["xc.xl.qb"] is None


@pytest.mark.parametrize("a, gnd, s", [(1, 0, 0), (0, 0, 1), (1, 1, 1), (0, 1, 1)])
def test_collapsed_ground_takes_its_domain_high(a, gnd, s):
    print(f"checking the inverter on a switched ground at {gnd} with a={a}")
    levels, _ = chain_levels(a, 0, gnd=gnd)
    assert levels["s"] == s


def test_flat_names_follow_the_instances():
    print("checking the flat node names")
    _, owned = chain_levels(0, 0)
    assert {"xc.n1", "xc.xn.mid", "xc.xl.qb"} <= owned
    assert "y" not in owned and "a" not in owned


@pytest.mark.parametrize("levels, text", [
    ([1, 1, 1, 1], "{vdd}"),
    ([0, 0, 0, 0], "0"),
    ([1, 1, 0, 0], "{vdd*asleep}"),
    ([0, 0, 1, 1], "{vdd*(1 - asleep)}"),
    ([0, 1, 0, 1], "{vdd*level}"),
    ([1, 0, 1, 0], "{vdd*(1 - level)}"),
    ([0, 1, 0, 0], "{vdd*asleep*level}"),
])
def test_expression_gives_each_case(levels, text):
    print(f"checking the expression of {levels}")
    assert ip_levels.expression(levels) == text
    for (asleep, level), value in zip(ip_levels.CASES, levels):
        shown = text.replace("{vdd", "{1").strip("{}").replace("asleep", str(asleep)).replace("level", str(level))
        assert eval(shown) == value


@pytest.mark.parametrize("case, message", [
    ("missing.sp", "is missing"),
    ("broken_ends.sp", "has no .ends"),
    ("broken_device.sp", "four nodes"),
    ("broken_element.sp", "cannot read the element"),
])
def test_garbled_netlist_fails(case, message):
    print(f"checking that {case} fails")
    with pytest.raises(ip_levels.NetlistError, match=message):
        ip_levels.parse_netlist([CASES / case])


def test_undefined_and_miswired_instances_fail():
    print("checking an undefined subcircuit and a wrong port count")
    subckts = ip_levels.parse_netlist([CASES / "gates.sp"])
    with pytest.raises(ip_levels.NetlistError, match="not defined"):
        ip_levels.flatten({**subckts, "top": top_with("nothing")}, "top", {}, "xt")
    with pytest.raises(ip_levels.NetlistError, match="ports"):
        ip_levels.flatten({**subckts, "top": top_with("inv", ["a"])}, "top", {}, "xt")


def top_with(model, nodes=("a", "y", "vdd", "vss")):
    top = ip_levels.Subckt("top", [])
    top.instances.append(("xi", model, list(nodes)))
    return top


def test_sleeping_ip_sets_its_domains():
    print("checking the levels of the sleeping IP from cells/ and top/")
    values = ip_levels.ip_levels()
    # tree at VDD asleep, inputs clamped low, the header's gate high
    assert values["xip.xcol.vsst"] == "{vdd*asleep}"
    assert values["xip.xcol.xtree.pn0_1"] == "{vdd}"
    assert values["xip.in0"] == "0"
    assert values["xip.xcol.inb0"] == "{vdd}"
    assert values["xip.xheader.gate"] == "{vdd*asleep}"
    assert not any(node.startswith(("xip.xseq.", "xip.xcol.xarray.")) for node in values)


def test_committed_files_are_current():
    print("checking that the committed level files match cells/ and top/")
    assert ip_levels.main(["ip_levels.py", "--check"]) == 0
