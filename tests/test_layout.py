"""The layout script's instance names and labels must agree with the schematics."""

import re
import subprocess
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent


def ports(path, name):
    """Port names of one subcircuit, continuation lines included."""
    text = re.sub(r"\n\+", " ", Path(path).read_text())
    found = re.search(rf"^\.subckt {name} (.*)$", text, re.M | re.I)
    assert found, f"{path} has no subcircuit {name}"
    return found.group(1).split()


def texts(cell):
    return {label.text: label.origin for label in cell.labels}


def draw(tmp_path):
    print("running the layout script in", tmp_path)
    subprocess.run([sys.executable, ROOT / "layout" / "cim_layout.py"], cwd=tmp_path, check=True)
    cells = {}
    for name in ("bitcell", "bitcell_array"):
        library = gdstk.read_gds(tmp_path / "build" / "gds" / f"{name}.gds")
        cells[name] = {cell.name: cell for cell in library.cells}
    return cells


def test_labels_name_every_port(tmp_path):
    cells = draw(tmp_path)

    print("checking the cell's labels")
    bitcell = texts(cells["bitcell"]["bitcell"])
    assert set(ports(ROOT / "cells" / "bitcell.sp", "bitcell")) | {"Q", "QB"} == set(bitcell)

    print("checking the array's labels")
    array = texts(cells["bitcell_array"]["bitcell_array"])
    assert set(ports(ROOT / "top" / "bitcell_array.sp", "bitcell_array")) == set(array)


def test_references_carry_their_schematic_names(tmp_path):
    array = draw(tmp_path)["bitcell_array"]["bitcell_array"]
    labels = texts(array)
    height = array.bounding_box()[1][1] / 16

    print("checking that each reference is named once, in the row and bit column that its name says")
    # GDS pads odd strings with a NUL, which gdstk's reader keeps
    names = [reference.get_gds_property(61).rstrip("\0") for reference in array.references]
    assert sorted(names) == sorted(f"xr{row}b{bit}" for row in range(16) for bit in range(4))
    for reference, name in zip(array.references, names):
        row, bit = map(int, re.fullmatch(r"xr(\d+)b(\d+)", name).groups())
        (left, bottom), (right, top) = reference.bounding_box()
        assert round(bottom / height) <= row < round(top / height), f"{name} lies outside row {row}"
        for wire in (f"BL{bit}", f"BLB{bit}"):
            assert left < labels[wire][0] < right, f"{name} does not hold {wire}"
        assert row * height < labels[f"P{row}_{bit}"][1] < (row + 1) * height, f"P{row}_{bit} leaves another row"
