# CIM column

A digital compute-in-memory column for IHP SG13G2 with 1.2 V core MOS. It
stores sixteen 4-bit weights in 6T + 4T NOR bitcells and multiplies them by
sixteen 1-bit activations in one combinational pass. A tree of 71 identical
28T mirror full adders returns the exact 8-bit sum of products, 0 to 240, on
MAC0 to MAC7. An SRAM port with registered inputs, a 4-to-16 decoder,
precharge, write drivers and latch-type sense amplifiers writes and reads the
weights. The column runs from 1.08 to 1.32 V at junction temperatures from
-40 to 125 C. It is hand-written SPICE, sized from the device tables in
`doc/device_table.txt`.

```
 IN0..IN15          A0..A3  WE  D0..D3  CLK
    |                   |    |     |      |
 input_driver x16    dff x9, predecoder x2, wordline_driver x16, control
    | INB0..15            | WL0..15      | PCHB  WEN  SAE
    v                     v              v
 +---------------------------------+   +--------------------------+
 | bitcell array, 16 rows x 4 bits |==>| precharge, write_driver, |--> Q0..Q3
 | 6T + 4T NOR, BL/BLB per bit     |   | sense_amp, x4 columns    |
 +---------------------------------+   +--------------------------+
    | P[r][b], 64 products (bits 1 and 3 through product_driver)
    v
 adder tree: 8 x adder4 -> 4 x adder5 -> 2 x adder6 -> 1 x adder7
    | MAC0..MAC7
```

## Results

Every figure below comes from one CI run (`.ci/run` on a fresh clone of
commit 78b9e75, 2026-12-22), that is from `signoff run signoff/cim_column.toml`
and the two layout configurations. "Extracted" means that the bench simulated
the extracted layout of the bitcell or the array, while the drivers, the
adder tree and the SRAM periphery stay schematic (hand-written SPICE with
estimated wire loads and junction areas). The corners are tt (1.2 V, 27 C),
ss (1.08 V, -40 C), ff (1.32 V, 125 C), sf (1.08 V, -40 C) and fs (1.08 V,
125 C), and each figure is the worst over corners, temperatures and mismatch
samples. The last column gives the figure of the previous CI run, on the
schematic array with its estimated wire loads and the wider cell devices.

| Row of the specification | Limit | Worst | Where | Status | Schematic, earlier |
|---|---|---|---|---|---|
| Function: all-zero, eight rows, all-ones, written and read-back rows, random MAC (wrong bits) | 0 | 0 | every corner | met, extracted array | 0 |
| MAC delay, input edge to last output bit settled | 3 ns | 2.88 ns | ss, -40 C | met, extracted array | 2.90 ns |
| MAC delay stretch, ss, 1.08 V, -40 C | 2 ns | 2.88 ns | ss, -40 C | missed (stretch), extracted array | 2.90 ns |
| Energy, all-ones MAC after all-zeros | 6 pJ | 3.49 pJ | tt | met, extracted array | 3.66 pJ |
| Read SNM at 1.08 V, worst mean less four worst sigma (50 samples) | 60 mV | 130 mV | ff, 125 C (mean 171 mV), ss, -40 C (sigma 10.4 mV) | met, extracted cell | 135 mV |
| Write at 1.08 V, wordline edge to flip (50 samples) | 1 ns | 0.35 ns | ss | met, extracted cell | 0.28 ns |
| Read access, clock edge to latched data (10 samples) | 3 ns | 1.96 ns | ss | met, extracted array | 1.95 ns |
| Standby leakage, ff, 1.32 V, 125 C | 5 uA | 4.81 uA | ff, all weights 15 | met, extracted array, without the sequencer | 4.93 uA |
| Timing model against the transistors | 15 % | | | not built | |
| Sequencer bench, reset test and flow | | | | not built | |

The project adds one row of its own, the SRAM port's function (writes with the
inputs moving at the falling clock edge, read-backs of every cell and no other
wordline above 0.3 V), met with 0 wrong bits at every corner on the extracted
array. The all-ones MAC with weight 15 in every row (240) is the mac bench's
first run. The timing model, the sequencer and the datasheet's extracted
figures are not built yet, and every such part stands in `signoff/pending`.
The standby figure does not include the sequencer, which leaves it only
0.19 uA.

| Corner | MAC delay, -40 / 125 C (ns) | Read access (ns) | Write (ns) |
|---|---|---|---|
| tt | 1.75 / 1.75 | 1.38 | 0.27 |
| ss | 2.88 / 2.74 | 1.96 | 0.35 |
| ff | 1.14 / 1.18 | 1.10 | 0.22 |
| sf | 2.15 / 2.04 | 1.67 | 0.33 |
| fs | 2.52 / 2.41 | 1.79 | 0.25 |

Outside CI, the mac bench at ss and -40 C over ten mismatch samples on the
extracted array gave a worst of 3.00 ns and a mean of 2.90 ns with a sigma of
0.06 ns (`make mac-mismatch`, design notes), so the MAC delay has no margin
left for mismatch there.

The column holds no feedback amplifier and no self-biased block. The sense
amplifier is a clocked latch that is reset in every cycle, so the
specification's stability and start-up rows do not apply. The column uses no
resistor or capacitor device of the kit, so there is no crossing of passives
against transistors.

## Layout

The bitcell and its 16 by 4 array are drawn by `layout/cim_layout.py` with
gdstk, and the GDS is written to `build/gds/`. The cell is 4.44 by 3.51 um and
the array 17.76 by 56.16 um, with its supply straps 2.4 to 3.5 um west of it.
The cells are mirrored in both axes, so neighbours share rails, wells and
taps. BL and BLB run on Metal2, WL and INB on Metal3, and each P runs east to
the tree on a track of its own: Metal4 for the two bit columns farther from the
tree (bits 3 and 1, which feed a product driver) and Metal3 for the nearer two
(bits 2 and 0). Each cell instance carries its schematic name in GDS property 61,
and Q and QB are labelled in the cell.

| Figure, extracted layout | Value | Run |
|---|---|---|
| DRC (kit deck) and LVS of the cell and the array | clean, matched | CI run of 78b9e75, `signoff run signoff/bitcell.toml` and `signoff/bitcell_array.toml` |
| Area of the cell and of the array | 20.9 and 1,222.5 um2 | the same runs |
| Read SNM at 1.08 V, mean of 10 samples, worst of tt, ss and ff | 173 mV (ff) | `signoff run signoff/bitcell.toml` in that CI run |
| IN to P of the farthest cell, ss, -40 C (bound 0.27 ns) | 0.191 ns (0.176 ns in a `signoff sim` run on the schematic array with the wire loads that the cell carried before it was drawn) | `signoff run signoff/bitcell_array.toml` in that CI run |
| Wiring capacitance of the cell and of the array | 5.0 and 360 fF | the extractions of those runs |
| P wire, farthest cell (13.6 um) and nearest (4.2 um) | 2.7 to 2.8 fF and 1.8 fF | the array's extraction, read from the netlist |
| INB wire of a row of four cells | 5.4 fF | the same |
| BL and BLB of a bit column | 9.3 to 11.9 fF | the same |

The two analog benches hold only drawn and kit cells, as that kind of
configuration requires, so kit inverters of about the same size stand in for
the input driver, the product driver and an adder input. `make layout-png`
redraws `doc/bitcell.png` and `doc/bitcell_array.png` from the GDS.

## Run time

CI runs the stock ngspice build. In the CI run above, `make test` took
1,216 s of wall time on 8 cores and 7,402 CPU seconds (user and system) over
all its processes: the tests, the layout script, DRC, LVS, extraction, the
planted faults and 822 ngspice runs. The ngspice runs of the column's
configuration took 6,406 CPU seconds, of which the column bench took 2,014
(422 s at its longest corner), the mac bench 1,826 and the read bench 1,183.
CI prints the CPU time of every bench from the ngspice logs
(`benches/cpu_report.py`) and the whole run's CPU time.

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.2 V core supply, 1.08 to 1.32 V |
| IN0..IN15 | input | activation bit of row r |
| MAC0..MAC7 | output | sum over r of IN_r times W_r, 0 to 240 |
| CLK | input | SRAM clock. A, WE and D are registered on the rising edge. High is the access, low precharges |
| A0..A3 | input | row address |
| WE | input | 1 writes D into row A, 0 reads row A |
| D0..D3 | input | weight bits to write |
| Q0..Q3 | output | weight bits read, held until the next read |

Weight bit b of row r is the cell in row r, bit column b, and Q = 1 stores a
1. The MAC path has no clock. MAC is valid one MAC delay after the last IN edge
or after the write that changed a weight, whichever is later. A write changes
MAC during the clock's high phase, so the host must not write while a MAC is
being captured.

## Using the project

You need the sign-off tool `signoff`, which this project uses and does not
contain, together with ngspice, GNU make, Python 3 and the IHP SG13G2 PDK
under `PDK_ROOT`. The Python packages that the scripts, tests and layout
script import are pinned in `requirements.txt`. On a fresh machine, run these
two commands from the project's root, as CI does:

```
python3 -m pip install -r requirements.txt
make test
```

Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN
means that every failing item is listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | runs the whole column (column bench), the mac bench and the energy bench at tt and prints their results |
| `make test` | runs the project's tests, draws the layout, then runs `signoff run` on each configuration in `signoff/` |
| `make layout` | writes the bitcell and array GDS to `build/gds/` |
| `make layout-png` | redraws the layout pictures in `doc/` |
| `make arcs` | measures the full adder's arcs at ss (-40 and 125 C), fs and tt |
| `make tables` | rewrites `doc/device_table.txt` |
| `make pair` | searches the longest sensitised vector pair of the tree again |
| `make crossings JOBS=3` | runs each block's shortest bench at the supply and temperature crossings, outside CI |
| `make mac-mismatch JOBS=3` | runs the mac bench at ss and -40 C over 10 mismatch samples, outside CI |

The benches are plain ngspice decks in `benches/`, the leaf cells are in
`cells/`, the assemblies in `top/` and the layout script in `layout/`. `doc/design_notes.rst` keeps the sizing
decisions and every design failure met, and `doc/design_review.rst` the review
of the architecture.
