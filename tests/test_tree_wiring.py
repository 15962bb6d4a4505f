"""Adder tree wiring against the exact sum"""

import random
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import tree  # noqa: E402

TREE_FILES = [f"{name}.sp" for name in tree.TREE_FILES]


@pytest.fixture(scope="module")
def adder_tree():
    return tree.load_tree(ROOT)


def copy_tree(folder):
    """Copy the tree's netlists to folder/top and return folder."""
    (folder / "top").mkdir()
    for name in TREE_FILES:
        shutil.copy(ROOT / "top" / name, folder / "top" / name)
    return folder


def edit(folder, name, old, new):
    path = folder / "top" / name
    text = path.read_text()
    assert text.count(old) == 1, f"{old!r} not found exactly once in {name}"
    path.write_text(text.replace(old, new))


def wrong_sums(adder_tree, count=2000, seed=7):
    generator = random.Random(seed)
    vectors = [([15] * 16, [0] * 16), ([15] * 16, [1] * 16)]
    vectors += [([generator.randrange(16) for _ in range(16)],
                 [generator.randrange(2) for _ in range(16)]) for _ in range(count)]
    got = adder_tree.mac_many(vectors)
    return sum(1 for (w, b), mac in zip(vectors, got) if mac != tree.reference_mac(w, b))


def test_cell_counts(adder_tree):
    cells = {}
    for stage in adder_tree.stages:
        cells.setdefault(stage["cell"], set()).add(stage["path"])
    print(f"full adders {len(cells['full_adder'])}, product drivers {len(cells['product_driver'])}")
    assert len(cells["full_adder"]) == 71
    assert len(cells["product_driver"]) == 32


def test_all_zero(adder_tree):
    assert adder_tree.mac([15] * 16, [0] * 16) == 0
    assert adder_tree.mac([0] * 16, [1] * 16) == 0


def test_all_ones(adder_tree):
    assert adder_tree.mac([15] * 16, [1] * 16) == 240


def test_each_row_and_bit(adder_tree):
    # Give every row a different weight so that a swapped row or bit shows.
    for row in range(16):
        for weight in (1, 2, 4, 8, 15, row):
            weights = [(3 * r + 5) % 16 for r in range(16)]
            weights[row] = weight
            bits = [0] * 16
            bits[row] = 1
            assert adder_tree.mac(weights, bits) == weight, f"row {row}, weight {weight}"


def test_random_vectors(adder_tree):
    generator = random.Random(20240611)
    vectors = [([generator.randrange(16) for _ in range(16)],
                [generator.randrange(2) for _ in range(16)]) for _ in range(10000)]
    got = adder_tree.mac_many(vectors)
    errors = [(w, b, mac) for (w, b), mac in zip(vectors, got) if mac != tree.reference_mac(w, b)]
    print(f"10000 random vectors, {len(errors)} wrong sums")
    assert not errors, errors[:3]


def test_bad_vector_rejected(adder_tree):
    with pytest.raises(ValueError):
        adder_tree.mac([16] + [0] * 15, [1] * 16)
    with pytest.raises(ValueError):
        adder_tree.mac([1] * 15, [1] * 16)


@pytest.mark.parametrize("name, old, new", [
    # level-2 bit 0 with S and SN swapped
    ("adder5.sp", "xb0 A0 B0 CI S0 SN0", "xb0 A0 B0 CI SN0 S0"),
    # level-1 operand bits 0 and 1 swapped
    ("adder_tree.sp", "xlevel1_3 P6_0 pn6_1", "xlevel1_3 pn6_1 P6_0"),
    # top carry out taken from the inverter
    ("adder7.sp", "con5 S6 SN6 CO CON", "con5 S6 SN6 CON CO"),
    # ripple carry taken from CO
    ("adder6.sp", "xb2 A2 B2 con1 S2 SN2 co2 con2", "xb2 A2 B2 con1 S2 SN2 con2 co2"),
])
def test_swapped_pins_fail(tmp_path, name, old, new):
    folder = copy_tree(tmp_path)
    edit(folder, name, old, new)
    try:
        errors = wrong_sums(tree.load_tree(folder))
    except tree.TreeNetlistError as error:
        print(f"raised: {error}")
        return
    print(f"{name}: {errors} wrong sums")
    assert errors > 0


def test_swapped_supply_pins_fail(tmp_path):
    folder = copy_tree(tmp_path)
    edit(folder, "adder4.sp", "co1 con1 VDD VSST", "co1 con1 VSST VDD")
    with pytest.raises(tree.TreeNetlistError, match="pin VDD"):
        tree.load_tree(folder)


@pytest.mark.parametrize("name, old, new", [
    ("adder4.sp", "co1 con1 VDD VSST full_adder", "co1 con1 VDD VSS full_adder"),
    ("adder_tree.sp", "xdriver7_1 P7_1 pn7_1 VDD VSST", "xdriver7_1 P7_1 pn7_1 VDD VSS"),
])
def test_ground_off_the_footer_fails(tmp_path, name, old, new):
    print(f"checking that a cell grounded on VSS in place of VSST is refused ({name})")
    folder = copy_tree(tmp_path)
    edit(folder, name, old, new)
    with pytest.raises(tree.TreeNetlistError, match="pin VSS on vss, not vsst"):
        tree.load_tree(folder)


def test_missing_netlist(tmp_path):
    folder = copy_tree(tmp_path)
    (folder / "top" / "adder6.sp").unlink()
    with pytest.raises(tree.TreeNetlistError, match="missing"):
        tree.load_tree(folder)


@pytest.mark.parametrize("name, old, new, message", [
    ("adder_tree.sp", "level2_1_co level2_1_con VDD VSS VSST adder5", "level2_1_co level2_1_con VDD VSS VSST adder9",
     "unknown subcircuit adder9"),
    ("adder_tree.sp", "xlevel2_1 level1_2_sn0", "xlevel2_1 level1_2_sn9", "level1_2_sn9.*no driver"),
    ("adder_tree.sp", "clevel3_1_co level3_1_co VSS", "clevel3_1_co level3_1_cx VSS", "no driver"),
    ("adder4.sp", "S2 SN2 co2 con2", "S2 SN2 co1 con2", "driven by"),
    ("adder_tree.sp", "xdriver4_3 P4_3 pn4_3", "xdriver4_3 P4_3 P4_2", "driven by"),
])
def test_broken_netlist_is_refused(tmp_path, name, old, new, message):
    folder = copy_tree(tmp_path)
    edit(folder, name, old, new)
    with pytest.raises(tree.TreeNetlistError, match=message):
        tree.load_tree(folder)


@pytest.mark.parametrize("line", ["r1 con0 VSS 1k", "xbad", "cwire9 con0 VSS many", ".ends adder5"])
def test_unparsable_line(tmp_path, line):
    folder = copy_tree(tmp_path)
    edit(folder, "adder4.sp", "* ripple links\n", f"* ripple links\n{line}\n")
    with pytest.raises(tree.TreeNetlistError):
        tree.load_tree(folder)


def test_port_count_mismatch(tmp_path):
    folder = copy_tree(tmp_path)
    edit(folder, "adder7.sp", "xb6 A6 B6 con5 S6", "xb6 A6 con5 S6")
    with pytest.raises(tree.TreeNetlistError, match="ports"):
        tree.load_tree(folder)


def test_command_line_check():
    assert tree.main(["--root", str(ROOT), "check", "--vectors", "200"]) == 0
