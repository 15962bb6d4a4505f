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
 SLEEP ---+--> sleep_header: VDD to VDDS (sequencer), PMOS with a slow gate driver and 40 pF
          +--> tree_footer: VSST (adder tree, product drivers) to VSS, NMOS with a slow gate driver
          +--> clamp_control <-- rst_n
                 | CLAMP, high while SLEEP is high or rst_n low
                 v
               NMOS clamps hold IN0..IN15, result, busy and done low

 x[63:0] start clk rst_n              A0..A3  WE  D0..D3  CLK
    |                                     |    |     |      |
 sequencer (RTL, on VDDS)             SRAM port: dff x9, predecoder x2,
    | col_in        ^ col_mac         wordline_driver x16, control
    v               |                         | WL, PCHB, WEN, SAE
 IN0..IN15          |                         v
 input_driver x16   |   +---------------------------------+   +--------------------------+
    | INB ------------->| bitcell array, 16 rows x 4 bits |==>| precharge, write_driver, |--> Q0..Q3
                    |   | 6T + 4T NOR, BL/BLB per bit     |   | sense_amp, x4 columns    |
                    |   +---------------------------------+   +--------------------------+
                    |       | 64 products (bits 1 and 3 through product_driver)
                    |       v
                    +--- adder tree on VSST: 8 x adder4 -> 4 x adder5 -> 2 x adder6 -> 1 x adder7
                            | MAC0..MAC7
```

## Results

Every figure below comes from one CI run (`.ci/run` on a fresh clone of
commit 75ff732, 2026-12-23), that is from `signoff run` on the three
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
| MAC delay, input edge to last output bit settled | 3 ns | 3.67 ns | ss, -40 C, model's worst pair | missed, pending | extracted array |
| MAC delay stretch, ss, 1.08 V, -40 C | 2 ns | 3.67 ns | ss, -40 C | missed (stretch) | extracted array |
| Energy, all-ones MAC after all-zeros | 6 pJ | 3.49 pJ | tt | met | extracted array |
| Read SNM at 1.08 V, worst mean less four worst sigma (50 samples) | 60 mV | 129.7 mV | ff, 125 C (mean 171 mV), ss, -40 C (sigma 10.4 mV) | met | extracted cell |
| Write at 1.08 V, wordline edge to flip (50 samples) | 1 ns | 0.35 ns | ss | met | extracted cell, write driver enabled before the wordline |
| Read access, clock edge to latched data (10 samples) | 3 ns | 1.96 ns | ss | met | extracted array |
| Standby leakage of the IP asleep, ff, 1.32 V, 125 C | 5 uA | 3.20 uA | all weights 15, inputs high | met | extracted array, routed sequencer |
| Model MAC delay against the transistors | 15 % | 22.4 % | sf, sample 1 | missed, pending | model against extracted array |
| Model timing errors, 100,000 vectors at 400 MHz | 0 | 99,507 | ss, sample 1 | missed (stretch) | model |
| Sequencer bench failures and unknown outputs after reset | 0 | 0 | Icarus | met | RTL |
| Sequencer routing violations | 0 | 0 | | met | routed |
| Sequencer setup and hold slack, slow and fast, 5 % derate and 2.82 % for the header's drop | 0 ns | 0.033 and 0.115 ns | fast (both) | met | routed |
| SRAM port function (project row) | 0 | 0 | every corner | met | extracted array |
| Wake from sleep, wrong bits, and wake time (project rows, 0 and 20 ns) | 0, 20 ns | 0, 13.79 ns | every corner, ss | met | extracted array, routed sequencer |
| Peak supply current while waking (project rows, every corner and ff at -40 C) | 16 mA | 13.31 mA | ff, -40 C | met | extracted array, routed sequencer |
| Highest clamped output from SLEEP's fall to rst_n's rise (project row) | 10 % of VDD | 1.33 % | sf | met | extracted array, routed sequencer |
| Entry into sleep from the awake IP, wrong bits (project row) | 0 | 0 | ff | met | extracted array, routed sequencer |
| Model MAC delay of its worst pair at fs (project row) | 3 ns | 2.81 ns | fs, sample 2 | met | model |

Two rows are not met, and each stands in `signoff/pending` with its reason.
The mac bench runs the worst vector pair of the timing model's own search,
which ripples a carry through every level of the tree, and that pair needs
3.67 ns at ss with the tree's sleep footer. The ripple-carry tree of
identical cells has had no sizing yet that closes the gap. The model's
agreement misses at sf, tt and ss in sample 1 (22.4, 17.9 and 17.1 %), where
the model's worst pair rests on pulses that the transistors do not show. The design notes
(`doc/design_notes.rst`) record the attempts for each. The standby row is met
with the sleep mode (section "Sleep").

The project adds rows of its own on the SRAM port, on the model (its MAC
delay at fs, which the planted carry fault moves) and on the wake from sleep
(errors, wake time, peak supply current and the clamped outputs' window at
every corner, the peak current at ff and -40 C, the wake time at ff, where
the bench starts from that corner's own settled sleep, and the entry into
sleep at ff from the awake IP, at which the planted footer fault is aimed).
The all-ones MAC
with weight 15 in every row (240) is the mac bench's first run.

| Corner | MAC delay, -40 / 125 C (ns) | Read access (ns) | Write, cell bench (ns) | Model against transistors, samples 1 / 2 |
|---|---|---|---|---|
| tt | 2.25 / 2.36 | 1.38 | 0.26 | 17.9 / 3.2 % |
| ss | 3.67 / 3.63 | 1.96 | 0.35 | 17.1 / 10.0 % |
| ff | 1.53 / 1.68 | 1.10 | 0.22 | 3.0 / 0.9 % |
| sf | 2.89 / 2.84 | 1.67 | 0.32 | 22.4 / 5.5 % |
| fs | 2.98 / 2.96 | 1.80 | 0.24 | 0.2 / 6.6 % |

The column holds no feedback amplifier and no self-biased block. The sense
amplifier is a clocked latch that is reset in every cycle, so the
specification's stability and start-up rows do not apply. The column uses no
resistor or capacitor device of the kit, so there is no crossing of passives
against transistors.

## Sleep

Standby is sleep. With both clocks stopped low and rst_n low, SLEEP high
switches off the sequencer's supply VDDS through a PMOS header
(`cells/sleep_header.sp`, 170 um of 0.2 um PMOS with 40 pF of PMOS
decoupling and a gate driver that turns it on over several ns) and the
ground VSST of the adder tree and the product drivers through an NMOS footer
(`cells/tree_footer.sp`, 70 um of minimum-length NMOS with a gate driver
that turns it on over about 1 ns and 5 pF of decoupling), while NMOS clamps
(`cells/clamp.sp`) hold IN0 to IN15, result, busy and done low. The
clamps' gate comes from `cells/clamp_control.sp` on VDD and stays high
while SLEEP is high or rst_n is low, so the outputs stay low from SLEEP's
fall until the reset is released. The bitcells, the precharge devices, the
wordline drivers, the input drivers and the SRAM port stay on VDD, so every weight is kept, and the accumulator,
result, MAC and Q are lost. To wake, lower SLEEP with rst_n still low, wait
the wake time and release rst_n. `top/cim_ip.sp` is the whole IP with the
sequencer's routed netlist behind its header.

| Figure | Value | Run |
|---|---|---|
| Standby leakage, ff, 1.32 V, 125 C, worst pattern (limit 5 uA) | 3.20 uA (all weights 15, inputs high) | CI run named above |
| Leakage awake and idle, same corner | 19.8 uA | CI run named above (standby bench) |
| Wake time, SLEEP low to VDDS and VSST within 5 % of their rails (project row, 20 ns) | 6.88 to 13.79 ns (ff at -40 C to ss) | CI run named above (wake bench at each corner and at ff, -40 C) |
| Peak supply current while waking (project rows, 16 mA) | 13.31 mA (ff, -40 C), 11.38 mA (ff), 5.07 mA (ss), with SLEEP falling in 50 ps behind 1 kOhm and two bench inverters | the same runs |
| Highest clamped output from SLEEP's fall to rst_n's rise (project row, 10 % of VDD) | 0.83 % (ff) to 1.33 % (sf) | the same runs |
| Entry into sleep at ff, 1.32 V, 125 C: VSST and VDDS out of their 5 % bands (project row, no wrong bit) | 169.5 and 258.3 ns after SLEEP, 0 wrong bits, at most 0.14 mA drawn | CI run named above (sleep_entry bench) |
| Drop of VDDS at a clock edge of one MAC, ss at -40 C and 125 C, fs (budget 30 mV) | 23.2, 27.2 and 28.6 mV, launch 2.82, 2.59 and 2.37 % slower than on a direct supply | `make -j3 header-drop` |
| MAC delay cost of the footer, mac bench's pair, ss, -40 C (budget 0.05 ns) | 0.036 ns (3.627 to 3.663 ns) | `signoff sim signoff/cim_column.toml mac --corner ss --at temp=-40`, with and without the footer, before the mac deck's step went from 10 to 20 ps |

The wake bench (`benches/wake.sp`) starts asleep from the rails that leakage
settles to at ff, checks every clamped output low, lowers SLEEP, times the
wake and the peak current, checks that every clamped output stays below 10 %
of VDD until the reset is released, releases the reset, reads back two rows written
before sleep and checks the first partial sum of a MAC. The planted fault
`tests/faults/footer_driver_input.patch` feeds the footer's gate driver from
VSST in place of SLEEP. From the awake IP, where VSST sits at VSS, the driver
then holds the footer on and SLEEP is ignored, and the entry bench
(`benches/sleep_entry.sp`, row sleep_entry) catches it: the footer's gate
stays high and VSST never leaves VSS. All figures are from schematic
switches on the extracted array.

## Sequencer

`rtl/sequencer.sv` holds 41 flip-flops. col_in leaves from sixteen of them
and is low while idle, col_mac is captured in eight, and the 12-bit
accumulator adds the captured sum one edge later (acc = 2 acc + sum, bit 3
first), so each MAC has a whole clock period less the launch and the capture
to settle. The rest are a 3-bit edge count, busy and done.

| Edge after start | col_in | Captured col_mac | acc | busy, done |
|---|---|---|---|---|
| E0 (samples start) | low | | | busy rises |
| E1 | bit 3 | | | |
| E2 | bit 2 | sum of bit 3 | | |
| E3 | bit 1 | sum of bit 2 | sum of bit 3 | |
| E4 | bit 0 | sum of bit 1 | 2 acc + sum | |
| E5 | low | sum of bit 0 | 2 acc + sum | |
| E6 | low | | 2 acc + sum, result valid | busy falls, done for one cycle |

`tb/sequencer_bench.sv` checks 200 MACs of random activations and weights
against a reference model of the column (`tb/column_model.sv`), including
writes on the edge before start and a write on the start edge that the
column model must flag, that col_in changes at most once a bit, the result at
the sixth edge, and a reset test that fails on any unknown output.
`flow/run_flow.sh` runs the kit's stock OpenROAD flow at a 4.4 ns clock with
the slow and fast corners, and times the routed design in OpenSTA one corner
at a time. Its SDC budgets the column path as a launch budget of 0.72 ns, the
column's MAC delay at ss of 3.70 ns (the worst of ten mismatch samples,
`make mac-mismatch`) and the capture, with a derate of 0.95 early and 1.0782
late (5 %, and the 2.82 % launch slowdown that the header's drop causes at
ss, -40 C). At 4.3 ns the flow misses setup by 0.007 ns at slow and
0.008 ns at fast.

| Corner | Setup slack (ns) | Hold slack (ns) | Launch, clk to col_in (ns) | Capture, col_mac before the edge (ns) |
|---|---|---|---|---|
| slow, 1.08 V, 125 C | 0.052 | 0.284 | 0.668 | -0.101 |
| fast, 1.32 V, -40 C | 0.033 | 0.115 | 0.291 | -0.053 |

The CI run above gave these figures (its flow command), and
`NUM_CORES=2 signoff sim signoff/cim_column.toml flow` gave the same before it. Capture is negative because the capture flip-flops'
clock arrives through the clock tree after the clock port's edge.

The routed sequencer holds 310 kit cells. `top/sequencer_netlist.sp` is its
routed netlist in SPICE, written by Yosys's `write_spice` through
`make sequencer-netlist`, and used by the standby bench. With the clock
stopped after a reset it draws 0.06 to 0.17 uA at tt and 10.3 to 11.1 uA at
ff, 1.32 V and 125 C, which the coming header cuts in sleep.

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
(0.668 ns) and capture (-0.101 ns) at slow, which leave the column 1.93 ns at
that clock.

Each gate has an inertial delay: an output edge stands only if the output
then holds its new level for longer than three quarters of the arc delay
that made it, so a narrower pulse is swallowed with both its edges. The event run and the
bit-parallel grid apply the same rule. The agreement of each corner and
sample is in the datasheet, and the attempts on the agreement row in the design notes (section "Agreement attempts").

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
| DRC (kit deck) and LVS of the cell and the array | clean, matched | CI run of 75ff732, `signoff run signoff/bitcell.toml` and `signoff/bitcell_array.toml` |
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

CI runs the stock ngspice build on 8 cores. The sign-off's budget is 14,000
CPU seconds and 40 minutes of wall time on the CI machine class (eight Zen 1
cores at 2 GHz), with no single run over 15 minutes. The CI run above was
made on a faster machine, so both figures were taken on it for this commit
and for 5e09e66, the last commit before the decks were cut, each by
`.ci/run` on a fresh clone:

| Figure, this machine | 5e09e66 | 75ff732 |
|---|---|---|
| `make test`, CPU s over all its processes | 11,816 | 7,431 |
| `make test`, wall time | 1,830 s | 1,143 s |
| ngspice analysis time of the decks, the model bench and the faults | 10,396 s | 5,973 s |
| Longest single run | 615 s (column, ss) | 163 s (wake, ff at -40 C) |
| Energy deck at tt, the speed reference | 120 s | 87 s (the deck was cut too) |

The run of 5e09e66 took 27,456 CPU s and 71 minutes on the CI class, 2.32
and 2.33 times its figures here, so this commit comes to about 17,300 CPU s
and 44 minutes there, and its longest run to about 6 minutes. Those two are
estimates from that ratio, not measurements, and both are over the budget,
so the item stands in `signoff/pending` (sign_off_cpu).

| Bench | Runs | CPU s, 5e09e66 | CPU s, 75ff732 |
|---|---|---|---|
| mac | 10 | 2,598 | 891 |
| model (stage run and pair) | 10 | 1,313 | 1,172 |
| read | 50 | 1,383 | 957 |
| wake | 6 | 1,459 | 871 |
| column | 5 | 1,542 | 760 |
| write | 250 | 694 | 336 |
| standby | 1 | 509 | 155 |
| port | 5 | 224 | 188 |
| energy | 1 | 120 | 87 |
| rsnm | 500 | 92 | 92 |
| sleep_entry | 1 | 54 | 67 |
| planted faults | 4 | 411 | 398 |

The figures are ngspice's analysis times in each run's logs. About 1,400 s
of `make test` lies outside them: ngspice's start-up in each of its 900
runs (about 0.5 s for a short deck), the post scripts, the model bench's
search, the flow (about 140 s) and the tests. The decks were cut by starting
their operating points from the logic levels that each deck already knows,
by shorter windows, by step limits where a figure holds and by KLU, and the
design notes (section "Sign-off run time") give each change with its figures
before and after. CI prints the CPU time of every bench and planted fault
from the ngspice logs (`benches/cpu_report.py`), the whole run's CPU time and
the energy deck's time beside it as the machine's speed reference.

## Using the project

You need the sign-off tool `signoff`, which this project uses and does not
contain, together with ngspice with its d_cosim code model and Icarus shim,
Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts under `FLOW_HOME`,
GNU make, Python 3 and the IHP SG13G2 PDK under `PDK_ROOT`. The Python
packages that the scripts, tests, layout script and plots import are pinned
in `requirements.txt`, and both commands below install them with pip before
they use them, so on a fresh machine they do all the set-up. Run them from
the project's root. CI runs the second one.

```
make
make test
```

Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN
means that every failing item is listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | installs the Python packages, then runs the whole column (column bench), the mac bench and the energy bench at tt and prints their results |
| `make test` | installs the Python packages, runs the project's tests, draws the layout, compiles the sequencer for d_cosim, then runs `signoff run` on each configuration in `signoff/` |
| `make layout` | writes the bitcell and array GDS to `build/gds/` |
| `make layout-png` | redraws the layout pictures in `doc/` |
| `make cosim` | compiles the sequencer and its wrapper for the column bench's d_cosim run |
| `make sequencer-bench` | runs the sequencer's testbench and reset test in Icarus |
| `make flow` | runs the sequencer's OpenROAD flow and prints its violations and slack |
| `make sequencer-netlist` | rewrites `top/sequencer_netlist.sp` from the routed netlist |
| `make glitch-pair` | runs the 8/7/1 glitch pair on the compute path against the model, outside CI |
| `make mac4-energy` | takes the energy of one 4-bit MAC of the column bench at tt, outside CI |
| `make header-drop` | runs one MAC of the routed sequencer through its sleep header at ss at -40 C and 125 C and at fs, and prints the drop of VDDS and the launch slowdown, outside CI (`-j3` runs the three points together) |
| `make arcs` | measures the full adder's arcs at ss (-40 and 125 C), fs and tt |
| `make tables` | rewrites `doc/device_table.txt` |
| `make crossings JOBS=3` | runs each block's shortest bench at the supply and temperature crossings, outside CI |
| `make mac-mismatch JOBS=3` | runs the mac bench at ss and -40 C over 10 mismatch samples, outside CI |
| `make mac-pairs` | runs every kept worst pair of `tests/cases/mac_pairs/` on the compute path at ss and -40 C and prints the latest, outside CI |
| `make tg-compare` | runs the mac bench's pair and the 0 to 240 step on this tree and on a tree of 14-transistor transmission-gate adders at ss (-40 C) and tt, outside CI (`-j2` runs both points together) |

`python3 doc/plot_datasheet.py build/signoff/cim_column/spec --run NAME`
redraws the datasheet's plots from a sign-off run's folders.

The benches are plain ngspice decks in `benches/`, the leaf cells are in
`cells/`, the assemblies in `top/`, the sequencer in `rtl/` with its benches
in `tb/` and its flow in `flow/`, the timing model in `model/` and the layout
script in `layout/`. `doc/design_notes.rst` keeps the sizing decisions and
every design failure met, and `doc/design_review.rst` the review of the
architecture.
