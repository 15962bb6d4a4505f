"""The read bench must fail a read whose latch already holds the answer."""

import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
ROW0 = (".ic v(xarray.xr0b0.q)=0 v(xarray.xr0b0.qb)={vdd} v(xarray.xr0b1.q)={vdd} v(xarray.xr0b1.qb)=0 "
        "v(xarray.xr0b2.q)=0 v(xarray.xr0b2.qb)={vdd} v(xarray.xr0b3.q)={vdd} v(xarray.xr0b3.qb)=0")
SAME_AS_ROW1 = (".ic v(xarray.xr0b0.q)={vdd} v(xarray.xr0b0.qb)=0 v(xarray.xr0b1.q)=0 v(xarray.xr0b1.qb)={vdd} "
                "v(xarray.xr0b2.q)={vdd} v(xarray.xr0b2.qb)=0 v(xarray.xr0b3.q)=0 v(xarray.xr0b3.qb)={vdd}")


def test_unchanged_latch_prints_a_failing_access(tmp_path):
    print("copying the project and preloading row 0 with row 1's word")
    for folder in ("cells", "top", "benches", "signoff"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    deck = tmp_path / "benches" / "read.sp"
    text = deck.read_text()
    assert ROW0 in text, "the read bench no longer preloads row 0 as this test expects"
    deck.write_text(text.replace(ROW0, SAME_AS_ROW1))

    # The copy has no layouts, so the bench runs on the schematic array.
    print("running the read bench at tt without mismatch, on the schematic")
    result = subprocess.run(["signoff", "sim", "signoff/cim_column.toml", "read", "--corner", "tt",
                             "--samples", "0", "--schematic"], cwd=tmp_path, capture_output=True, text=True, timeout=900)
    print(result.stdout[-2000:])
    found = re.search(r"access_ns=([-+0-9.eE]+)", result.stdout)
    assert found, "the read bench printed no access_ns"
    assert float(found.group(1)) >= 99
