#!/usr/bin/env python3
"""Gate-level address check of the row decoder netlist."""

import sys
from pathlib import Path

ROWS = 16
DECODER_PORTS = (["a0", "a1", "a2", "a3", "wlen"]
                 + [f"wl{row}" for row in range(ROWS)] + ["vdd", "vss"])
PREDECODER_PINS = ["a0", "a1", "y0", "y1", "y2", "y3", "vdd", "vss"]
DRIVER_PINS = ["pa", "pb", "wlen", "wl", "vdd", "vss"]
DEFAULT_NETLIST = Path(__file__).resolve().parent.parent / "top" / "decoder.sp"


class NetlistError(Exception):
    """The netlist cannot be read or evaluated."""


def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].split(" $ ")[0].strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("continuation line before any statement")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def read_decoder(path):
    """Return the decoder's port list and its instances as (name, cell, nodes)."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no decoder netlist at {path}")
    ports = None
    instances = []
    for line in _logical_lines(path.read_text()):
        words = line.split()
        if words[0] == ".subckt":
            if words[1] != "decoder":
                raise NetlistError(f"unexpected subcircuit {words[1]}")
            if ports is not None:
                raise NetlistError("decoder defined twice")
            ports = words[2:]
        elif words[0] == ".ends":
            break
        elif ports is None:
            continue
        elif words[0].startswith("x"):
            nodes = [word for word in words[1:] if "=" not in word]
            instances.append((words[0], nodes[-1], nodes[:-1]))
        elif words[0].startswith("c"):
            continue
        else:
            raise NetlistError(f"element the check does not model: {words[0]}")
    if ports is None:
        raise NetlistError("no .subckt decoder in the netlist")
    if ports != DECODER_PORTS:
        raise NetlistError(f"decoder ports are {' '.join(ports)}")
    return ports, instances


def _gates(instances):
    predecoders, drivers = [], []
    for name, cell, nodes in instances:
        if cell == "predecoder":
            pins = PREDECODER_PINS
            predecoders.append((name, dict(zip(pins, nodes))))
        elif cell == "wordline_driver":
            pins = DRIVER_PINS
            drivers.append((name, dict(zip(pins, nodes))))
        else:
            raise NetlistError(f"{name}: cell {cell} is not modelled")
        if len(nodes) != len(pins):
            raise NetlistError(f"{name}: {len(nodes)} nodes, {cell} has {len(pins)}")
        if nodes[-2:] != ["vdd", "vss"]:
            raise NetlistError(f"{name}: supply pins on {' '.join(nodes[-2:])}")
    return predecoders, drivers


def _settle(predecoders, drivers, address):
    nets = {f"a{bit}": (address >> bit) & 1 for bit in range(4)}
    nets.update(wlen=1, vdd=1, vss=0)
    outputs = [(name, [pins[f"y{k}"] for k in range(4)]) for name, pins in predecoders]
    outputs += [(name, [pins["wl"]]) for name, pins in drivers]
    owner = {}
    for name, nets_out in outputs:
        for net in nets_out:
            if net in owner or net in nets:
                raise NetlistError(f"net {net} has more than one driver ({name})")
            owner[net] = name
    pending = [("pre", name, pins) for name, pins in predecoders]
    pending += [("drv", name, pins) for name, pins in drivers]
    while pending:
        waiting = []
        for kind, name, pins in pending:
            inputs = ["a0", "a1"] if kind == "pre" else ["pa", "pb", "wlen"]
            if not all(pins[pin] in nets for pin in inputs):
                waiting.append((kind, name, pins))
                continue
            if kind == "pre":
                code = nets[pins["a0"]] + 2 * nets[pins["a1"]]
                for k in range(4):
                    nets[pins[f"y{k}"]] = int(code == k)
            else:
                nets[pins["wl"]] = nets[pins["pa"]] & nets[pins["pb"]] & nets[pins["wlen"]]
        if len(waiting) == len(pending):
            names = ", ".join(name for _, name, _ in waiting)
            raise NetlistError(f"inputs never driven: {names}")
        pending = waiting
    return nets


def evaluate(path=DEFAULT_NETLIST):
    """Return, for each address 0 to 15, the rows whose wordline rises."""
    _, instances = read_decoder(path)
    predecoders, drivers = _gates(instances)
    raised = {}
    for address in range(ROWS):
        nets = _settle(predecoders, drivers, address)
        raised[address] = [row for row in range(ROWS) if nets.get(f"wl{row}") == 1]
    return raised


def check(path=DEFAULT_NETLIST):
    """Return the problems found, an empty list for a correct decoder."""
    problems = []
    for address, rows in evaluate(path).items():
        if rows != [address]:
            problems.append(f"address {address} raises rows {rows}")

    # PA must come from the A1:A0 predecoder and PB from the A3:A2 one,
    # because AND3 alone cannot see an exchange of the two inside one driver.
    _, instances = read_decoder(path)
    predecoders, drivers = _gates(instances)
    source = {}
    for name, pins in predecoders:
        half = (pins["a0"], pins["a1"])
        role = {("a0", "a1"): "low", ("a2", "a3"): "high"}.get(half, "other")
        for k in range(4):
            source[pins[f"y{k}"]] = role
    for name, pins in drivers:
        if source.get(pins["pa"]) != "low":
            problems.append(f"{name}: PA on {pins['pa']}, not a low predecoder output")
        if source.get(pins["pb"]) != "high":
            problems.append(f"{name}: PB on {pins['pb']}, not a high predecoder output")
        if pins["wlen"] != "wlen":
            problems.append(f"{name}: WLEN on {pins['wlen']}")
    return problems


def main(argv):
    path = Path(argv[1]) if len(argv) > 1 else DEFAULT_NETLIST
    print(f"checking {path}")
    try:
        raised = evaluate(path)
        problems = check(path)
    except (OSError, NetlistError) as error:
        print(f"error: {error}")
        return 2
    for address, rows in raised.items():
        print(f"address {address:2d} -> rows {rows}")
    for problem in problems:
        print(f"wrong: {problem}")
    print("decoder " + ("wrong" if problems else "correct"))
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
