# CIM column

A digital compute-in-memory column for IHP SG13G2 with 1.2 V core MOS. It
stores sixteen 4-bit weights in 6T + 4T NOR bitcells and multiplies them by
sixteen 1-bit activations in one combinational pass. A tree of 71 identical
28T mirror full adders returns the exact 8-bit sum of products, 0 to 240, on
MAC0 to MAC7. An SRAM port with registered inputs, a 4-to-16 decoder,
precharge, write drivers and latch-type sense amplifiers writes and reads the
weights. A SystemVerilog sequencer feeds 4-bit activations bit-serially, most
significant bit first, and shift-accumulates the four partial sums into a
12-bit result, 0 to 3600. A Python timing model of the MAC path estimates the
error rate at a given clock. The column runs from 1.08 to 1.32 V at junction
temperatures from -40 to 125 C. The circuits are hand-written SPICE, sized
from the device tables in `doc/device_table.txt`. The datasheet,
`doc/datasheet.rst`, gives the ports, the operation with its timing and every
figure at every corner.

```
 x[63:0] start clk rst_n     A0..A3  WE  D0..D3  CLK
    |                            |    |     |      |
 sequencer (RTL) -- col_in --> IN0..IN15     SRAM port: dff x9, predecoder x2,
    ^                            |           wordline_driver x16, control
    |                      input_driver x16       | WL, PCHB, WEN, SAE
    |                            | INB            v
    |                 +---------------------------------+   +--------------------------+
    |                 | bitcell array, 16 rows x 4 bits |==>| precharge, write_driver, |--> Q0..Q3
    |                 | 6T + 4T NOR, BL/BLB per bit     |   | sense_amp, x4 columns    |
    |                 +---------------------------------+   +--------------------------+
    |                            | 64 products (bits 1 and 3 through product_driver)
    |                            v
    +--- col_mac ---- adder tree: 8 x adder4 -> 4 x adder5 -> 2 x adder6 -> 1 x adder7
                                 | MAC0..MAC7
```

## Results

Every figure below comes from one CI run (`.ci/run` on a fresh clone of
commit 55e6759, 2026-12-22), that is from `signoff run` on the three
configurations in `signoff/`, unless another run is named. "Extracted" means
that the bench simulated the extracted layout of the bitcell or the array,
while the drivers, the adder tree and the SRAM periphery stay schematic
(hand-written SPICE with estimated wire loads and junction areas). "Routed"
means the sequencer's routed netlist on the kit's standard-cell transistor
netlists, and "model" the timing model. The corners are tt (1.2 V, 27 C), ss
(1.08 V, -40 C), ff (1.32 V, 125 C), sf (1.08 V, -40 C) and fs (1.08 V,
125 C), and each figure is the worst over corners, temperatures and mismatch
samples.

| Row of the specification | Limit | Worst | Where | Status | Source |
|---|---|---|---|---|---|
| Function: writes, read-backs, idle MAC and a 4-bit MAC of the sequencer (wrong bits) | 0 | 0 | every corner | met | extracted array, RTL sequencer through d_cosim |
| MAC delay, input edge to last output bit settled | 3 ns | 3.63 ns | ss, -40 C, model's worst pair | missed, pending | extracted array |
| MAC delay stretch, ss, 1.08 V, -40 C | 2 ns | 3.63 ns | ss, -40 C | missed (stretch) | extracted array |
| Energy, all-ones MAC after all-zeros | 6 pJ | 3.54 pJ | tt | met | extracted array |
| Read SNM at 1.08 V, worst mean less four worst sigma (50 samples) | 60 mV | 129.7 mV | ff, 125 C (mean 171 mV), ss, -40 C (sigma 10.4 mV) | met | extracted cell |
| Write at 1.08 V, wordline edge to flip (50 samples) | 1 ns | 0.35 ns | ss | met | extracted cell |
| Read access, clock edge to latched data (10 samples) | 3 ns | 1.96 ns | ss | met | extracted array |
| Standby leakage of the IP, ff, 1.32 V, 125 C | 5 uA | 10.37 uA | all weights 15, inputs high | missed, pending (out of reach) | extracted array, routed sequencer |
| Model MAC delay against the transistors | 15 % | 26.3 % | ff, sample 2 | missed, pending | model against extracted array |
| Model timing errors, 100,000 vectors at 400 MHz | 0 | 99,996 | ss | missed (stretch) | model |
| Sequencer bench failures and unknown outputs after reset | 0 | 0 | Icarus | met | RTL |
| Sequencer routing violations | 0 | 0 | | met | routed |
| Sequencer setup and hold slack, slow and fast, 5 % derate | 0 ns | 0.038 and 0.138 ns | slow | met | routed |
| SRAM port function (project row) | 0 | 0 | every corner | met | extracted array |
| Model MAC delay of its worst pair at fs (project row) | 3 ns | 2.82 ns | fs, sample 2 | met | model |

Three rows are not met, and each stands in `signoff/pending` with its reason.
The mac bench now runs the worst vector pair of the timing model's own
search, which ripples a carry through every level of the tree, and that pair
needs 3.6 ns at ss. The MAC delay row was met with the pair of a unit-delay
search, which sees no hazard, so the row is missed for the first time by the
bench's wider cover, and the ripple-carry tree of identical cells has no
sizing left that closes the gap. The standby row now covers the whole IP, and
the routed sequencer alone leaks more than its limit. The model's agreement
misses at ff on one mismatch sample, where the model times a pulse that the
transistors do not pass. The design notes (`doc/design_notes.rst`) record the
attempts for each.

The project adds one row of its own on the SRAM port and one on the model
(its MAC delay at fs, which the planted carry fault moves). The all-ones MAC
with weight 15 in every row (240) is the mac bench's first run.

| Corner | MAC delay, -40 / 125 C (ns) | Read access (ns) | Write (ns) | Model against transistors, samples 1 / 2 |
|---|---|---|---|---|
| tt | 2.22 / 2.33 | 1.38 | 0.27 | 3.8 / 1.8 % |
| ss | 3.63 / 3.59 | 1.96 | 0.35 | 4.8 / 6.3 % |
| ff | 1.51 / 1.66 | 1.10 | 0.22 | 1.2 / 26.3 % |
| sf | 2.85 / 2.80 | 1.67 | 0.33 | 0.7 / 11.3 % |
| fs | 2.95 / 2.93 | 1.79 | 0.25 | 11.3 / 4.0 % |

The standby figure splits into 5.00 uA for the column and 5.38 uA for the
sequencer with every weight 15 and the inputs high, and 4.93 and 4.47 uA with
the inputs low.

The column holds no feedback amplifier and no self-biased block. The sense
amplifier is a clocked latch that is reset in every cycle, so the
specification's stability and start-up rows do not apply. The column uses no
resistor or capacitor device of the kit, so there is no crossing of passives
against transistors.

## Sequencer

`rtl/sequencer.sv` holds 16 flip-flops: the 12-bit accumulator, a Gray-coded
2-bit bit counter, busy and done. col_in is not registered and is forced low
while idle. `tb/sequencer_bench.sv` checks 200 MACs of random activations and
weights against a reference model of the column (`tb/column_model.sv`),
including writes on the edge before start and a write on the start edge that
the column model must flag, and a reset test that fails on any unknown
output. `flow/run_flow.sh` runs the kit's stock OpenROAD flow at a 6.5 ns
clock with the slow and fast corners and a 5 % derate, and times the routed
design in OpenSTA one corner at a time.

| Corner | Setup slack (ns) | Hold slack (ns) | Launch, clk to col_in (ns) | Capture, col_mac before the edge (ns) |
|---|---|---|---|---|
| slow, 1.08 V, 125 C | 0.038 | 0.138 | 1.462 | 1.513 |
| fast, 1.32 V, -40 C | 0.890 | 0.186 | 0.610 | 0.630 |

The routed sequencer holds 207 kit cells. `top/sequencer_netlist.sp` is its
routed netlist in SPICE, generated by `make sequencer-netlist` and used by the
standby bench.

The column bench runs the sequencer's RTL in Icarus through ngspice's
d_cosim. It drives IN0 to IN15 of the transistor column (extracted array)
through real drivers for one 4-bit MAC, while the SRAM port reads back four
written rows, and checks the 12-bit result at every corner.

## Timing model

`model/timing.py` holds the tree's topology and polarity and is event-driven:
every transition of a net is kept, and a net settles at its last one. Each
arc is a table over input slew for both output edges, taken with its
mismatch spread from twenty instances in the model bench's own stage run at
the run's corner. The bench searches the model's worst vector pair, times it
on the compute path with the extracted array, and prints the agreement
`100 |t_model - t_transistor| / t_transistor`. It counts timing errors over
100,000 random vectors at 400 MHz with the routed sequencer's launch
(1.462 ns) and capture (1.513 ns) at slow, which leave the column less than
nothing at that clock, so every vector whose MAC moves is an error.

The model's agreement is within 15 % at every corner but one mismatch
sample at ff, where the model times a MAC6 pulse that on the transistors
rises only to 0.46 V. The 8/7/1 glitch pair (`make glitch-pair`) shows the
same weakness: the model pulses MAC3, and the transistors move no output.
The model passes every pulse and takes its arcs one input at a time, so it
is pessimistic where two inputs of a gate move together.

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
| DRC (kit deck) and LVS of the cell and the array | clean, matched | CI run of 55e6759, `signoff run signoff/bitcell.toml` and `signoff/bitcell_array.toml` |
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
1,492 s of wall time on 8 cores and 10,064 CPU seconds (9,968 user and 96
system) over all its processes, within the 11,000 s that keep CI inside two
hours on 2 cores. The ngspice decks of the column's configuration took 7,532
CPU seconds, of which the column bench took 3,064 (717 s at its longest
corner) and the mac bench 1,869. The model bench and the flow are commands,
which the bench report does not list, and are in the whole run's figure.
CI prints the CPU time of every deck bench from the ngspice logs
(`benches/cpu_report.py`) and the whole run's CPU time.

## Using the project

You need the sign-off tool `signoff`, which this project uses and does not
contain, together with ngspice with its d_cosim code model and Icarus shim,
Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts under `FLOW_HOME`,
GNU make, Python 3 and the IHP SG13G2 PDK under `PDK_ROOT`. The Python
packages that the scripts, tests, layout script and plots import are pinned
in `requirements.txt`. On a fresh machine, run these two commands from the
project's root, as CI does:

```
python3 -m pip install -r requirements.txt
make test
```

Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN
means that every failing item is listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | runs the whole column (column bench), the mac bench and the energy bench at tt and prints their results |
| `make test` | runs the project's tests, draws the layout, compiles the sequencer for d_cosim, then runs `signoff run` on each configuration in `signoff/` |
| `make layout` | writes the bitcell and array GDS to `build/gds/` |
| `make layout-png` | redraws the layout pictures in `doc/` |
| `make cosim` | compiles the sequencer and its wrapper for the column bench's d_cosim run |
| `make sequencer-bench` | runs the sequencer's testbench and reset test in Icarus |
| `make flow` | runs the sequencer's OpenROAD flow and prints its violations and slack |
| `make sequencer-netlist` | rewrites `top/sequencer_netlist.sp` from the routed netlist |
| `make glitch-pair` | runs the 8/7/1 glitch pair on the compute path against the model, outside CI |
| `make mac4-energy` | takes the energy of one 4-bit MAC of the column bench at tt, outside CI |
| `make header-drop` | runs one MAC of the routed sequencer through its sleep header at ss and prints the drop of VDDS and the launch slowdown, outside CI |
| `make arcs` | measures the full adder's arcs at ss (-40 and 125 C), fs and tt |
| `make tables` | rewrites `doc/device_table.txt` |
| `make pair` | repeats the unit-delay search of the longest sensitised pair, which the tree's test reads |
| `make crossings JOBS=3` | runs each block's shortest bench at the supply and temperature crossings, outside CI |
| `make mac-mismatch JOBS=3` | runs the mac bench at ss and -40 C over 10 mismatch samples, outside CI |

`python3 doc/plot_datasheet.py build/signoff/cim_column/spec --run NAME`
redraws the datasheet's plots from a sign-off run's folders.

The benches are plain ngspice decks in `benches/`, the leaf cells are in
`cells/`, the assemblies in `top/`, the sequencer in `rtl/` with its benches
in `tb/` and its flow in `flow/`, the timing model in `model/` and the layout
script in `layout/`. `doc/design_notes.rst` keeps the sizing decisions and
every design failure met, and `doc/design_review.rst` the review of the
architecture.
