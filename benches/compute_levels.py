#!/usr/bin/env python3
"""Operating point holds of the compute path"""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import timing  # noqa: E402
import tree  # noqa: E402

OUTPUT = ROOT / "benches" / "compute_levels.sp"
HOLD_SIEMENS = 0.1
RELEASE_PS = 50

# SPICE expression of each gate kind on the levels of its inputs
EXPRESSIONS = {
    "inv": "1 - {0}",
    "con": "1 - majority({0}, {1}, {2})",
    "sn": "1 - parity({0}, {1}, {2})",
}


class LevelError(Exception):
    pass


def level_name(net):
    return "level_" + re.sub(r"[^a-z0-9_]", "_", net.lower())


def node_name(net, network):
    """Node of a tree net as the compute path names it."""
    if net in network.products or net in network.outputs:
        return net
    return f"xtree.{net}"


def hold(node, level):
    """Behavioural source that holds a node at level times VDD during the operating
    point and lets go of it over the first RELEASE_PS of the transient."""
    name = "bhold_" + re.sub(r"[^a-z0-9_]", "_", node.lower())
    return (f"{name} {node} 0 I = {HOLD_SIEMENS}*(V({node}) - {{vdd*({level})}})"
            f"*max(0, 1 - time/{RELEASE_PS}e-12)")


def text(network):
    """The include file: level parameters of every net, then the holds."""
    lines = ["* Logic levels of the compute path and their operating point holds",
             "* Written by benches/compute_levels.py from the adder tree's netlist.", "",
             ".func majority(a, b, c) {a*b + a*c + b*c - 2*a*b*c}",
             ".func parity(a, b, c) {a + b + c - 2*(a*b + a*c + b*c) + 4*a*b*c}", ""]

    # products from the weights and the first input vector
    lines.append("* products")
    names = {}
    for row in range(tree.ROWS):
        for bit in range(tree.BITS):
            net = f"p{row}_{bit}"
            names[net] = level_name(net)
            lines.append(f".param {names[net]}={{bit(weight{row}, {bit})*in_start{row}}}")

    # gates in evaluation order
    lines += ["", "* adder tree gates, each after the drivers of its inputs"]
    for gate in network.gates:
        missing = [net for net in gate.inputs if net not in names and net not in ("vdd", "vss")]
        if missing:
            raise LevelError(f"{gate.name} reads {', '.join(missing)} before it is driven")
        if gate.output in names:
            raise LevelError(f"{gate.output} is driven twice")
        inputs = [{"vdd": "1", "vss": "0"}.get(net, names.get(net)) for net in gate.inputs]
        names[gate.output] = level_name(gate.output)
        lines.append(f".param {names[gate.output]}={{{EXPRESSIONS[gate.kind].format(*inputs)}}}")
    if len(set(names.values())) != len(names):
        raise LevelError("two nets share a level name")

    # holds: the row drivers, then every tree net, then the output loads
    lines += ["", "* Each logic net is held at its level for the operating point, which then",
              "* converges in a few gmin steps. The holds carry no current after the first",
              f"* {RELEASE_PS} ps, so the transient sees the circuit alone."]
    for row in range(tree.ROWS):
        level = f"in_start{row}"
        lines += [hold(f"t{row}", level), hold(f"u{row}", f"1 - {level}"),
                  hold(f"in{row}", level), hold(f"inb{row}", f"1 - {level}")]
    for net in sorted(names):
        lines.append(hold(node_name(net, network), names[net]))
    for bit, net in enumerate(network.outputs):
        lines.append(hold(f"sink{bit}", f"1 - {names[net]}"))
    return "\n".join(lines) + "\n"


PARAMETER = re.compile(r"^\.param (\w+)=\{(.*)\}$")
FUNCTIONS = {
    "bit": lambda word, bit: (int(word) >> int(bit)) & 1,
    "majority": lambda a, b, c: a * b + a * c + b * c - 2 * a * b * c,
    "parity": lambda a, b, c: a + b + c - 2 * (a * b + a * c + b * c) + 4 * a * b * c,
}


def levels(network, weights, in_bits, path=OUTPUT):
    """Evaluate the level parameters of an include file for one vector, by net."""
    values = {f"weight{row}": weights[row] for row in range(tree.ROWS)}
    values.update({f"in_start{row}": in_bits[row] for row in range(tree.ROWS)})
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        if not line.startswith(".param "):
            continue
        found = PARAMETER.match(line)
        if not found or not re.fullmatch(r"[\w\s.,()*+-]*", found.group(2)):
            raise LevelError(f"{path}:{number}: unparsed line: {line}")
        unknown = [name for name in re.findall(r"[A-Za-z_]\w*", found.group(2))
                   if name not in FUNCTIONS and name not in values]
        if unknown:
            raise LevelError(f"{path}:{number}: unknown name {unknown[0]}")
        try:
            values[found.group(1)] = eval(found.group(2), {"__builtins__": {}}, {**FUNCTIONS, **values})
        except (NameError, SyntaxError, TypeError) as error:
            raise LevelError(f"{path}:{number}: {error}") from None
    names = {level_name(net): net for net in network.nets}
    return {names[name]: value for name, value in values.items() if name in names}


def main(argv):
    network = timing.Network(tree.load_tree(ROOT))
    output = Path(argv[1]) if len(argv) > 1 else OUTPUT
    print(f"compute_levels: {len(network.gates)} gates, writing {output}")
    output.write_text(text(network))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
