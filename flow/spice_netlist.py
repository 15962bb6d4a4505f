#!/usr/bin/env python3
"""SPICE netlist of the routed sequencer"""

import argparse
import re
import subprocess
import sys
import tempfile
from collections import Counter
from pathlib import Path

SUPPLIES = ("VDD", "VSS")

# Yosys names an open pin with this prefix and a number
OPEN_PREFIX = "_NC"

# Output pins of the kit's cells, the only pins that may be left open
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


def blackboxes(cells):
    """Verilog blackboxes in the subcircuits' pin order, with the supplies tied
    by default values, which Yosys's write_spice then names VDD and VSS."""
    lines = []
    for cell, entry in cells.items():
        pins = []
        for pin in entry["ports"]:
            if pin == "VDD":
                pins.append("input VDD = 1'b1")
            elif pin == "VSS":
                pins.append("input VSS = 1'b0")
            else:
                pins.append(f"inout {pin}")
        lines += ["(* blackbox *)", f"module {cell} ({', '.join(pins)});", "endmodule"]
    return "\n".join(lines) + "\n"


def run_yosys(verilog, cells, yosys="yosys"):
    """write_spice's netlist of the routed Verilog, and the script that made it."""
    empty = [cell for cell, entry in cells.items() if not entry["devices"]]
    source = read_text(verilog)
    name = Path(verilog).name
    script = [
        "read_verilog -lib -sv cells.v",
        f"read_verilog {name}",
        "hierarchy -check",
        *([f"delete {' '.join('t:' + cell for cell in empty)}"] if empty else []),
        "splitnets -ports -format _",
        "opt_clean -purge",
        f"write_spice -pos VDD -neg VSS -nc_prefix {OPEN_PREFIX} netlist.sp",
    ]

    # Run Yosys in a scratch folder
    with tempfile.TemporaryDirectory() as folder:
        folder = Path(folder)
        (folder / "cells.v").write_text(blackboxes(cells))
        (folder / name).write_text(source)
        (folder / "netlist.ys").write_text("\n".join(script) + "\n")
        try:
            result = subprocess.run([yosys, "-q", "-s", "netlist.ys"], cwd=folder, capture_output=True, text=True)
        except OSError as error:
            raise NetlistError(f"cannot run {yosys}: {error.strerror}")
        if result.returncode != 0 or not (folder / "netlist.sp").exists():
            message = (result.stderr or result.stdout).strip().splitlines()
            raise NetlistError(f"yosys failed on {verilog}: {message[-1] if message else result.returncode}")
        return (folder / "netlist.sp").read_text(), script


def read_def_cells(path):
    """Instance count of every cell in a DEF's components."""
    text = read_text(path)
    section = re.search(r"^COMPONENTS \d+ ;(.*?)^END COMPONENTS", text, flags=re.S | re.M)
    if not section:
        raise NetlistError(f"{path} holds no COMPONENTS section")
    return Counter(re.findall(r"^\s*-\s+\S+\s+(\S+)", section.group(1), flags=re.M))


def port_nodes(ports, order):
    """The ports in the requested order, buses from bit 0 up."""
    nodes = list(SUPPLIES)
    for name in order:
        bits = sorted((int(match.group(1)), port) for port in ports
                      if (match := re.fullmatch(re.escape(name) + r"_(\d+)", port)))
        if name in ports:
            nodes.append(name)
        elif bits and [bit for bit, _ in bits] == list(range(len(bits))):
            nodes += [port for _, port in bits]
        else:
            raise NetlistError(f"port {name} is missing or not a bus from bit 0")
    if sorted(nodes[2:]) != sorted(ports):
        raise NetlistError(f"ports {sorted(set(ports) - set(nodes))} are not in the requested order")
    return nodes


def finish(raw, cells, placed, order, header):
    """The netlist's lines, with the requested ports and every instance checked
    against its subcircuit."""
    lines = raw.splitlines()
    subcircuits = [index for index, line in enumerate(lines) if line.upper().startswith(".SUBCKT")]
    if len(subcircuits) != 1:
        raise NetlistError(f"write_spice gave {len(subcircuits)} subcircuits, expected one")
    index = subcircuits[0]
    _, module, *ports = lines[index].split()
    nodes = port_nodes(ports, order)

    # Check each instance cell by cell
    listed = Counter()
    for line in lines[index + 1:]:
        fields = line.split()
        if not fields or line.startswith("*") or fields[0].upper() == ".ENDS":
            continue
        if not fields[0].upper().startswith("X"):
            raise NetlistError(f"write_spice joined two nets by an ideal source: {line!r}")
        cell = fields[-1]
        if cell not in cells:
            raise NetlistError(f"cell {cell} is not in the library")
        pins = cells[cell]["ports"]
        if len(fields) - 2 != len(pins):
            raise NetlistError(f"{fields[0]} ({cell}) has {len(fields) - 2} nodes for {len(pins)} pins")
        for node, pin in zip(fields[1:-1], pins):
            if (pin in SUPPLIES or node in SUPPLIES) and node != pin:
                raise NetlistError(f"{fields[0]} ({cell}) has {node} on pin {pin}")
            if node.startswith(OPEN_PREFIX) and pin not in OUTPUT_PINS:
                raise NetlistError(f"{fields[0]} ({cell}) leaves input {pin} open")
        listed[cell] += 1

    # Check that the layout holds no cell with devices that the netlist lacks
    for cell, count in sorted(placed.items()):
        if cell not in cells:
            raise NetlistError(f"placed cell {cell} is not in the library")
        if cells[cell]["devices"] and listed[cell] != count:
            raise NetlistError(f"the layout places {count} of {cell}, the netlist holds {listed[cell]}")

    # Put the supplies and ports in the requested order
    subcircuit = [f".subckt {module} " + " ".join(nodes[:5])]
    subcircuit += ["+ " + " ".join(nodes[start:start + 8]) for start in range(5, len(nodes), 8)]
    return [f"* {line}".rstrip() for line in header] + lines[:index] + subcircuit + lines[index + 1:]


def convert(verilog, library, layout, order, title, yosys="yosys"):
    """The whole netlist: title lines, the Yosys commands, then the checked body."""
    cells = read_subcircuits(library)
    placed = read_def_cells(layout)
    raw, script = run_yosys(verilog, cells, yosys)
    header = list(title) + [
        "Yosys wrote the body with these commands, the kit's cells read as blackboxes in the pin order",
        "of its subcircuits; flow/spice_netlist.py put in the supplies and the port order:",
    ]
    header += [f"  {line}" for line in script]
    header += [
        "Cells without devices (fill) are left out. Open output pins are named _NC and a number.",
        "Ports: VDD VSS, then " + ", ".join(order) + ", buses as NAME_BIT from bit 0 up.",
    ]
    return finish(raw, cells, placed, order, header)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--verilog", required=True, help="routed netlist (6_final.v)")
    parser.add_argument("--def", dest="layout", required=True, help="routed layout (6_final.def)")
    parser.add_argument("--library", required=True, help="the kit's standard-cell SPICE")
    parser.add_argument("--ports", required=True, help="port order after VDD and VSS")
    parser.add_argument("--command", required=True, help="command that generates the file")
    parser.add_argument("--tool", default="", help="flow tool and version")
    parser.add_argument("--yosys", default="yosys")
    parser.add_argument("--output", required=True)
    args = parser.parse_args(argv)

    title = [
        "Routed gate-level netlist of the sequencer",
        f"Generated by '{args.command}'. Do not edit.",
        f"Source: {Path(args.verilog).name} of the stock flow{f' ({args.tool})' if args.tool else ''}, "
        "and the kit's sg13g2_stdcell.spice.",
    ]
    print(f"spice_netlist: running write_spice on {args.verilog}")
    try:
        lines = convert(args.verilog, args.library, args.layout, args.ports.split(), title, args.yosys)
    except NetlistError as error:
        print(f"spice_netlist: {error}")
        return 1
    Path(args.output).write_text("\n".join(lines) + "\n")
    print(f"spice_netlist: wrote {args.output} with {sum(line.startswith('X') for line in lines)} instances")
    return 0


if __name__ == "__main__":
    sys.exit(main())
