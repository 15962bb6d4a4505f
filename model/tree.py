"""Adder tree netlist evaluation"""

import argparse
import random
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

TREE_FILES = ["adder_tree", "adder4", "adder5", "adder6", "adder7"]
TOP = "adder_tree"
ROWS = 16
BITS = 4
MAC_BITS = 8

# Leaf cells by function. Their port orders are the fixed cell interfaces.
LEAF_PORTS = {
    "full_adder": ["A", "B", "CI", "S", "SN", "CO", "CON", "VDD", "VSS"],
    "product_driver": ["P", "PN", "VDD", "VSS"],
}
# Leaf grounds sit on VSST, the footer's switched ground, and logic 0 is VSS
SUPPLY_PINS = {"VDD": "vdd", "VSS": "vsst"}

# Stages of each leaf: output pin, input pins, function
LEAF_STAGES = {
    "full_adder": [
        ("SN", ("A", "B", "CI"), "xnor3"),
        ("CON", ("A", "B", "CI"), "minority"),
        ("S", ("SN",), "inv"),
        ("CO", ("CON",), "inv"),
    ],
    "product_driver": [
        ("PN", ("P",), "inv"),
    ],
}

SPICE_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
               "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt])?[a-z]*$")


class TreeNetlistError(Exception):
    """Raised for a netlist the evaluator cannot accept."""


def spice_number(text):
    match = NUMBER.match(text.lower())
    if not match:
        raise ValueError(text)
    return float(match.group(1)) * SPICE_SCALE.get(match.group(2), 1.0)


# Netlist reading

def logical_lines(path):
    """Yield (line number, text) with comments dropped and continuations joined."""
    current = None
    for number, raw in enumerate(path.read_text().splitlines(), start=1):
        text = raw.split(";")[0].split(" $ ")[0].strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if current is None:
                raise TreeNetlistError(f"{path.name}:{number}: continuation with no line before it")
            current = (current[0], current[1] + " " + text[1:])
            continue
        if current is not None:
            yield current
        current = (number, text)
    if current is not None:
        yield current


def read_subcircuits(path):
    """Return {name: {"ports": [...], "instances": [...], "caps": [...]}} of one file."""
    if not path.is_file():
        raise TreeNetlistError(f"netlist file missing: {path}")
    subcircuits = {}
    body = None
    for number, text in logical_lines(path):
        where = f"{path.name}:{number}"
        tokens = text.lower().split()
        head = tokens[0]
        if head == ".subckt":
            if body is not None:
                raise TreeNetlistError(f"{where}: nested .subckt")
            if len(tokens) < 2:
                raise TreeNetlistError(f"{where}: .subckt without a name")
            ports = [t for t in tokens[2:] if "=" not in t]
            if len(set(ports)) != len(ports):
                raise TreeNetlistError(f"{where}: repeated port in .subckt {tokens[1]}")
            body = {"name": tokens[1], "ports": ports, "instances": [], "caps": []}
        elif head == ".ends":
            if body is None:
                raise TreeNetlistError(f"{where}: .ends without .subckt")
            if len(tokens) > 1 and tokens[1] != body["name"]:
                raise TreeNetlistError(f"{where}: .ends {tokens[1]} closes {body['name']}")
            subcircuits[body["name"]] = body
            body = None
        elif body is None:
            raise TreeNetlistError(f"{where}: unparsable line outside a subcircuit: {text}")
        elif head.startswith("x"):
            nodes = [t for t in tokens[1:] if "=" not in t]
            if len(nodes) < 2:
                raise TreeNetlistError(f"{where}: unparsable instance: {text}")
            body["instances"].append({"name": tokens[0], "nodes": nodes[:-1],
                                      "cell": nodes[-1], "where": where})
        elif head.startswith("c"):
            try:
                if len(tokens) != 4:
                    raise ValueError(text)
                spice_number(tokens[3])
            except ValueError:
                raise TreeNetlistError(f"{where}: unparsable capacitor: {text}") from None
            body["caps"].append({"name": tokens[0], "nodes": tokens[1:3], "where": where})
        else:
            raise TreeNetlistError(f"{where}: unparsable line: {text}")
    if body is not None:
        raise TreeNetlistError(f"{path.name}: .subckt {body['name']} has no .ends")
    return subcircuits


def read_tree(root=ROOT):
    """Read the tree's netlist files under root/top."""
    library = {}
    for name in TREE_FILES:
        path = Path(root) / "top" / f"{name}.sp"
        found = read_subcircuits(path)
        if list(found) != [name]:
            raise TreeNetlistError(f"{path}: expected exactly .subckt {name}, found {list(found)}")
        library.update(found)
    return library


def tree_ports():
    ports = [f"p{row}_{bit}" for row in range(ROWS) for bit in range(BITS)]
    return ports + [f"mac{bit}" for bit in range(MAC_BITS)] + ["vdd", "vss", "vsst"]


# Flattening and checks

class Tree:
    """Flattened adder tree: stages in evaluation order and their nets."""

    def __init__(self, library):
        top = library.get(TOP)
        if top is None:
            raise TreeNetlistError(f"no .subckt {TOP}")
        if top["ports"] != tree_ports():
            raise TreeNetlistError(f"{TOP} ports differ from the interface order")
        self.inputs = [f"p{row}_{bit}" for row in range(ROWS) for bit in range(BITS)]
        self.outputs = [f"mac{bit}" for bit in range(MAC_BITS)]
        self.stages = []
        self.loads = []
        self._flatten(library, TOP, {port: port for port in top["ports"]}, "", [])
        self._check_drivers()
        self._order()

    def _flatten(self, library, name, binding, prefix, stack):
        body = library[name]

        def net(local):
            if local in binding:
                return binding[local]
            if local == "0":
                return "vss"
            return prefix + local

        for cap in body["caps"]:
            self.loads.extend((net(node), cap["where"]) for node in cap["nodes"])
        for instance in body["instances"]:
            cell = instance["cell"]
            nodes = [net(node) for node in instance["nodes"]]
            path = prefix + instance["name"]
            if cell in LEAF_PORTS:
                ports = LEAF_PORTS[cell]
            elif cell in library:
                ports = library[cell]["ports"]
            else:
                raise TreeNetlistError(f"{instance['where']}: unknown subcircuit {cell}")
            if len(nodes) != len(ports):
                raise TreeNetlistError(f"{instance['where']}: {cell} has {len(ports)} ports, "
                                       f"{instance['name']} connects {len(nodes)}")
            pins = dict(zip(ports, nodes))
            if cell in LEAF_PORTS:
                for pin, supply in SUPPLY_PINS.items():
                    if pins[pin] != supply:
                        raise TreeNetlistError(f"{instance['where']}: {path} pin {pin} "
                                               f"on {pins[pin]}, not {supply}")
                for output, inputs, function in LEAF_STAGES[cell]:
                    self.stages.append({
                        "cell": cell, "path": path, "function": function,
                        "output": pins[output], "output_pin": output,
                        "inputs": [pins[pin] for pin in inputs], "input_pins": list(inputs),
                        "where": instance["where"]})
            else:
                if cell in stack:
                    raise TreeNetlistError(f"{instance['where']}: {cell} instantiates itself")
                self._flatten(library, cell, pins, path + ".", stack + [cell])

    def _check_drivers(self):
        drivers = {"vdd": ["supply"], "vss": ["supply"], "vsst": ["supply"]}
        for name in self.inputs:
            drivers.setdefault(name, []).append("tree input")
        for stage in self.stages:
            drivers.setdefault(stage["output"], []).append(f"{stage['path']}.{stage['output_pin']}")
        for net, who in drivers.items():
            if len(who) > 1:
                raise TreeNetlistError(f"net {net} is driven by {', '.join(who)}")
        readers = [(net, f"{stage['path']}") for stage in self.stages for net in stage["inputs"]]
        readers += [(name, "tree output") for name in self.outputs]
        readers += self.loads
        for net, who in readers:
            if net not in drivers:
                raise TreeNetlistError(f"net {net} (read by {who}) has no driver")
        self.nets = sorted(drivers)

    def _order(self):
        """Sort the stages so that every stage follows the drivers of its inputs."""
        by_output = {stage["output"]: stage for stage in self.stages}
        done = set(["vdd", "vss", "vsst"] + self.inputs)
        ordered = []
        state = {}
        for first in self.stages:
            work = [first]
            while work:
                stage = work[-1]
                key = stage["output"]
                if key in done:
                    work.pop()
                    continue
                state[key] = "open"
                pending = [by_output[net] for net in stage["inputs"] if net not in done]
                for item in pending:
                    if state.get(item["output"]) == "open":
                        raise TreeNetlistError(f"combinational loop through {item['output']}")
                if pending:
                    work.extend(pending)
                    continue
                done.add(key)
                state[key] = "closed"
                ordered.append(stage)
                work.pop()
        self.stages = ordered
        index = {net: number for number, net in enumerate(self.nets)}
        self.index = index
        for stage in self.stages:
            stage["output_index"] = index[stage["output"]]
            stage["input_indices"] = [index[net] for net in stage["inputs"]]

    # Static evaluation

    def evaluate_lanes(self, products, mask):
        """Evaluate with every net as a bit mask over lanes. products maps input net to mask."""
        values = [0] * len(self.nets)
        values[self.index["vdd"]] = mask
        for name in self.inputs:
            values[self.index[name]] = products[name] & mask
        for stage in self.stages:
            ins = [values[i] for i in stage["input_indices"]]
            function = stage["function"]
            if function == "inv":
                out = ~ins[0]
            elif function == "xnor3":
                out = ~(ins[0] ^ ins[1] ^ ins[2])
            else:
                a, b, c = ins
                out = ~((a & b) | (a & c) | (b & c))
            values[stage["output_index"]] = out & mask
        return values

    def mac_many(self, vectors):
        """Return MAC for a list of (weights, in_bits) vectors."""
        lanes = len(vectors)
        mask = (1 << lanes) - 1
        products = {name: 0 for name in self.inputs}
        for lane, (weights, in_bits) in enumerate(vectors):
            check_vector(weights, in_bits)
            for row in range(ROWS):
                if in_bits[row]:
                    for bit in range(BITS):
                        if (weights[row] >> bit) & 1:
                            products[f"p{row}_{bit}"] |= 1 << lane
        values = self.evaluate_lanes(products, mask)
        outputs = [values[self.index[name]] for name in self.outputs]
        return [sum(((outputs[bit] >> lane) & 1) << bit for bit in range(MAC_BITS))
                for lane in range(lanes)]

    def mac(self, weights, in_bits):
        return self.mac_many([(weights, in_bits)])[0]


def check_vector(weights, in_bits):
    if len(weights) != ROWS or len(in_bits) != ROWS:
        raise ValueError("need 16 weights and 16 IN bits")
    if any(not 0 <= w <= 15 for w in weights) or any(b not in (0, 1) for b in in_bits):
        raise ValueError("weights must be 0..15 and IN bits 0 or 1")


def load_tree(root=ROOT):
    return Tree(read_tree(root))


def reference_mac(weights, in_bits):
    return sum(w * b for w, b in zip(weights, in_bits))


# Command line

def command_check(args):
    tree = load_tree(args.root)
    generator = random.Random(args.seed)
    vectors = [([15] * ROWS, [0] * ROWS), ([15] * ROWS, [1] * ROWS)]
    vectors += [([generator.randrange(16) for _ in range(ROWS)],
                 [generator.randrange(2) for _ in range(ROWS)]) for _ in range(args.vectors)]
    got = tree.mac_many(vectors)
    errors = sum(1 for (w, b), mac in zip(vectors, got) if mac != reference_mac(w, b))
    print(f"{len(vectors)} vectors, {errors} wrong sums")
    return 1 if errors else 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="Evaluate the adder tree netlist.")
    parser.add_argument("--root", default=str(ROOT), help="project folder holding top/")
    commands = parser.add_subparsers(dest="command", required=True)
    check = commands.add_parser("check", help="compare MAC with the exact sum")
    check.add_argument("--vectors", type=int, default=10000)
    check.add_argument("--seed", type=int, default=1)
    check.set_defaults(run=command_check)
    args = parser.parse_args(argv)
    try:
        return args.run(args)
    except TreeNetlistError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
