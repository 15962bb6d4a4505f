#!/usr/bin/env python3
"""Logic levels of the IP for the operating points of its benches."""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import tree  # noqa: E402

NODESETS = ROOT / "benches" / "ip_nodesets.sp"
SLEEP_LEVELS = ROOT / "benches" / "ip_sleep_ic.sp"

# rails that the benches set themselves where they hold them
RAILS = ("xip.vdds", "xip.xcol.vsst")

# transistor models of the kit, by the type of switch they make
MODELS = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}


class NetlistError(Exception):
    pass


class Subckt:
    def __init__(self, name, ports):
        self.name = name
        self.ports = ports
        self.devices = []
        self.instances = []


def parse_netlist(paths):
    """Read the subcircuits of SPICE files, keeping MOS switches and instances."""
    subckts = {}
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise NetlistError(f"netlist {path} is missing")
        current = None
        try:
            lines = list(tree.logical_lines(path))
        except tree.TreeNetlistError as error:
            raise NetlistError(str(error)) from None
        for number, line in lines:
            fields = line.lower().split()
            where = f"{path}:{number}"
            if fields[0] == ".subckt":
                if current is not None or len(fields) < 2:
                    raise NetlistError(f"{where}: unexpected .subckt")
                ports = [field for field in fields[2:] if "=" not in field]
                current = Subckt(fields[1], ports)
                subckts[current.name] = current
            elif fields[0] == ".ends":
                if current is None:
                    raise NetlistError(f"{where}: .ends outside a subcircuit")
                current = None
            elif current is None or fields[0].startswith("."):
                continue
            elif fields[0].startswith("x"):
                nodes = [field for field in fields[1:] if "=" not in field]
                if len(nodes) < 2:
                    raise NetlistError(f"{where}: instance without nodes")
                model, nodes = nodes[-1], nodes[:-1]
                if model in MODELS:
                    if len(nodes) != 4:
                        raise NetlistError(f"{where}: a transistor needs four nodes")
                    current.devices.append((MODELS[model], nodes[0], nodes[1], nodes[2]))
                else:
                    current.instances.append((fields[0], model, nodes))
            elif not fields[0].startswith("c"):
                raise NetlistError(f"{where}: cannot read the element {fields[0]}")
        if current is not None:
            raise NetlistError(f"{path}: .subckt {current.name} has no .ends")
    return subckts


def flatten(subckts, top, pins, prefix, skip=(), quiet=()):
    """Flatten top, its ports mapped by pins, into switches on flat node names.

    Instances in skip are left out. Nodes inside instances in quiet are
    evaluated but not returned among the nodes that may be written.
    """
    devices = []
    owned = set()

    def walk(name, path, nets, loud):
        subckt = subckts.get(name)
        if subckt is None:
            raise NetlistError(f"subcircuit {name} is not defined")
        if len(nets) != len(subckt.ports):
            raise NetlistError(f"{path or 'top'}: {name} has {len(subckt.ports)} ports, "
                               f"{len(nets)} nodes given")
        local = dict(zip(subckt.ports, nets))

        def net(node):
            if node not in local:
                local[node] = f"{path}.{node}"
                if loud:
                    owned.add(local[node])
            return local[node]

        for kind, drain, gate, source in subckt.devices:
            devices.append((kind, net(drain), net(gate), net(source)))
        for instance, model, nodes in subckt.instances:
            child = f"{path}.{instance}"
            if child in skip:
                continue
            walk(model, child, [net(node) for node in nodes], loud and child not in quiet)

    walk(top, prefix, [pins[port] for port in subckts[top].ports], True)
    return devices, owned


def evaluate(devices, fixed, seeds, rounds=200):
    """Switch-level levels (0, 1 or None) of every node of the switches.

    fixed holds the driven nodes. A node takes a level when an on path joins it
    to a driven node of that level and no path that may be on joins it to the
    other. A seeded node that nothing decides keeps its seed, which is how a
    latch is given its state. Once the driven levels have settled, a group of
    nodes that no path may drive, such as the node between two off transistors
    of a stack, takes the level that every decided node beyond its off
    transistors holds, as leakage takes it there, and keeps it while the levels
    settle again.
    """
    nodes = set(fixed)
    for _, drain, gate, source in devices:
        nodes.update((drain, gate, source))
    levels = {node: fixed.get(node, seeds.get(node)) for node in nodes}
    leaked = {}
    for _ in range(rounds):
        for _ in range(rounds):
            sure, maybe, off = switch_graphs(devices, nodes, levels)
            sure_reach = reach(sure, fixed)
            maybe_reach = reach(maybe, fixed)
            new = {}
            for node in nodes:
                if node in fixed:
                    new[node] = fixed[node]
                elif len(maybe_reach[node]) == 1 and sure_reach[node] == maybe_reach[node]:
                    new[node] = next(iter(maybe_reach[node]))
                else:
                    new[node] = seeds.get(node)
            groups = list(floating_groups(maybe, fixed, maybe_reach))
            for group in groups:
                held = {seeds[node] for node in group if node in seeds} or {leaked.get(node) for node in group}
                level = held.pop() if len(held) == 1 else None
                for node in group:
                    new[node] = level
            if new == levels:
                break
            levels = new
        else:
            raise NetlistError(f"the levels did not settle within {rounds} rounds")
        spread = dict(leaked)
        for group in groups:
            if any(node in seeds or leaked.get(node) is not None for node in group):
                continue
            members = set(group)
            held = {levels[other] for node in group for other in off[node] if other not in members} - {None}
            if len(held) == 1:
                spread.update((node, held.pop()) for node in group)
        if spread == leaked:
            return levels
        leaked = spread
    raise NetlistError(f"the levels of the floating nodes did not settle within {rounds} rounds")


def switch_graphs(devices, nodes, levels):
    """Neighbours of each node through switches that are on, that may be on, and that are off."""
    sure = {node: [] for node in nodes}
    maybe = {node: [] for node in nodes}
    off = {node: [] for node in nodes}
    for kind, drain, gate, source in devices:
        if drain == source:
            continue
        level = levels[gate]
        on = None if level is None else (level == 1) == (kind == "n")
        graph = off if on is False else maybe
        graph[drain].append(source)
        graph[source].append(drain)
        if on:
            sure[drain].append(source)
            sure[source].append(drain)
    return sure, maybe, off


def reach(edges, fixed):
    """Set of driven levels that each node reaches through edges."""
    found = {node: set() for node in edges}
    for level in (0, 1):
        sources = [node for node, value in fixed.items() if value == level and node in edges]
        stack = list(sources)
        seen = set(sources)
        while stack:
            node = stack.pop()
            found[node].add(level)
            for other in edges[node]:
                if other not in seen and other not in fixed:
                    seen.add(other)
                    stack.append(other)
    return found


def floating_groups(edges, fixed, reached):
    """Groups of undriven nodes joined by paths that may be on, reaching no driven node."""
    seen = set()
    for start in edges:
        if start in fixed or start in seen or reached[start]:
            continue
        group, stack = [], [start]
        seen.add(start)
        while stack:
            node = stack.pop()
            group.append(node)
            for other in edges[node]:
                if other not in seen and other not in fixed:
                    seen.add(other)
                    stack.append(other)
        yield group


# cases of the IP that the benches start from, as (asleep, level)
CASES = [(1, 0), (1, 1), (0, 0), (0, 1)]

REGISTERS = ["xra0", "xra1", "xra2", "xra3", "xrwe", "xrd0", "xrd1", "xrd2", "xrd3"]


def ip_pins(subckt):
    """Net of each port of cim_ip, with the outputs named as the benches name them."""
    pins = {}
    for port in subckt.ports:
        if port.startswith("result_"):
            pins[port] = "result" + port.split("_")[1]
        elif port in ("busy", "done", "q0", "q1", "q2", "q3"):
            pins[port] = port
        else:
            pins[port] = f"pin.{port}"
    return pins


def ip_case(pins, asleep, level):
    """Driven pins and seeded latches of the IP in one case."""
    fixed = {}
    for port, net in pins.items():
        if not net.startswith("pin."):
            continue
        if port == "vdd":
            fixed[net] = 1
        elif port == "sleep":
            fixed[net] = asleep
        elif port in ("vss", "clk", "rst_n", "sram_clk"):
            fixed[net] = 0
        else:
            fixed[net] = level
    # Every port register and sense amplifier holds a 1. Asleep at ff this
    # state leaked 37 nA more than one with every latch at 0.
    seeds = {f"xip.xcol.xport.{register}.s1": 0 for register in REGISTERS}
    seeds.update({f"xip.xcol.xport.xper.xsa{bit}.qn": 0 for bit in range(4)})
    # Each switched rail is driven: through its switch while awake, and by
    # leakage to the rail that its domain stays on while asleep.
    fixed.update({"xip.vdds": 1 - asleep, "xip.xcol.vsst": asleep})
    return fixed, seeds


def expression(levels):
    """A .nodeset value for the levels of CASES, in terms of vdd, asleep and level.

    The value is bilinear in asleep and level.
    """
    value = dict(zip(CASES, levels))
    terms = [
        (value[(0, 0)], ""),
        (value[(1, 0)] - value[(0, 0)], "asleep"),
        (value[(0, 1)] - value[(0, 0)], "level"),
        (value[(1, 1)] - value[(1, 0)] - value[(0, 1)] + value[(0, 0)], "asleep*level"),
    ]
    text = ""
    for weight, name in terms:
        if weight == 0:
            continue
        size = f"{abs(weight):g}"
        factor = name if size == "1" and name else f"{size}*{name}" if name else size
        text += (" - " if weight < 0 else " + " if text else "") + factor
    if not text:
        return "0"
    if text == "1":
        return "{vdd}"
    return "{vdd*" + (text if " " not in text else f"({text})") + "}"


def ip_levels(root=ROOT):
    """The value of every node of the IP outside its sequencer and array whose level the
    logic sets asleep, as an expression in vdd, asleep and level.

    Where the logic does not set the level awake, the level asleep stands in, since a
    wrong guess only costs the Newton iterations that fail before gmin stepping.
    """
    paths = sorted((root / "cells").glob("*.sp")) + sorted(
        path for path in (root / "top").glob("*.sp") if path.name != "sequencer_netlist.sp")
    subckts = parse_netlist(paths)
    if "cim_ip" not in subckts:
        raise NetlistError("cim_ip is not defined in top/")
    pins = ip_pins(subckts["cim_ip"])
    devices, owned = flatten(subckts, "cim_ip", pins, "xip", skip={"xip.xseq"}, quiet={"xip.xcol.xarray"})
    written = owned | {net for net in pins.values() if not net.startswith("pin.")}
    results = [evaluate(devices, *ip_case(pins, asleep, level)) for asleep, level in CASES]
    values = {}
    for node in sorted(written):
        levels = dict(zip(CASES, (result.get(node) for result in results)))
        if None in (levels[(1, 0)], levels[(1, 1)]):
            continue
        for level in (0, 1):
            if levels[(0, level)] is None:
                levels[(0, level)] = levels[(1, level)]
        values[node] = expression([levels[case] for case in CASES])
    return values


def files(values):
    """Text of the nodeset file and of the file of levels asleep, by path."""
    nodesets = [f".nodeset v({node})={value}" for node, value in values.items()]
    held = [f".ic v({node})={value}" for node, value in values.items() if node not in RAILS]
    return {
        NODESETS: ("* Logic levels of the IP as nodesets\n"
                   "* Written by benches/ip_levels.py from cells/ and top/. Needs the parameters\n"
                   "* asleep and level (0 or 1).\n" + "\n".join(nodesets) + "\n"),
        SLEEP_LEVELS: ("* Logic levels of the IP asleep, held in the operating point\n"
                       "* Written by benches/ip_levels.py from cells/ and top/. Needs the parameters\n"
                       "* asleep = 1 and level (0 or 1). VDDS and VSST are left to the bench.\n"
                       + "\n".join(held) + "\n"),
    }


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--check", action="store_true", help="fail if a written file is not current")
    args = parser.parse_args(argv[1:])
    try:
        texts = files(ip_levels())
    except NetlistError as error:
        print(f"ip_levels: {error}")
        return 1
    stale = 0
    for path, text in texts.items():
        name = path.relative_to(ROOT)
        if args.check:
            if not path.is_file() or path.read_text() != text:
                print(f"ip_levels: {name} is not current; run python3 benches/ip_levels.py")
                stale += 1
            else:
                print(f"ip_levels: {name} is current")
        else:
            path.write_text(text)
            print(f"ip_levels: wrote {name}, {text.count(chr(10)) - 3} lines")
    return 1 if stale else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
