#!/usr/bin/env python3
"""SPICE netlist of the routed sequencer"""

import argparse
import re
import sys
from collections import Counter
from pathlib import Path

SUPPLIES = ("VDD", "VSS")

# Output pins of the kit's cells, which may be left open in the netlist
OUTPUT_PINS = {"Q", "Q_N", "X", "Y", "Z", "L_HI", "L_LO", "GCLK"}


class NetlistError(Exception):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error.strerror}")


def read_subcircuits(path):
    """Port list and device count of every subcircuit in a SPICE library."""
    cells = {}
    current = None
    for line in read_text(path).splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            if current is not None or len(fields) < 2:
                raise NetlistError(f"{path}: unexpected line {line!r}")
            current = fields[1]
            cells[current] = {"ports": fields[2:], "devices": 0}
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(f"{path}: .ends outside a subcircuit")
            current = None
        elif keyword.startswith("+"):
            if current is None or cells[current]["devices"]:
                raise NetlistError(f"{path}: unexpected continuation {line!r}")
            cells[current]["ports"] += fields[1:]
        elif current is not None and keyword[0] in "mxdrcq":
            cells[current]["devices"] += 1
    if current is not None:
        raise NetlistError(f"{path}: subcircuit {current} has no .ends")
    if not cells:
        raise NetlistError(f"{path} holds no subcircuit")
    return cells


def tokens(text):
    """Tokens of a structural Verilog file, with escaped names unescaped."""
    text = re.sub(r"//[^\n]*|/\*.*?\*/", " ", text, flags=re.S)
    pattern = re.compile(r"\\(\S+)|([A-Za-z_][A-Za-z0-9_$]*)|(\d+'[bBhHdD][0-9a-fA-FxXzZ_]+)|(\d+)|(\S)")
    for match in pattern.finditer(text):
        escaped, name, constant, number, symbol = match.groups()
        if escaped is not None:
            yield "name", escaped
        elif name is not None:
            yield "name", name
        elif constant is not None:
            yield "constant", constant
        elif number is not None:
            yield "number", number
        else:
            yield "symbol", symbol


class Parser:
    def __init__(self, text, path):
        self.items = list(tokens(text))
        self.position = 0
        self.path = path

    def peek(self):
        return self.items[self.position] if self.position < len(self.items) else ("end", "")

    def take(self, kind=None, value=None):
        item = self.peek()
        if item[0] == "end" or (kind and item[0] != kind) or (value and item[1] != value):
            wanted = value or kind or "a token"
            raise NetlistError(f"{self.path}: expected {wanted}, found {item[1]!r}")
        self.position += 1
        return item[1]

    def net(self):
        kind, value = self.peek()
        if kind == "constant":
            raise NetlistError(f"{self.path}: constant {value} on a pin, where the flow places tie cells")
        name = self.take("name")
        if self.peek() == ("symbol", "["):
            self.take()
            bit = self.take("number")
            self.take("symbol", "]")
            return f"{name}[{bit}]"
        return name


def read_verilog(path):
    """Ports (name, direction, width or None), instances (cell, name, {pin: net}) and assigns of one module."""
    parser = Parser(read_text(path), path)
    parser.take("name", "module")
    module = parser.take("name")
    parser.take("symbol", "(")
    while parser.peek() != ("symbol", ")"):
        parser.take()
    parser.take("symbol", ")")
    parser.take("symbol", ";")

    ports = []
    instances = []
    assigns = []
    while parser.peek() != ("name", "endmodule"):
        keyword = parser.take("name")

        # Declarations
        if keyword in ("input", "output", "inout", "wire"):
            width = None
            if parser.peek() == ("symbol", "["):
                parser.take()
                high = int(parser.take("number"))
                parser.take("symbol", ":")
                low = int(parser.take("number"))
                parser.take("symbol", "]")
                if low != 0:
                    raise NetlistError(f"{path}: bus [{high}:{low}] does not start at bit 0")
                width = high + 1
            names = [parser.take("name")]
            while parser.peek() == ("symbol", ","):
                parser.take()
                names.append(parser.take("name"))
            parser.take("symbol", ";")
            if keyword != "wire":
                ports += [(name, keyword, width) for name in names]
            continue
        if keyword == "assign":
            target = parser.net()
            parser.take("symbol", "=")
            source = parser.net()
            parser.take("symbol", ";")
            assigns.append((target, source))
            continue

        # Cell instance
        name = parser.take("name")
        parser.take("symbol", "(")
        pins = {}
        while parser.peek() != ("symbol", ")"):
            parser.take("symbol", ".")
            pin = parser.take("name")
            parser.take("symbol", "(")
            net = None if parser.peek() == ("symbol", ")") else parser.net()
            parser.take("symbol", ")")
            if pin in pins:
                raise NetlistError(f"{path}: pin {pin} of {name} connected twice")
            pins[pin] = net
            if parser.peek() == ("symbol", ","):
                parser.take()
        parser.take("symbol", ")")
        parser.take("symbol", ";")
        instances.append((keyword, name, pins))
    return module, ports, instances, assigns


def read_def_cells(path):
    """Instance count of every cell in a DEF's components."""
    text = read_text(path)
    section = re.search(r"^COMPONENTS \d+ ;(.*?)^END COMPONENTS", text, flags=re.S | re.M)
    if not section:
        raise NetlistError(f"{path} holds no COMPONENTS section")
    return Counter(re.findall(r"^\s*-\s+\S+\s+(\S+)", section.group(1), flags=re.M))


def spice_name(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name.replace("[", "_").replace("]", ""))


def convert(verilog, library, layout, port_order, header):
    """The subcircuit's lines."""
    cells = read_subcircuits(library)
    module, ports, instances, assigns = read_verilog(verilog)

    # Expand the ports in the requested order, bit 0 first
    declared = {name: width for name, _, width in ports}
    if sorted(declared) != sorted(port_order):
        raise NetlistError(f"ports {sorted(declared)} differ from the requested {sorted(port_order)}")
    nodes = {}
    aliases = {}
    port_nodes = list(SUPPLIES)
    for name in port_order:
        bits = [name] if declared[name] is None else [f"{name}[{bit}]" for bit in range(declared[name])]
        for bit in bits:
            nodes[bit] = spice_name(bit)
            port_nodes.append(nodes[bit])

    # Merge each assigned net into its port, which a SPICE netlist can only do by one node
    for target, source in assigns:
        if target not in nodes or source in nodes:
            raise NetlistError(f"assign {target} = {source} joins two ports or two inner nets")
        if source in aliases:
            raise NetlistError(f"net {source} is assigned to {aliases[source]} and {target}")
        aliases[source] = target
    for net, target in aliases.items():
        nodes[net] = nodes[target]

    # Write one line for each instance, in the library's pin order
    lines = []
    used = {}
    for cell, name, pins in instances:
        if cell not in cells:
            raise NetlistError(f"cell {cell} of {name} is not in {library}")
        ports_of_cell = cells[cell]["ports"]
        unknown = set(pins) - set(ports_of_cell)
        if unknown:
            raise NetlistError(f"{name} ({cell}) connects pins {sorted(unknown)} that the subcircuit lacks")
        if not cells[cell]["devices"]:
            continue
        instance = "X" + spice_name(name)
        if instance.lower() in used:
            raise NetlistError(f"instances {name} and {used[instance.lower()]} share the name {instance}")
        used[instance.lower()] = name
        connections = []
        for pin in ports_of_cell:
            if pin in SUPPLIES:
                connections.append(pin)
                continue
            net = pins.get(pin)
            if net is None:
                if pin not in OUTPUT_PINS:
                    raise NetlistError(f"input {pin} of {name} ({cell}) is not connected")
                connections.append(f"{spice_name(name)}_{pin}_open")
                continue
            connections.append(nodes.setdefault(net, spice_name(net)))
        lines.append(" ".join([instance] + connections + [cell]))

    # Check that the layout holds no cell with devices that the netlist lacks
    placed = read_def_cells(layout)
    listed = Counter(cell for cell, _, _ in instances)
    for cell, count in sorted(placed.items()):
        if cell not in cells:
            raise NetlistError(f"{layout}: cell {cell} is not in {library}")
        if cells[cell]["devices"] and listed[cell] != count:
            raise NetlistError(f"{layout} places {count} of {cell}, the netlist holds {listed[cell]}")

    # Refuse two nets on one node
    owners = {}
    for net, node in nodes.items():
        net = aliases.get(net, net)
        if node.lower() in owners and owners[node.lower()] != net:
            raise NetlistError(f"nets {net} and {owners[node.lower()]} share the node {node}")
        owners[node.lower()] = net
    if {node.lower() for node in SUPPLIES} & set(owners):
        raise NetlistError("a signal net is named like a supply")

    # Assemble the subcircuit
    output = [f"* {line}".rstrip() for line in header]
    output.append("")
    output.append(f".subckt {module} " + " ".join(port_nodes[:5]))
    for start in range(5, len(port_nodes), 8):
        output.append("+ " + " ".join(port_nodes[start:start + 8]))
    output += lines
    output.append(f".ends {module}")
    return output


def settings(config):
    """The exported settings of a flow configuration."""
    found = []
    for line in read_text(config).splitlines():
        match = re.match(r"\s*export\s+(\w+)\s*\??=\s*(.*)", line)
        if match:
            found.append(f"{match.group(1)} = {match.group(2).strip()}")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--verilog", required=True, help="routed netlist (6_final.v)")
    parser.add_argument("--def", dest="layout", required=True, help="routed layout (6_final.def)")
    parser.add_argument("--library", required=True, help="the kit's standard-cell SPICE")
    parser.add_argument("--config", required=True, help="the flow's config.mk")
    parser.add_argument("--ports", required=True, help="port order after VDD and VSS")
    parser.add_argument("--command", required=True, help="command that generates the file")
    parser.add_argument("--tool", default="", help="flow tool and version")
    parser.add_argument("--output", required=True)
    args = parser.parse_args(argv)

    port_order = args.ports.split()
    try:
        header = [
            "Routed gate-level netlist of the sequencer",
            f"Generated by '{args.command}' with flow/spice_netlist.py. Do not edit.",
            f"Source: {Path(args.verilog).name} of the stock flow{f' ({args.tool})' if args.tool else ''}, with these settings of flow/config.mk:",
        ]
        header += [f"  {line}" for line in settings(args.config)]
        header += [
            "Subcircuits are those of the kit's sg13g2_stdcell.spice. Cells without devices (fill) are left out.",
            "Ports: VDD VSS, then " + ", ".join(port_order) + ", buses as NAME_BIT from bit 0 up.",
        ]
        print(f"spice_netlist: converting {args.verilog}")
        lines = convert(args.verilog, args.library, args.layout, port_order, header)
    except NetlistError as error:
        print(f"spice_netlist: {error}")
        return 1
    Path(args.output).write_text("\n".join(lines) + "\n")
    print(f"spice_netlist: wrote {args.output} with {sum(line.startswith('X') for line in lines)} instances")
    return 0


if __name__ == "__main__":
    sys.exit(main())
