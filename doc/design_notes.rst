Design notes
============

These notes keep the sizing decisions of the column and every design failure
met so far, with its cause and fix. Figures come from schematic runs of
``signoff sim`` unless a note says otherwise.

Full adder arcs and the MAC budget
----------------------------------

The full adder's arcs were measured with ``make arcs`` (bench ``arcs``,
``benches/fa_arcs.sp``) on the kept sizing. Each arc is driven by a full adder
and loaded by the next one, with the estimated wire of a ripple link (0.5 fF)
or a level link (2 fF). Times are in ns, 50 % to 50 %, and the edge named is
the output's.

.. list-table::
   :header-rows: 1

   * - Corner
     - Carry CI to CON, fall / rise
     - Sum A to SN through CON, fall / rise
     - Sum A to SN through the stacks, fall / rise
   * - ss, 1.08 V, -40 C
     - 0.205 / 0.178
     - 0.587 / 0.647
     - 0.564 / 0.422
   * - ss, 1.08 V, 125 C
     - 0.203 / 0.176
     - 0.564 / 0.602
     - 0.529 / 0.401
   * - fs, 1.08 V, 125 C
     - 0.156 / 0.155
     - 0.453 / 0.472
     - 0.383 / 0.346
   * - tt, 1.2 V, 27 C
     - 0.129 / 0.114
     - 0.353 / 0.381
     - 0.328 / 0.253

The MAC line of the architecture's budget (Architecture of the CIM column,
Budgets), rebuilt from these arcs at ss and -40 C is: input driver
and NOR 0.33 (rising P through the two-high PMOS stack), four sum arcs
4 x 0.65, six carry arcs 6 x 0.21 and one inverter 0.07, or 4.3 ns if the arcs
simply added. They do not add on the real route, because a sum arc and the
carry ripple of the level above overlap in time, and the worst sum arc (A
through CON) and the worst carry arc are seldom on one route. The mac bench
with the longest sensitised pair gave 2.84 ns at ss and -40 C and 2.72 ns at
ss and 125 C for the sizing kept below, and 2.90 ns and 2.77 ns once the sum
core's pull-ups were lengthened for standby leakage, against 3 ns. The arcs
above were measured before that change. The 2 ns stretch is not reached.

The sum arc is the one that does not scale. It contains the carry core, whose
output CON also carries the next bit's CI, and its input A is a level link
driven by the previous level's sum core. Widening the carry core speeds the
carry but loads every A, B and CI input, so the level links slow down by about
as much. What helped was less gate load: PMOS at 1.6x NMOS instead of 2x, and
minimum output inverters, which hang on SN and CON of every cell.

MAC delay sizings at ss, 1.08 V, -40 C
--------------------------------------

Every line is one run of the mac bench on the schematic, with the same array,
drivers and longest pair. Device areas in lines 2 to 12 were written for
unshared diffusions, which adds about 0.02 ns against line 1 and line 13.

.. list-table::
   :header-rows: 1

   * - Sizing
     - Carry core N / P (um)
     - Sum core N / P (um)
     - Inverters N / P (um)
     - MAC delay (ns)
     - Energy at tt (pJ)
   * - 1, first cut
     - 1.0 / 2.0
     - 0.6 / 1.2
     - 0.3 / 0.6
     - 3.145
     - 4.19
   * - 2
     - 1.0 / 2.0
     - 0.6 / 1.2
     - 0.3 / 0.6
     - 3.167
     -
   * - 3, carry core at 2x
     - 1.2 / 2.4
     - 0.6 / 1.2
     - 0.3 / 0.6
     - 3.187
     - 4.50
   * - 4
     - 1.0 / 1.6
     - 0.6 / 1.0
     - 0.3 / 0.6
     - 3.143
     -
   * - 5
     - 1.0 / 2.0
     - 0.5 / 1.0
     - 0.3 / 0.6
     - 3.207
     -
   * - 6
     - 1.2 / 2.4
     - 0.6 / 1.2
     - 0.4 / 0.8
     - 3.219
     -
   * - 7
     - 0.8 / 1.6
     - 0.5 / 1.0
     - 0.3 / 0.6
     - 3.279
     -
   * - 8
     - 1.0 / 2.0
     - 0.6 / 1.2
     - 0.15 / 0.3
     - 3.006
     -
   * - 9
     - 1.0 / 1.6
     - 0.6 / 1.0
     - 0.15 / 0.3
     - 2.925
     - 3.70
   * - 10
     - 1.2 / 2.4
     - 0.6 / 1.2
     - 0.15 / 0.3
     - 3.105
     -
   * - 11
     - 1.0 / 2.0
     - 0.6 / 1.2
     - 0.15 / 0.15
     - 2.958
     - 4.04
   * - 12
     - 1.0 / 1.4
     - 0.6 / 0.9
     - 0.15 / 0.3
     - 2.939
     - 3.51
   * - 13, kept
     - 1.0 / 1.6
     - 0.6 / 1.0
     - 0.15 / 0.15
     - 2.843
     - 3.64

A further line with a 0.9 / 1.4 um carry core and 0.15 / 0.2 um inverters gave
3.131 ns, so the carry core was left at 1.0 um. Energy is for an all-ones MAC
after an all-zeros one (energy bench). The reverse transition of the kept
sizing takes 3.08 pJ. The standby leakage work below later lengthened three
pull-ups of the sum core, which moved the kept sizing to 2.90 ns and 3.66 pJ.

Standby leakage
---------------

The standby bench (ff, 1.32 V, 125 C, clock low, every input low, worst of
all-0, all-15 and random weights) gave 7.9 uA for the first cut, against
5 uA. At this corner a minimum-length PMOS leaks 15 nA/um and an NMOS 7 nA/um.
A longer PMOS leaks much less (8.4 nA/um at 0.15 um, 4.2 nA/um at 0.2 um),
while a longer NMOS leaks more because of the halo implants. Every step below
was run on the schematic at ff. The breakdowns come from a deck with separate
supplies for the tree, the SRAM port and the array.

.. list-table::
   :header-rows: 1

   * - Step
     - Column (uA)
     - What changed
   * - 1, first cut
     - 7.92
     - tree 4.2, SRAM port 1.9, array about 1.4
   * - 2, adder resized for the MAC delay
     - 7.07
     - minimum output inverters and PMOS at 1.6x NMOS, tree 3.4
   * - 3, sum core pull-ups at 0.15 um
     - (tree 2.78)
     - the A, B and CI pull-ups of the sum core, off with CON on in half the
       adders, MAC delay 2.84 to 2.90 ns at ss
   * - 4, SRAM port
     - 5.16
     - PMOS that idle off lengthened to 0.2 um, narrower wordline and write
       devices, stacked pull-downs, port 1.96 to 0.59 uA in its worst state
   * - 5, bitcell pull-ups at 0.2 um
     - 4.93
     - one pull-up of each cell is always off, read SNM mean at fs and 125 C
       185 to 172 mV

Two further steps were tried and not kept. Sum core pull-ups at 0.18 um and
0.2 um brought the tree to 2.48 and 2.38 uA but the MAC delay to 2.98 and
3.03 ns. The NOR's INB pull-up at 0.15 um saves about 0.3 uA at all-15 weights
and costs 0.04 ns of MAC delay, which is on the critical route. The worst
pattern is all-15, where every NOR's INB pull-up is off with its QB pull-up on.
The sequencer's leakage is not yet in the bench, and the architecture's budget
gives it 1.5 uA, so the column as it stands leaves no room for it.

Standby attempt 1, bitcell devices off in standby
-------------------------------------------------

The standby row covers the column and the sequencer together, so the column
must give back leakage before the sequencer joins the bench. Attempt 1 cuts
the bitcell devices that are off in standby and are not on the MAC path. In
the worst pattern (every weight 15, IN low, so INB high) one cell leaks
23.3 nA at ff, 1.32 V and 125 C (single-cell operating point, schematic): the
NOR's INB pull-up about 15 nA, the off pull-down 4.4 nA, the off pull-up
1.3 nA and the access device on the low side 2.1 nA. A 1 um NMOS leaks
7.2 nA/um at 0.13 um length and more when longer (halo implants), and
14.9 nA/um at the minimum width of 0.15 um (narrow-width effect), so the
least leaky NMOS is about 0.2 um wide at minimum length. The NOR's INB
pull-up is on the MAC path and was left alone here.

The pull-downs went from 0.6 to 0.4 um and the access devices from 0.3 to
0.2 um, keeping the cell ratio of 2. Every figure below is from
``signoff sim signoff/cim_column.toml`` on the schematic, at the corners named
(rsnm at all five corners and both temperatures with 50 samples, write at sf,
ss and fs with 50 samples, read at ss and sf with 10 samples, standby at ff).

.. list-table::
   :header-rows: 1

   * - Figure
     - Before
     - Attempt 1
     - Limit
   * - Column standby leakage, ff, all weights 15
     - 4.93 uA
     - 4.82 uA
     - 5 uA for the column and the sequencer
   * - Read SNM worst mean (ff, 125 C)
     - 173 mV
     - 170 mV
     -
   * - Read SNM worst sigma (sf, -40 C)
     - 9.3 mV
     - 11.8 mV
     -
   * - Read SNM margin, worst mean less four worst sigma
     - 135 mV
     - 123 mV
     - 60 mV
   * - Write, worst sample (ss)
     - 0.28 ns
     - 0.28 ns
     - 1 ns
   * - Read access, worst sample (ss)
     - 1.95 ns
     - 1.95 ns
     - 3 ns

The attempt gives back 0.11 uA. The bitline split at the fixed sense enable
is about a third smaller, and every sample still read correctly at ss and
sf. The large share left in the array is the NOR's INB pull-up, which is
on the MAC path.

SRAM port benches and their run time
------------------------------------

The read bench took about half of the CPU time of a sign-off run, because each
of its 50 sampled runs simulated 55 ns of reads, falling-edge writes and
read-backs. It now stops at 9.9 ns, just after the timed read of row 0, and
saves only CLK and Q. The writes of rows 1, 6, 11 and 12 with their inputs
moving at the falling clock edge, the read-backs, the check of every cell and
the wordline glitch check moved to the port bench (``benches/port.sp``, row
sram_port_function), which runs once a corner without mismatch. The port bench
reads row 0 and then row 1 before the writes, so the latches still flip from
1010b to 0101b there, while the read bench times the flip from 0101b to 1010b.

The table gives the CPU seconds of one run from ``signoff sim`` on the
schematic with the stock ngspice, two read samples at each corner (the mean of
the two runs) and one port run. Both read benches ran two runs at a time and
the port bench three. The worst access figures of the two read benches agree
within 1 ps.

.. list-table::
   :header-rows: 1

   * - Corner
     - Old read bench, s
     - New read bench, s
     - Port bench, s
     - Access (new read bench, worst sample), ns
   * - tt
     - 89.1
     - 23.6
     - 79.6
     - 1.360
   * - ss
     - 94.1
     - 22.1
     - 78.1
     - 1.932
   * - ff
     - 85.3
     - 18.8
     - 74.6
     - 1.092
   * - sf
     - 92.6
     - 22.6
     - 76.7
     - 1.644
   * - fs
     - 82.6
     - 20.7
     - 74.8
     - 1.773

At about 22 s a run, the 50 read runs and the 5 port runs need about 1,500 CPU
seconds together, against 4,942 s for the old read bench in the last CI run.

Run time with the extracted array
---------------------------------

The extracted array adds about 2,900 capacitors, many of them between nets,
and ngspice caps its step at the deck's TSTEP when that is the smaller of
TSTEP and a fiftieth of the stop time. With a TSTEP of 10 ps every run of
the column and mac benches took a point every 10 ps, quiet or not. These
runs on the extracted array at ss, one at a time with the stock ngspice,
set the changes below:

.. list-table::
   :header-rows: 1

   * - Run
     - CPU s, TSTEP 10 ps
     - CPU s, TSTEP 100 ps
     - Result
   * - column, run 1 and run 2
     - 140 and 468
     - 87 and 318
     - 0 wrong bits in both
   * - mac, both runs, -40 C
     - 258
     - 140
     - 2.877 and 2.873 ns

The column bench checks sampled values, as the read and port benches do with
their 100 ps TSTEP, so it now runs at 100 ps too. The mac bench times edges
against a 3 ns row with about 0.1 ns to spare, and a coarser step moved its
figure by up to 10 ps (50 ps gave 2.870 ns at -40 C and 2.748 against
2.738 ns at 125 C), so it keeps 10 ps. Its second run now stops at 8 ns,
once the pair's window has closed, in place of 14 ns.

Extracted array in the sign-off
-------------------------------

With the array drawn, every bench that holds the array simulates its
extraction, and the run of each P from the array's east edge to the tree
(about 5 um, 1 fF) sits in the tree as an estimated load. The CI run of
commit 78b9e75 gave these figures at the worst corner, against the previous
CI run on the schematic array with the wider cell devices:

.. list-table::
   :header-rows: 1

   * - Row
     - Schematic array, earlier
     - Extracted array
     - Limit
   * - MAC delay, ss, -40 C
     - 2.90 ns
     - 2.88 ns
     - 3 ns
   * - Read access, ss
     - 1.95 ns
     - 1.96 ns
     - 3 ns
   * - Function and SRAM port function
     - 0 wrong bits
     - 0 wrong bits
     - 0
   * - Energy, tt
     - 3.66 pJ
     - 3.49 pJ
     - 6 pJ
   * - Standby leakage, ff
     - 4.93 uA
     - 4.81 uA
     - 5 uA
   * - Write, ss (extracted cell)
     - 0.28 ns
     - 0.35 ns
     - 1 ns

The extracted P wires (1.8 to 2.8 fF inside the array, 1 fF outside) load
the NOR less than the 3 fF a cell that the schematic estimated, while INB
extracted at 1.34 fF a cell against the 0.6 fF estimate. Together they moved
the MAC delay by -0.02 ns, so it needed no mend. The write became 0.07 ns
slower on the extracted cell, whose Q and QB carry their drawn wiring (0.8
and 1.2 fF). That cause was not separated further.

Crossings of supply and temperature
-----------------------------------

Each of the five corners pairs its process with one supply and one
temperature, while the specification's ranges allow any pairing. ``make
crossings`` runs the shortest bench of each block once at these points:

- ss at 1.32 V and -40 C, and ss at 1.08 V and 125 C, because the kit's own
  slow point is hot
- ff at 1.08 V and 125 C, where leakage works against the bitline split and
  the cell's hold
- sf and fs at 1.08 V, at -40 C and at 125 C
- tt at 1.2 V, at -40 C and at 125 C

Every point is one ``signoff sim signoff/cim_column.toml BENCH --corner X
--at vdd=V --at temp=T`` with its own folder under ``build/crossings/``. The
two ``--at`` options combine, and they replace the supply and temperature
that a row names. Check the first line of a run's deck (``run.sp``), which
gives the process, supply and temperature that were simulated. This was
checked for every run below. The target takes ``JOBS`` as its core count.

.. list-table::
   :header-rows: 1

   * - Block
     - Bench
     - Mismatch samples
   * - bitcell
     - rsnm
     - 10 (seeds 1 to 10)
   * - wordline driver, precharge, write driver
     - write
     - 10 (seeds 1 to 10)
   * - registers, predecoders, control, sense amplifiers
     - read
     - 2 (seeds 1 and 2)
   * - full adder
     - arcs
     - none
   * - input driver, NOR, product driver, adder tree
     - mac
     - none

The column contains no resistor or capacitor device of the PDK, so there is
no crossing of passives against transistors.

Every figure in the table is from the schematic with estimated wire loads. It
comes from one run of ``make crossings JOBS=3``, whose ss point at 1.08 V and
125 C was run on its own with the same command lines. The figures are these:

- rsnm: the read SNM's mean less four sigma over the 10 samples. The
  specification sets the row at 1.08 V, so the points at 1.2 V and 1.32 V are
  given for information.
- write: the slowest flip of the 10 samples, the worse of writing a 1 and a 0.
- read: the slower access of the 2 samples. Each run also checks every word
  read, the four written rows and the unselected wordlines, and found no error
  at any point.
- arcs: the slower edge of the carry arc and of the sum arc through CON, in
  ns. No row of the specification applies to them, and they are given to show
  how the MAC delay is made up.
- mac: the slowest of the 0 to 240, 240 to 0 and longest-pair transitions.
  Every transition settled to the right sum at every point.

=====  =================  =============================  ==============  ========
Bench  Crossing           Figure                         Limit           Result
=====  =================  =============================  ==============  ========
rsnm   ss, 1.32 V, -40 C  245 mV (mean 294, sigma 12.1)  at least 60 mV  pass
rsnm   ss, 1.08 V, 125 C  171 mV (mean 219, sigma 11.9)  at least 60 mV  pass
rsnm   ff, 1.08 V, 125 C  118 mV (mean 166, sigma 11.9)  at least 60 mV  pass
rsnm   sf, 1.08 V, -40 C  205 mV (mean 252, sigma 11.8)  at least 60 mV  pass
rsnm   sf, 1.08 V, 125 C  168 mV (mean 216, sigma 11.8)  at least 60 mV  pass
rsnm   fs, 1.08 V, -40 C  167 mV (mean 213, sigma 11.6)  at least 60 mV  pass
rsnm   fs, 1.08 V, 125 C  120 mV (mean 168, sigma 11.9)  at least 60 mV  pass
rsnm   tt, 1.2 V, -40 C   203 mV (mean 250, sigma 11.8)  at least 60 mV  pass
rsnm   tt, 1.2 V, 125 C   156 mV (mean 205, sigma 12.0)  at least 60 mV  pass
write  ss, 1.32 V, -40 C  0.158 ns                       at most 1 ns    pass
write  ss, 1.08 V, 125 C  0.283 ns                       at most 1 ns    pass
write  ff, 1.08 V, 125 C  0.185 ns                       at most 1 ns    pass
write  sf, 1.08 V, -40 C  0.258 ns                       at most 1 ns    pass
write  sf, 1.08 V, 125 C  0.267 ns                       at most 1 ns    pass
write  fs, 1.08 V, -40 C  0.182 ns                       at most 1 ns    pass
write  fs, 1.08 V, 125 C  0.197 ns                       at most 1 ns    pass
write  tt, 1.2 V, -40 C   0.161 ns                       at most 1 ns    pass
write  tt, 1.2 V, 125 C   0.183 ns                       at most 1 ns    pass
read   ss, 1.32 V, -40 C  1.193 ns, no error             at most 3 ns    pass
read   ss, 1.08 V, 125 C  2.075 ns, no error             at most 3 ns    pass
read   ff, 1.08 V, 125 C  1.496 ns, no error             at most 3 ns    pass
read   sf, 1.08 V, -40 C  1.645 ns, no error             at most 3 ns    pass
read   sf, 1.08 V, 125 C  1.752 ns, no error             at most 3 ns    pass
read   fs, 1.08 V, -40 C  1.645 ns, no error             at most 3 ns    pass
read   fs, 1.08 V, 125 C  1.774 ns, no error             at most 3 ns    pass
read   tt, 1.2 V, -40 C   1.296 ns, no error             at most 3 ns    pass
read   tt, 1.2 V, 125 C   1.454 ns, no error             at most 3 ns    pass
arcs   ss, 1.32 V, -40 C  carry 0.122, sum 0.378 ns      no row          recorded
arcs   ss, 1.08 V, 125 C  carry 0.204, sum 0.623 ns      no row          recorded
arcs   ff, 1.08 V, 125 C  carry 0.136, sum 0.388 ns      no row          recorded
arcs   sf, 1.08 V, -40 C  carry 0.175, sum 0.513 ns      no row          recorded
arcs   sf, 1.08 V, 125 C  carry 0.175, sum 0.486 ns      no row          recorded
arcs   fs, 1.08 V, -40 C  carry 0.160, sum 0.529 ns      no row          recorded
arcs   fs, 1.08 V, 125 C  carry 0.157, sum 0.492 ns      no row          recorded
arcs   tt, 1.2 V, -40 C   carry 0.129, sum 0.397 ns      no row          recorded
arcs   tt, 1.2 V, 125 C   carry 0.135, sum 0.396 ns      no row          recorded
mac    ss, 1.32 V, -40 C  1.672 ns, right sums           at most 3 ns    pass
mac    ss, 1.08 V, 125 C  2.765 ns, right sums           at most 3 ns    pass
mac    ff, 1.08 V, 125 C  1.817 ns, right sums           at most 3 ns    pass
mac    sf, 1.08 V, -40 C  2.174 ns, right sums           at most 3 ns    pass
mac    sf, 1.08 V, 125 C  2.066 ns, right sums           at most 3 ns    pass
mac    fs, 1.08 V, -40 C  2.567 ns, right sums           at most 3 ns    pass
mac    fs, 1.08 V, 125 C  2.443 ns, right sums           at most 3 ns    pass
mac    tt, 1.2 V, -40 C   1.787 ns, right sums           at most 3 ns    pass
mac    tt, 1.2 V, 125 C   1.763 ns, right sums           at most 3 ns    pass
=====  =================  =============================  ==============  ========

No block stopped working and no row was missed at any crossing, so no
pending row follows from them. Some points repeat what CI runs already (the
mac bench at both temperature ends of every corner, the rsnm bench at 1.08 V
at every corner and both ends, and sf and fs at their own temperatures), and
they agree with CI's figures. The 2 ns stretch row, which gates nothing, is
met at ss and 1.32 V, at ff and 1.08 V and at tt, and missed at the other
points.

Three results are worth knowing when you change the column:

- The slowest read of the range is ss at 1.08 V and 125 C (2.08 ns), which
  CI does not run. CI's read at ss and -40 C gives 1.95 ns. Both are
  within the 3 ns row, but the hot point is above the architecture's 2.0 ns
  plan for the read.
- At ff, 1.08 V and 125 C, where leakage works against the bitline split and
  the cell's hold, every read returns the right word (1.50 ns), and after
  writing a 1 and a 0 the cell's Q sits at 1.078 V and below 25 uV. The read
  bench does not save the bitlines, so the split at sense enable was not
  measured.
- The lowest read SNM margin is at ff, 1.08 V and 125 C (118 mV) and at fs,
  1.08 V and 125 C (120 mV), both points that CI holds with 50 samples.

MAC delay under mismatch
------------------------

``make mac-mismatch`` runs the mac bench at ss, 1.08 V and -40 C, once
without mismatch and over 10 mismatch samples (seeds 1 to 10, the PDK's
``mos_ss_mismatch`` library). The specification's MAC delay row has no
samples, so ``--samples`` does not reach it. The target uses a configuration
of its own, ``sweeps/mac_mismatch.toml``, which includes the column's
configuration and adds a row that holds every sample to the specification's
3 ns. It sits outside ``signoff/``, because it is a sweep made outside CI
and not one of the configurations that CI signs off. About 11
runs of 3 CPU minutes each are made, so give it ``JOBS=3`` or more.

Every figure below is from the schematic, in the run of ``make mac-mismatch
JOBS=3``. Times are in ns from the input edge to the last output bit
settled.

.. list-table::
   :header-rows: 1

   * - Seed
     - 0 to 240
     - 240 to 0
     - Longest pair
     - Worst
   * - no mismatch
     - 2.902
     - 2.306
     - 2.510
     - 2.902
   * - 1
     - 2.927
     - 2.313
     - 2.503
     - 2.927
   * - 2
     - 2.911
     - 2.334
     - 3.050
     - 3.050
   * - 3
     - 2.935
     - 2.311
     - 2.971
     - 2.971
   * - 4
     - 2.904
     - 2.269
     - 2.928
     - 2.928
   * - 5
     - 2.852
     - 2.312
     - 2.779
     - 2.852
   * - 6
     - 2.885
     - 2.248
     - 2.566
     - 2.885
   * - 7
     - 2.862
     - 2.257
     - 2.509
     - 2.862
   * - 8
     - 2.891
     - 2.351
     - 2.969
     - 2.969
   * - 9
     - 2.887
     - 2.407
     - 2.636
     - 2.887
   * - 10
     - 2.901
     - 2.362
     - 2.791
     - 2.901

Over the 10 samples the worst transition has a mean of 2.923 ns and a sigma
of 0.060 ns, and its worst is 3.050 ns (seed 2). Every sample gave the right
sums. The schematic without mismatch leaves 0.10 ns against the 3 ns row,
and mismatch alone takes more than that, so one sample in ten misses the row
by 0.05 ns. The mean plus three sigma is 3.10 ns.

The same target was run again once the array was drawn (``make mac-mismatch
JOBS=4``), so the array below is the extracted layout while the drivers and
the tree stay schematic. The extracted array loads P with less than the 3 fF
a cell that the schematic estimated, so every transition is a little
shorter.

.. list-table::
   :header-rows: 1

   * - Seed
     - 0 to 240
     - 240 to 0
     - Longest pair
     - Worst
   * - no mismatch
     - 2.877
     - 2.297
     - 2.499
     - 2.877
   * - 1
     - 2.904
     - 2.305
     - 2.521
     - 2.904
   * - 2
     - 2.897
     - 2.326
     - 2.999
     - 2.999
   * - 3
     - 2.907
     - 2.306
     - 2.982
     - 2.982
   * - 4
     - 2.878
     - 2.259
     - 2.938
     - 2.938
   * - 5
     - 2.825
     - 2.295
     - 2.503
     - 2.825
   * - 6
     - 2.844
     - 2.248
     - 2.582
     - 2.844
   * - 7
     - 2.846
     - 2.247
     - 2.512
     - 2.846
   * - 8
     - 2.876
     - 2.342
     - 2.830
     - 2.876
   * - 9
     - 2.876
     - 2.394
     - 2.607
     - 2.876
   * - 10
     - 2.864
     - 2.354
     - 2.722
     - 2.864

On the extracted array the worst transition has a mean of 2.895 ns and a
sigma of 0.059 ns, and its worst is 2.999 ns (seed 2), so every sample meets
the 3 ns row, with 1 ps to spare. The mean plus three sigma is 3.07 ns, so a
larger sample count is expected to find misses, and the MAC delay has no
margin left for mismatch at ss and -40 C.

The 0 to 240 transition moves little (2.85 to 2.94 ns). The longest pair,
which gives 2.51 ns without mismatch, spreads from 2.50 to 3.05 ns, because
MAC5 glitches in six of the ten samples. In seed 2, MAC5 rises at 2.05 ns,
falls at 2.48 ns and rises for good at 3.05 ns after the input edge. A
diagnostic rerun of seeds 2 and 7 with more nodes saved (not a bench of the
project, run once) traced the pulse to bit 5 of the second 6-bit adder
(``xtree.xlevel3_1``), whose SN5 feeds operand B5 of the 7-bit adder:

- Bit 4 of the 5-bit adder ``xlevel2_2`` pulses (SN4 up at 1.05 ns, down at
  1.75 ns), so the carry into bit 5 of ``xlevel3_1`` (``con4``) pulses too.
  It falls at 1.32 ns and recovers at 2.28 ns in seed 2, and at 1.34 and
  2.14 ns in seed 7.
- Operand A5 of that bit (CO of ``xlevel2_2``) falls at 1.78 ns in both
  seeds, and the sum arc from it ends at about 2.2 ns.
- In seed 7 the carry recovers before the sum has switched, the two changes
  cancel and SN5 rises once (1.66 ns). In seed 2 the carry recovers 0.14 ns
  later, SN5 completes a full pulse (up 1.62, down 2.20, up 2.64 ns), and the
  7-bit adder's sum arc carries it to MAC5 at 3.05 ns.

The longest pair was found by a unit-delay search of the tree, which sees no
such hazard. A race of about 0.1 ns between the end of a carry pulse and a
sum arc decides whether the pulse survives, and mismatch moves the race by
that much. The proposed mend has two parts, neither of them made yet, and
both belong with the timing model, which must search pairs this way:

- Search pairs again with an event-driven evaluation that keeps every
  transition and spreads each arc by its mismatch sigma, as the timing model
  must, and add the worst pair that ends in a full pulse to the mac bench as
  a third run.
- Recover at least 0.15 ns on the MAC path at ss and -40 C, so that the worst
  sample keeps the 0.10 ns margin that the extracted array needs. The
  candidates are the NOR's rising P through its two-high PMOS stack
  (0.33 ns with the input driver) and the sum core's pull-ups, which cost
  0.06 ns when they were lengthened for standby leakage. Each must be judged
  against the standby leakage and energy rows and with ``make
  mac-mismatch``.

Both were later taken up. The timing model's search found the worst pairs
and the mac bench now runs the worst of them (sections "MAC delay of the
model's worst pair" and "MAC delay attempts on the worst pair"). With the
carry-out inverter resized and the mac bench still on the unit-delay pair,
``make mac-mismatch JOBS=3`` gave 2.83 to 2.98 ns over the ten samples at ss
and -40 C (worst in seed 2), against 2.999 ns before.

Preloads and probes on a missing node
-------------------------------------

Once the array is extracted, its inner nodes take flat names (``xr0b0_q`` for
``xr0b0.q``). The sign-off command renames a probe or ``.ic`` written into the
deck's own instance of the array (``xarray.xr0b0.q``), but not one below an
assembly level (``xcol.xarray.xr0b0.q``) or one built in a ``.control`` loop.
The column fixture and the port bench's loops therefore use the flat names,
and these benches need the extracted array (``--schematic`` does not serve
them).

ngspice alone runs on from the operating point when a node is missing. Runs of
the read and write benches with one misspelled node, made once through
``signoff sim`` with a throwaway configuration, showed what it prints:

.. list-table::
   :header-rows: 1

   * - Missing node in
     - ngspice prints
   * - ``.ic``
     - ``Warning : IC on non-existent node - xarray.xr0b2.qq, ignored``
   * - ``meas``
     - ``Error: no such vector as v(xdut.qq).``
   * - ``wrdata``
     - ``Error: no such vector x1.lost``
   * - ``print`` or ``let``
     - ``Warning from checkvalid: vector x1.gone is not available or has zero length.``
   * - ``save`` or ``.save``
     - nothing
   * - a device wired to an inner node
     - nothing (a new node is made)

The sign-off command refused every one of those runs that showed the
``.ic``, ``meas`` or ``print`` message (the read bench's row printed "not
measured", although the deck itself printed an access time). The benches
rely on that and carry no check of their own, because it is the sign-off
command's. The ``wrdata`` case was not run. The last two print nothing. The rsnm bench forces Q and QB through
resistors, and a missed node there leaves the butterfly with fewer than three
crossings, for which ``benches/snm.py`` prints a failing figure.

Design failures
---------------

Full adder output shorted to its own stack
   The first full adder named an inner node of the sum core ``sn``, which
   SPICE reads as the port ``SN``. The sum output was tied to the middle of
   its pull-down stack and sat at 58 mV where it should have been high. The
   arcs bench found it, because one sum edge never arrived. Inner nodes are
   now named ``pc1``, ``nc1``, ``ps1``, ``ns1`` and so on.

Array disconnected from its supply
   ngspice reads a node whose name matches a parameter as that parameter on a
   subcircuit call of more than 99 nodes. The array call has 106 nodes, so its
   ``VDD`` became a separate node ``{vdd}``, every cell lost its supply, and
   the cells' Q decayed to about 0.4 V as soon as the inputs moved. The mac
   bench showed 0 for an all-ones MAC. The fix puts ``VDD`` and ``VSS`` first
   in the array's port list, where the call is read correctly.

Read SNM bench too kind
   A first rsnm deck fed the bitlines through 1 kOhm. The read current dropped
   across it and eased the read disturb, which made the SNM about 1.5 mV
   optimistic at fs and 125 C. The bitlines are now tied to VDD.

SNM script missed stable points
   The butterfly's stable points lie at the very ends of the sweeps, where a
   crossing could go undetected. The curves are extended flat past the rails
   before the search, and fewer than three crossings print a failing figure.

Slow edges in a tree-only deck
   A first tree-only timing deck drove the products through 20 kOhm. The slow
   edges added about 0.8 ns at ss and changed which vector pair was longest.
   The mac bench drives each row through 1 kOhm and two inverters, and the
   input driver and NOR give the products their real edges.

Precharge returned too soon
   In the first control block the wordline fell only 84 ps before precharge
   came back on at ss, so a slow wordline could still be open onto a bitline
   being pulled up. Two long-channel stages in the precharge hold-off give
   254 ps at ss and 209 ps at ff.

Difference of inner nodes not found
   ``meas ... v(xdut.q,xdut.qb)`` on inner nodes gives "no such vector" in
   control mode, so the write bench's flip time never printed. The bench
   measures a ``let`` vector of the difference instead.

Swapped wordline inputs invisible to an AND3 model
   A decoder check that treats the wordline driver as AND3 cannot see PA and
   PB swapped in one driver, because AND3 is symmetric. The decoder check also
   requires PA to come from the A1:A0 predecoder and PB from the A3:A2 one.

Stacked delay pull-downs made the read slow
   For standby leakage, each 0.3 um by 0.26 um pull-down of the control delay
   chains was replaced by two 0.13 um devices in series. The chains slowed by
   about 60 %, because the long device was the stronger one, and access at ss
   rose to 2.12 ns. Widening the stacks (0.7, 0.5 and 1.2 um) restored the
   delays at a few tenths of a nA each.

Weak predecoder NAND2 held the old row
   With 0.5 um by 0.2 um pull-ups the old row's wordline fell about 170 ps
   later at ss. Pull-ups of 1 um by 0.2 um keep WLEN behind the address by
   about 50 ps, as before.

Clock buffer too small
   A 0.3 um first-stage NMOS in the clock buffer delayed CK2 by 47 ps at ss.
   It went back to 0.5 um.

Sense amplifier tail leaked
   In standby the tail's drain sits near VDD through the input pair, so one
   2 um tail device leaked 15 nA per column. Two 3 um devices in series leak
   about 6 nA and sense as fast.

Operating point slower than the transient
   The first CI run used the stock ngspice build, about three times slower
   than the build used while designing, and the column bench at ss did not
   finish within 25 minutes (the mac bench at ss took 25 CPU minutes). Most of
   the time went into the operating point with the weights held by ``.ic``,
   where ngspice first tries plain Newton iterations on the whole column,
   reorders the matrix many times and then falls back to gmin stepping. The
   option ``noopiter`` goes straight to gmin stepping and gives the same
   operating point, and the mac bench at ss now takes 3 CPU minutes in the
   stock build. Skipping the operating point with ``uic`` was tried and not
   kept: the stack nodes it leaves at 0 V made the MAC delay 0.12 ns longer
   than from the settled state, and the whole column then gave wrong sums.

Shortened read bench lost its failing figure
   With no cycle after the timed read, a Q bit that never moved left the
   timing measurement empty, and the sign-off command discarded the run
   instead of judging the printed ``access_ns = 99``. The read bench now lists
   that measurement in ``may_fail``, and ``tests/test_read_bench.py`` sees the
   failing figure again.

Notch in Metal1 under the P via
   The first bitcell left a Metal1 notch below the via pad of P, which the
   kit's deck flagged. The pad now reaches down to the P strap.

P routes too heavy on one layer
   With all four P tracks of a row on Metal3 at minimum pitch beside WL, the
   farthest P extracted at 5.3 fF. The two long routes moved to Metal4 and the
   tracks were spread over the row, which gave 2.7 to 2.8 fF.

Supply strap beside the west bitline
   A supply strap 0.45 um from the westmost bitline coupled 5.8 fF onto it.
   The straps moved 2.4 um west of the array.

Bitlines of mirrored columns too close
   Mirrored neighbours put two bitlines 0.31 um apart, with 9.3 fF of coupling
   and 15 fF on an inner bitline. On the extracted array one of four ss
   mismatch samples misread (Q2 at 0.80 V at the end of the first read's
   phase). The wordline vias are now stacked once on the shared cell edge and
   BL moved 0.6 um inward, and all four samples read correctly.

INB beside the P tracks
   INB in the middle of the row picks up coupling from the switching P tracks
   (5.4 fF a row against 4.7 fF at the bottom). It stays there, because the
   bottom track was needed for WL to free the bitline.

Wordline via stacks of neighbours
   The Via1, Via2 and Metal2 stacks of two mirrored cells' wordlines sat
   0.3 um apart (V1.b, V2.b, M2.b). One shared stack is now centred on the
   cell edge.

Metal4 landing pad drawn as a plate
   A landing pad drawn with its corner arguments swapped became a 30 um
   plate. The kit's DRC deck caught it.

NOR contact placed from the wrong device
   The contact of P was placed from the taller of the cell's NMOS devices, so
   a resize of the pull-downs alone put it outside the NOR's diffusion
   (Cnt.g). It is now placed from the NOR's own NMOS width.

Analog benches with schematic cells
   The rows of the cell's and the array's own configurations were judged as
   schematic while their benches used the project's input and product
   drivers, which are not drawn. Kit inverters of about the same size stand
   in for them there.

Sequencer flow
--------------

The sequencer goes through the kit's stock OpenROAD flow (ORFS, platform
ihp-sg13g2) with ``flow/run_flow.sh``, which is also the command of the
``flow`` bench. The script runs ORFS in ``build/flow``, or in the run folder
that ``signoff`` gives the bench, and then times the routed netlist in OpenSTA once at
each corner. Each session loads one Liberty (slow 1.08 V 125 C or fast 1.32 V
-40 C), the committed SDC with its 5 % derate and the SPEF that the flow
extracted from the routed design. ``flow/figures.py`` prints the routing
violations and the worst setup and hold slack of the two corners, and prints
failing figures when a report is missing or cannot be read. You can run the
flow alone with ``make flow``. ``NUM_CORES`` sets the flow's threads and is
held to ``nproc``.

The clock is 6.5 ns. The port delays of the SDC are these, from the clock
port's edge:

.. list-table::
   :header-rows: 1

   * - Ports
     - Max (ns)
     - Min (ns)
     - Reason
   * - col_in
     - 5.0 (output)
     - 0.0
     - 3.0 ns column and 2.0 ns capture
   * - col_mac
     - 4.5 (input)
     - 0.3
     - 1.5 ns launch and 3.0 ns column. The earliest col_in change is 0.35 ns
       after the edge at fast
   * - start, x
     - 2.0 (input)
     - 0.1
     - host registers on clk. x to col_in is a two-cycle path, because x is
       valid at the edge that samples start and held while busy
   * - rst_n
     - 2.0 (input)
     - 0.1
     - released by the host's synchroniser, timed by recovery and removal
   * - result, busy, done
     - 2.0 (output)
     - 0.0
     - host registers on clk

Every input is driven by a kit buf_4 and every output carries 10 fF. The
figures below come from ``NUM_CORES=2 signoff sim signoff/cim_column.toml
flow`` on the committed settings. Two such runs gave the same figures and took
70 and 77 s of wall time and 75 and 82 CPU seconds. The route has 0 violations.

.. list-table::
   :header-rows: 1

   * - Corner
     - Setup slack (ns)
     - Hold slack (ns)
     - Launch (ns)
     - Capture (ns)
   * - slow, 1.08 V, 125 C
     - 0.038
     - 0.138
     - 1.462
     - 1.513
   * - fast, 1.32 V, -40 C
     - 0.890
     - 0.186
     - 0.610
     - 0.630

Launch is the time from the clock port's edge to the last col_in bit settled,
through the clock tree, the counter flip-flop and the multiplexer. Capture is
the time before the next edge by which col_mac must be stable: the path to the
accumulator and its setup, less the capture clock's latency. Both include the
derate. The worst setup path is the launch of col_in from the counter, so a
shorter period needs a faster launch first.

Routed netlist and its standby leakage
--------------------------------------

``make sequencer-netlist`` converts the routed netlist (``6_final.v``) into
``top/sequencer_netlist.sp`` with ``flow/spice_netlist.py``. The subcircuit
holds 207 kit cells, 16 of them flip-flops, with each instance's pins in the
order of the kit's ``sg13g2_stdcell.spice``. Its ports are VDD and VSS, then
clk, rst_n, start, x_0 to x_63, col_in_0 to col_in_15, col_mac_0 to
col_mac_7, result_0 to result_11, busy and done. Fill cells hold no devices and
are left out. The converter fails if the layout places a cell with devices,
such as an antenna diode, that the netlist lacks.

The netlist was run once in plain ngspice, outside the sign-off benches, with
the kit's mos_ff models at 1.32 V and 125 C. Reset was released after 2 ns with
clk, start, x and col_mac held low. Every output settled below 20 uV, and the
supply current over 20 to 30 ns was 4.47 uA, equal to that over 25 to 30 ns
within 0.01 %. A second run with a separate supply for each instance gave this
breakdown:

.. list-table::
   :header-rows: 1

   * - Cells
     - Count
     - Leakage (nA)
   * - flip-flops (dfrbpq_1, dfrbpq_2)
     - 16
     - 1193
   * - clock tree (buf_2)
     - 5
     - 191
   * - buffers from placement and repair (buf_1 to buf_8)
     - 26
     - 935
   * - hold delay cells on rst_n and start
     - 2
     - 86
   * - multiplexers, select decode, adder and control
     - 158
     - 2066
   * - total
     - 207
     - 4470

This is more than twice the 2.0 uA that the plan gives the sequencer. Two buf_8
cells on the decoded selects leak 150 nA each, and the sixteen a21oi_2 cells
that drive col_in 245 nA together. These settings of the flow were run and not
kept. Note that the setup slack at slow moves by several tens of ps with the
placement, so a change to the floorplan must be timed again.

.. list-table::
   :header-rows: 1

   * - Variant
     - Setup slack at slow (ns)
     - Leakage (uA)
   * - clock tree of buf_4 cells (the tree builder's choice)
     - 0.034
     - 4.64
   * - clock tree of buf_1 cells
     - -0.067
     - 4.69
   * - timing-driven placement off
     - -0.076
     - 6.31
   * - speed mapping (mux4 cells with an and2 each)
     - 0.051
     - 5.59
   * - core of 80 um
     - -0.035
     - 5.65
   * - placement density 0.4
     - -0.021
     - 5.61
   * - placement density 0.8
     - -0.057
     - 5.04

Sequencer design failures
-------------------------

Port buffers broke the launch budget
   The flow's default buffer on every one of the 105 ports put 0.17 ns on the
   col_in path, and setup slack at slow was -0.091 ns. They also added about 100
   cells to the standby leakage. The ports are now driven by the logic itself
   (``DONT_BUFFER_PORTS``), and the slack is 0.038 ns.

Hold buffers on col_mac
   A minimum input delay of 0.1 ns on col_mac made the flow add six delay
   cells to the accumulator's inputs. col_mac can only move after col_in, so
   its minimum delay is now 0.3 ns, below the sequencer's own fastest col_in
   change, and the delay cells are gone.

Gray count decoded by synthesis
   With area mapping, synthesis turns the four-input multiplexers into AOI
   gates on four decoded selects. Each Gray step then moves two decoded
   selects, so a col_in whose two bits are both 1 can pulse low between bits.
   The pulse ends before the launch time that the flow reports, so the
   capture is not affected, but the column switches for it. Speed mapping
   keeps the kit's mux4 cells on the Gray-coded select and leaks 1.1 uA more.
   This is not fixed.

Sequencer over its standby budget
   At 4.47 uA the sequencer alone takes more than the IP's 5 uA less the
   column's share. The flip-flops are fixed by the design, and about a quarter
   of the rest is buffers that the flow adds for the select fanout and the
   launch budget. This is not fixed.

Standby with the sequencer
--------------------------

The standby bench now holds the IP as delivered: the column and the routed
sequencer on the kit's standard-cell transistor netlists
(``top/sequencer_netlist.sp``), with the sequencer on a supply of its own so
that its share is printed. The sequencer is reset at the start and then idle
with its clock stopped, so it holds col_in and every IN low. One run of
12 ns for each weight pattern (all 15, all 0, random) holds the other inputs
(A, WE, D and x) all low until 6 ns and all high after, and the mean current
is taken over 4 to 6 ns and 10 to 12 ns. A trial run with windows at 3 to 5,
5 to 7 and 10 to 14 ns gave the same column current to all printed digits.
The operating point takes about 95 of the 100 CPU seconds of a short run, so
the two input levels share one. The first version, six runs of 14 ns, gave
the table below. The CI run of 55e6759, with the carry-out inverter of
section "Carry-out inverter on the longest routes", gave 10.37 uA at worst
(column 5.00 uA, sequencer 5.38 uA, every weight 15, inputs high) and
9.40 uA with the inputs low.

.. list-table:: ff, 1.32 V, 125 C, extracted array, schematic column, routed sequencer (``signoff sim signoff/cim_column.toml standby --corner ff``)
   :header-rows: 1

   * - Weights, inputs
     - Column (uA)
     - Sequencer (uA)
     - IP (uA)
   * - all 15, low
     - 4.81
     - 4.47
     - 9.28
   * - all 15, high
     - 4.88
     - 5.24
     - 10.11
   * - all 0, high
     - 4.20
     - 5.24
     - 9.44
   * - all 0, low
     - 4.14
     - 4.47
     - 8.61
   * - random, low
     - 4.48
     - 4.47
     - 8.95
   * - random, high
     - 4.54
     - 5.24
     - 9.78

The row's limit is 5 uA, so the IP misses it by a factor of two. The row was
met by the column alone (4.81 uA), and it now measures the whole IP for the
first time. It stands in ``signoff/pending`` with its best figure, after the
three attempts below.

Standby attempt 2, the fewest flip-flops and gates
   The sequencer holds exactly the 16 flip-flops of the architecture (acc, the
   Gray count, busy and done), and every one needs its reset for the reset
   test. Seven settings of the flow (clock tree cells, timing-driven
   placement, speed mapping, core size and density) gave 4.64 to 6.31 uA
   against 4.47 uA for the kept one (section "Routed netlist and its standby
   leakage"). The flip-flops alone leak 1.19 uA, and the multiplexers, the
   select decode, the adder and the control 2.07 uA. With x held high the
   sequencer leaks 5.24 uA, which is above the IP's whole limit before the
   column is counted.

Standby attempt 3, a footer on the adder tree
   The tree leaks 2.78 uA at ff, 1.32 V and 125 C (section "Standby leakage").
   A footer NMOS between the tree and VSS, off in standby, must carry the
   tree's switching current, about 1.5 mA on average over the all-ones MAC
   (3.49 pJ in 2 ns at 1.2 V). To keep its drop near 30 mV, which at 1.08 V
   already costs about 5 % of the 2.88 ns MAC delay at ss and -40 C, it needs
   about 20 ohm, or about 110 um of width at 0.46 mS/um in the linear region
   (device table). Off, such a device leaks about 0.8 uA (7.2 nA/um), so the
   tree would drop from 2.78 to about 1 uA, and its switch would need a new
   enable port driven by busy. This is an estimate from the device table,
   and no footer was simulated. It leaves the IP at about 8.3 uA, and the
   0.14 ns it costs is more than the 0.12 ns that the MAC delay has left at ss,
   so the footer was not built.

The column's own devices that idle off and are not on the MAC path were cut
in attempt 1 (bitcell), and in the steps of section "Standby leakage" before
it. Even with no column leakage at all, the sequencer's 5.24 uA with x high
misses the row. Meeting it would need a sequencer of long-channel or
power-gated cells, which the kit's standard-cell library does not hold, so
the row is out of reach with this architecture.

Carry-out inverter on the longest routes
----------------------------------------

The timing model's own search (model bench, ss, extracted array) found a
vector pair that took 3.15 ns on transistors, above the 3 ns of the MAC delay
row, while the mac bench's pair from the unit-delay search took 2.88 ns. The
pair's last output waits on the top carries of each level, and each of those
reaches the next level's top operand through the CO inverter. That inverter
was at minimum size (0.15/0.15 um) to keep the load on CON small, so it drove
about 9 fF of full-adder gate at a fan-out near 28 (model arc CON to CO,
0.37 ns at ss). The pair was run again on transistors with only the CO
inverter changed (ngspice on the model bench's deck, ss, -40 C, sample 1):

.. list-table::
   :header-rows: 1

   * - CO inverter, NMOS/PMOS (um)
     - Pair (ns)
   * - 0.15/0.15
     - 3.152
   * - 0.2/0.4
     - 2.618
   * - 0.3/0.6
     - 2.616
   * - 0.4/0.8
     - 2.747
   * - 0.6/1.2
     - 2.736

The S inverter at 0.3/0.6 on top of the 0.4/0.8 CO gave 2.795 ns, so S stays
at minimum. The CO inverter is now 0.2/0.4 um. The mac bench at ss gave
2.885 ns at -40 C and 2.740 ns at 125 C with it (``signoff sim
signoff/cim_column.toml mac --corner ss --at temp=-40,125``), the same as
before, because its pairs do not run through the level links' top operands.

Timing model
------------

The timing model in ``model/timing.py`` holds the adder tree as inverting
gates (carry core, sum core, output inverters and product drivers), read from
the tree's netlist by ``model/tree.py``. The command bench ``model``
(``benches/model_bench.py``) builds it at the run's corner and sample from a
stage run of its own, searches the model's worst vector pair, and times that
pair on the compute path with the extracted array. You run it with::

   signoff sim signoff/cim_column.toml model --corner ss --out build/model_ss

Stage run
~~~~~~~~~

The stage run (``model/stages.py``) contains the extracted array, twelve of
its rows driven through 1 kOhm and two bench inverters as in the mac bench,
and twenty adders under test. Weight 15 is written into every row through
the bitlines during the operating point, so the run needs no initial
condition. Each adder under test takes one operand straight from a product
(P of bit 0 or 2, or PN of bit 1 or 3 through a product driver) and the other
through a level-1 adder, whose SN or CO then drives it. Its carry input comes
from the carry core of another adder, and it is loaded by an adder on SN, CON
and CO and by the output load of the mac bench on S. Eight steps of 1 ns each
move one input of every adder under test, in an order that gives every pin,
sum arc and edge at least ten events over the twenty adders.

.. list-table::
   :header-rows: 1

   * - Arc
     - Measured on
   * - ``source_in``
     - bench source to IN, twelve rows
   * - ``in_p_adder``, ``in_p_driver``
     - IN to P of the products that feed an adder or a product driver, twenty each
   * - ``p_pn``
     - product driver, twenty
   * - ``a_con``, ``b_con``, ``ci_con``
     - an input to CON, where the other two inputs differ
   * - ``con_sn``
     - CON to SN on the same events, the second half of a sum through the carry core
   * - ``a_sn``, ``b_sn``, ``ci_sn``
     - an input to SN, where the other two inputs are equal and CON holds
   * - ``sn_s``, ``con_co``
     - the output inverters

Each arc is kept for both output edges as a straight-line fit of delay and
output slew (20 to 80 %) over input slew, held at the ends of the
characterised slews. The residual of the delay fit is the arc's mismatch
spread. A table with fewer than eight samples fails the run.

Model
~~~~~

Every gate inverts, so an input rise is delayed by its arc's falling table
and an input fall by its rising table, each at the slew that the input
transition carries. A later input transition that is due no later than a
pending one on the same pin removes it, which lets a pulse shorter than the
difference of the two delays vanish. The gate's output follows its function
of the delayed inputs, every transition of every net is kept, and the settle
time is the last transition of any MAC output. Time zero is the 50 % crossing
of the bench's IN pin of the first moving row.

The error count runs the same rules on a 5 ps grid with 8192 vectors to the
word array, with each net's slew fixed by its driver. On the nominal model
the grid and the event run agree to the grid step (``tests/test_timing_model.py``).
The count draws one delay offset for each gate pin and edge from the
characterised spread (seed 1, one die) and runs 100,000 random vectors
(seed 1). A vector is late when an output moves after the clock period less
the sequencer's launch and capture, 1.462 ns and 1.513 ns from the routed
flow's report at slow (section "Sequencer flow"), so at 400 MHz the column
has -0.475 ns and every vector whose MAC moves is counted. The runs in the
table below used the second design review's 1.40 ns and 1.53 ns.

The worst pair is searched on the grid over 10,000 random pairs and eight
rounds of single-bit changes, ranked by the earliest settle time over the
nominal model and three mismatch draws. The finalists are ranked again with
slews carried, and the nominal settle time of the chosen pair is the model's
MAC delay.

Results
~~~~~~~

Runs of ``signoff sim signoff/cim_column.toml model --corner X`` at each
corner, two mismatch samples each (seeds 1 and 2). The model's figures come
from its stage run, the transistor figures from the compute path with the
extracted array and the schematic tree. Times are in ns from the IN crossing
to the last MAC crossing.

.. list-table::
   :header-rows: 1

   * - Corner, sample
     - Model
     - Extracted array, same pair
     - Agreement
     - Timing errors
   * - ss, 1
     - 3.405
     - 3.137
     - 8.6 %
     - 99996
   * - ss, 2
     - 3.393
     - 3.629
     - 6.5 %
     - 99996
   * - tt, 1
     - 2.047
     - 2.207
     - 7.2 %
     - 99997
   * - tt, 2
     - 2.150
     - 2.182
     - 1.4 %
     - 99997
   * - ff, 1
     - 1.596
     - 1.661
     - 3.9 %
     - 99998
   * - ff, 2
     - 1.594
     - 1.659
     - 3.9 %
     - 99998
   * - sf, 1
     - 2.692
     - 2.413
     - 11.6 %
     - 99998
   * - sf, 2
     - 2.680
     - 2.398
     - 11.7 %
     - 99997
   * - fs, 1
     - 2.626
     - 2.505
     - 4.8 %
     - 99995
   * - fs, 2
     - 2.784
     - 2.931
     - 5.0 %
     - 99996

Every corner that was run meets the specification's 15 % against the
transistors. The timing errors are every vector whose MAC moves, because
the budget at 400 MHz is negative with the sequencer figures above, so the
stretch row is missed by construction until launch and capture shrink.

One run at ss takes 134 CPU s, against an aim of 60 s (``signoff sim
signoff/cim_column.toml model --corner ss --samples 0`` under ``time``: 132 s
user and 2 s system). The stage run takes 72 s and the pair run 51 s of
ngspice, and the search, the error count and the measurements about 9 s of
Python. The pair run spends most of its time in the operating point, because
ngspice is several times slower per iteration when the weights are held by
``.ic``. A trial deck, run once by hand, that held each storage node through
10 kOhm to its level instead took 9 s there. It is not used, because the mac bench preloads by
``.ic`` and the model's pair should be run the same way. Fewer adders under
test would shorten the stage run, at the cost of samples for each arc.

Glitch pair
~~~~~~~~~~~

Weights 8, 7 and 1 in rows 0, 1 and 2, with IN0 falling while IN1 and IN2
rise, keep MAC at 8. In the model, the sum of rows 0 and 1 drops to 7 before
the carry of 7 + 1 has rippled through the 5-bit adder, so MAC3 pulses, and
the pair's settle time is MAC3's last move. ``make glitch-pair`` runs the
pair on the compute path at ss and -40 C without mismatch, with its own stage
run for the model (configuration ``sweeps/model_glitch.toml``):

.. list-table::
   :header-rows: 1

   * - Source
     - MAC3 after the IN0 crossing
     - MAC settle
   * - Model, from the target's own stage run
     - falls at 1.815 ns, rises at 2.466 ns
     - 2.466 ns
   * - Extracted array and schematic tree, same run
     - stays at 1.08 V, no crossing
     - no crossing (MAC2 moves by 8 mV)

The run prints failing figures (``agreement_pct = 999``), because MAC3 never
crosses on the transistors, and the target exits non-zero. Run again after
the carry-out inverter was resized, the model had MAC3 falling at 1.798 ns
and rising at 2.451 ns, and again no MAC output crossed on the transistors.

The model carries a pulse of about 0.65 ns to MAC3, and the transistors show
none. Where the transistors lose it was not traced, because the run saves only the MAC
outputs and IN0. The model's arcs are taken one input at a time, and it has
no rule for two inputs of a gate that move within a gate delay of each
other, which is where this pulse starts: in the model, the 7 from rows 0 and
1 and the 1 from row 2 reach the 5-bit adder within about 20 ps of each
other.

Model failures
~~~~~~~~~~~~~~

Worst pair decided by a race
   The first search ranked pairs on the nominal model alone. At ss, sample 2,
   it picked a pair whose 3.39 ns rested on a glitch, and the transistors of
   that sample settled the pair at 2.41 ns (41 % apart). The search now ranks
   each pair by its earliest settle time over the nominal model and three
   mismatch draws, and the same sample agrees within 6.5 %. The race is not
   gone: with the planted carry fault applied, sample 1 at ss gave 3.98 ns in
   the model against 2.41 ns on the transistors (65 %).

Straight sum arcs mixed
   The straight arcs A, B and CI to SN are taken with the other two inputs
   both low or both high. These are different stacks of the sum core, and at
   ss their delays differ by 85 to 100 ps (CI to SN in the stage run of ss,
   sample 2), so the tables of these arcs show a spread of 40 to 60 ps that
   is not mismatch. A trial that took them apart by the level of the held
   inputs (the sum core as a NOR of A, B and CI while CON is high and a NAND
   while it is low, with ten stimulus steps) gave 5.7 % and 6.3 % at ss, but
   its worst pair at tt, sample 2, settled at 2.12 ns in the model and at
   1.79 ns on the transistors (19 %). A second trial that also ranked pairs
   on a model whose gates pass no pulse narrower than their shortest arc
   gave 2.12 ns against 1.42 ns there (49 %). Both were taken back. A search
   for the latest pair tends to pick the pairs whose pulses the model gets
   most wrong, so the model needs a rule for inputs that move together before
   finer arcs pay off.

Design failures found by the model
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

MAC delay beyond 3 ns at ss under mismatch
   The model's worst pairs at ss settle at 3.14 ns (sample 1) and 3.63 ns
   (sample 2) on the compute path with the extracted array, against the
   specification's 3 ns. Without mismatch (the timing run above) the model's
   pair settles at 3.09 ns there, while the mac bench's own pair gives
   2.88 ns, so the mac bench does not time the worst pair. The model's MAC delay at ss is 3.39 to 3.41 ns, so the row
   ``model_mac_delay`` is missed on the design as it stands, and its planted
   fault (a carry pull-up of 0.6 um in place of 1.6 um) moves the figure to
   3.90 to 3.98 ns. The carry-out inverter was then resized and the mac
   bench took the model's pair (next two sections), and the row now holds
   the model at fs.

MAC delay of the model's worst pair
-----------------------------------

With the carry-out inverter resized, the timing model's search at ss found a
new worst pair (weights 7 11 8 5 3 15 7 6 6 6 13 13 11 9 7 13, MAC 97 to 63,
rows 0, 7 and 14 rising and rows 5, 6, 9, 10 and 11 falling). Its last
transitions come from the top bits of the 7-bit adder: MAC6 settles 3.54 ns
after the IN edge, and MAC5 pulses from 2.23 to 3.61 ns. The mac bench now
runs this pair as its run 2 in place of the unit-delay search's pair, which
sees no hazard. With it the mac bench gives 3.63 ns at ss and -40 C and
3.59 ns at ss and 125 C (``signoff sim signoff/cim_column.toml mac --corner ss
--at temp=-40,125``, extracted array), against 3 ns. The MAC delay row, which
the bench met with the unit-delay pair, stands in ``signoff/pending``
because its bench now covers this pair for the first time.

The pair ripples a carry through every level and then through the 7-bit
adder. Closing 0.63 ns at ss is about a fifth of the route, which neither the
sizings of section "MAC delay sizings at ss, 1.08 V, -40 C" nor the output
inverters reached. It would need a faster carry in the upper levels (a carry
bypass or carry select in the 6- and 7-bit adders), which the specification's
71 identical ripple-carry cells exclude, or a higher supply. The 2 ns stretch
is further out still.

Model after the carry-out inverter change
-----------------------------------------

With the resized carry-out inverter, ``signoff sim signoff/cim_column.toml
model`` gave these figures (two samples each, model against the extracted
array on the same pair).

.. list-table::
   :header-rows: 1

   * - Corner
     - Model (ns)
     - Transistors (ns)
     - Agreement
   * - ss
     - 3.426 to 3.433
     - 3.607 to 3.655
     - 4.8 and 6.3 %
   * - ff
     - 1.616 to 1.619
     - 1.280 to 1.599
     - 1.2 and 26.3 %
   * - fs
     - 2.597 to 2.819
     - 2.926 to 2.935
     - 4.0 and 11.3 %

At ff, sample 2, the model's worst pair settles at 1.616 ns on a MAC6 pulse
that on the transistors rises only to 0.46 V of 1.32 V, so the bus settles
at 1.280 ns there. This is the same weakness as the glitch pair, and it
leaves the model's agreement row unmet. The planted carry fault (a CI pull-up
of 0.6 um) takes the model's MAC delay at fs from 2.60 to 2.82 ns to 3.24 ns.

MAC delay attempts on the worst pair
------------------------------------

After the carry-out inverter (attempt 1, section "Carry-out inverter on the
longest routes"), two more sizings of the full adder were tried against the
worst pair. Each trial scaled every device of one core (widths, areas and
perimeters) and ran the model bench's pair deck of the CI run of 55e6759 (ss,
-40 C, sample 1, extracted array) in ngspice with only the full adder
changed. The pair took 3.605 ns there as it stands.

.. list-table::
   :header-rows: 1

   * - Full adder
     - Pair of the CI run (ns)
     - Model bench's own search, no mismatch (transistors, ns)
   * - as it stands
     - 3.605
     - 3.63 (CI run, sample 1)
   * - carry core 0.5 times
     - 3.515
     -
   * - carry core 0.7 times
     - 3.178
     - 3.746, on a new pair
   * - carry core 1.5 times
     - 3.589
     -
   * - sum core 1.5 times
     - 3.219
     - 3.310, on the same pair
   * - sum core 2 times
     - 3.411
     - 3.046 on the model's new pair (model 3.908 ns), so the pair above, at
       3.411 ns, is the worse
   * - sum core pull-ups at 0.13 um length
     - 3.537
     -
   * - carry core 0.7 and sum core 1.5 times
     - 3.497
     -
   * - carry core 0.7 and sum core 2 times
     - not settled by the 4.1 ns stop
     -
   * - carry core 0.5 and sum core 1.5 times
     - not settled by the 4.1 ns stop
     -

Attempt 2 (the carry core) and attempt 3 (the sum core) each move the race
of the glitches on the upper bits, so a sizing that helps one pair gives
another pair the last word, and the best of them leaves 3.31 ns. No sizing
reached 3 ns, and the full adder stays as it was. The pair ripples through
all four levels of identical ripple-carry adders, so the MAC delay at ss and
-40 C is out of reach without a faster carry in the upper levels, which the
specification's 71 identical cells exclude. The design trials ran in
scratch copies (``signoff sim signoff/cim_column.toml model --corner ss
--samples 0`` for the last column) and were not committed.

Sequencer in the column bench
-----------------------------

The column bench runs the sequencer's RTL in Icarus through ngspice's
d_cosim, with bridges to the transistor column. Two failures were met on the
way to the bench as it stands.

Result one capture short
   The first run at tt gave 526 in place of 1127. d_cosim delays its outputs
   by 1 ns unless told otherwise, as the bridges do, so the result of the
   last capture appeared after the 50 ns stop. The model now sets
   ``delay=1p``.

Time reversal in the Icarus shim
   The launch and capture were first transport delays inside the RTL
   wrapper (``<= #``). At ss ngspice rejected a time step after the Verilog
   had already run past it, and the run stopped with "time reversal in
   Icarus Shim VPI". The wrapper now holds no delay. The RTL's clock runs
   early by the capture time, and col_in leaves through XSPICE buffers of
   launch plus capture, whose events ngspice can take back.

Registered sequencer
--------------------

The sequencer now launches col_in from sixteen flip-flops and captures
col_mac in eight (``partial``), and the 12-bit accumulate takes the captured
sum one edge later, so each MAC has a whole clock period less the launch and
the capture to settle. It holds 41 flip-flops: col_in (16), partial (8),
acc (12), a 3-bit edge count, busy and done. Every one is cleared by rst_n.
partial takes col_mac on every edge, without an enable, so that col_mac
reaches the flip-flops' D pins through no gate. The ports are unchanged, so
the column bench's d_cosim wrapper and the netlist's port list stay as they
were.

E0 is the rising edge that samples start. Bit 3 of every activation goes
first, and acc = 2 acc + partial.

.. list-table::
   :header-rows: 1

   * - Edge
     - col_in after the edge
     - partial after the edge
     - acc after the edge
     - busy, done
   * - E0
     - low
     - 
     - 
     - busy rises
   * - E1
     - bit 3
     - 
     - 
     - 
   * - E2
     - bit 2
     - sum of bit 3
     - 
     - 
   * - E3
     - bit 1
     - sum of bit 2
     - sum of bit 3
     - 
   * - E4
     - bit 0
     - sum of bit 1
     - 2 acc + partial
     - 
   * - E5
     - low
     - sum of bit 0
     - 2 acc + partial
     - 
   * - E6
     - low
     - 
     - 2 acc + partial, result valid
     - busy falls, done high for one cycle

result is valid six cycles after start and holds until E3 of the next MAC.
start is ignored while busy is high, so the next MAC can start at E7. The
column model still flags a write at E0, although the first partial sum now
begins at E1, so the write rule of the architecture is kept as it stands.
The sequencer bench (``make sequencer-bench``, 4.4 ns clock, column model
with a 3.70 ns MAC delay) gives 0 failures and 0 unknown outputs over its
200 MACs, and 197 failures with the planted accumulator fault.

The column bench runs the RTL at 4.4 ns with start sampled at 23 ns and the
result at 49.4 ns. Its col_in buffers carry the launch plus the capture at
slow (0.686 - 0.100 = 0.586 ns when the bench was written, 0.668 - 0.101 =
0.567 ns since the flow took the 3.70 ns MAC budget), and the partial sums
are checked 50 ps before each capture edge. ``signoff sim
signoff/cim_column.toml column --corner tt --out build/seq/column_tt`` and
the same at ss gave 0 errors and the result 1127, in 700 and 674 s of
ngspice time, with the first figure.

Registered sequencer flow
~~~~~~~~~~~~~~~~~~~~~~~~~

The period is 4.4 ns. The SDC budgets the column path around a launch budget
L of 0.72 ns: col_in has an output delay of T - L and col_mac an input delay
of L + 3.70 ns. The 3.70 ns is the worst of ten fixed-seed mismatch samples
of the mac bench's pair at ss, -40 C with the footer in place (3.60 to
3.70 ns, 3.66 ns without mismatch, ``make mac-mismatch JOBS=2``, extracted
array and schematic tree). Both slacks non-negative then mean launch <= L and
L + 3.70 + capture <= T. The late derate is 1.0782, the 5 % of the
specification plus the worst launch slowdown that the header's drop caused
(``header_slowdown``, 2.82 % at ss, -40 C, section "Drop of VDDS at a clock
edge"). The early derate is 0.95.

These figures come from ``NUM_CORES=2 signoff sim signoff/cim_column.toml flow
--out build/flow_run`` on the routed layout with the flow's extracted
parasitics. ``NUM_CORES=2 make sequencer-netlist`` reran the same flow in
``build/flow`` and gave the same figures and the same netlist. The route has
0 violations.

.. list-table::
   :header-rows: 1

   * - Corner
     - Setup slack (ns)
     - Hold slack (ns)
     - Launch (ns)
     - Capture (ns)
   * - slow, 1.08 V, 125 C
     - 0.052
     - 0.284
     - 0.668
     - -0.101
   * - fast, 1.32 V, -40 C
     - 0.033
     - 0.115
     - 0.291
     - -0.053

Launch is the time from the clock port's edge to the last col_in bit
settled, through the clock tree. Capture is the time before the clock port's
edge by which col_mac must be stable. It is negative because the capture
flip-flops' clock arrives 0.30 to 0.35 ns after the port's edge at slow (0.13
to 0.16 ns at fast), later than the setup time. The setup slack at slow is
that of col_in (L - launch), and at fast that of col_mac.

The MAC delay is one figure at both corners, while the clock tree is faster
at fast, so the fast corner's capture binds together with the slow corner's
launch: T >= 0.668 + 3.70 - 0.053 = 4.315 ns. L is set in the middle of the
window that this leaves at 4.4 ns (0.668 to 0.753 ns). The same flow at
4.3 ns with L = 0.66 ns (``NUM_CORES=2 signoff sim signoff/cim_column.toml
flow --out build/flow_43`` in a scratch copy with the SDC edited for that run
only) routed with no violation and gave a setup slack of -0.007 ns at slow
and -0.008 ns at fast, with launch 0.667 ns at slow and capture -0.052 ns at
fast. No launch budget passes at 4.3 ns, so 4.4 ns is the shortest period in
steps of 0.1 ns. The previous SDC (3.68 ns and a 5 % header budget) gave
launch 0.686 ns and setup slack 0.044 ns at both corners on the netlist
before this one.

The sum of launch and capture at slow is 0.57 ns, against the 1.0 ns that the
architecture expects (about 0.5 ns each). The split between them is set by
the clock tree's latency, which counts in launch and is taken off capture.

The col_mac minimum delay is not one figure either. col_mac can move only
after col_in, whose earliest change follows the clock tree: 0.580 ns after
the port's edge at slow and 0.250 ns at fast in the run above. The SDC gives
the flow 0.55 ns, below the slow figure, and ``flow/timing.tcl`` replaces it at
each corner with that corner's earliest col_in change, taking the column's
own minimum delay as zero. The hold slack above is from that check.

Leakage no longer steers the flow's settings, because the sequencer will sit
behind the header. Scratch copies of the flow with one setting changed (run
by ``flow/run_flow.sh`` with ``NUM_CORES=2``, not committed) gave these
figures. The last column is the bound on the period that the settings leave
at both corners.

.. list-table::
   :header-rows: 1

   * - Setting
     - Launch at slow (ns)
     - Capture at fast (ns)
     - Launch + 3.68 + capture (ns)
   * - buf_2 clock tree, as before
     - 0.868
     - -0.098
     - 4.450
   * - clock tree of the tree builder's own choice (buf_4)
     - 0.805
     - -0.084
     - 4.401
   * - the same, with a buffer on every port
     - 0.933
     - -0.045
     - 4.568
   * - buf_8 clock tree
     - 0.697
     - -0.054
     - 4.323
   * - buf_16 clock tree (kept)
     - 0.687
     - -0.052
     - 4.315
   * - buf_16 clock tree, speed mapping
     - 0.688
     - -0.054
     - 4.314

The ports stay without buffers (``DONT_BUFFER_PORTS``), because a buffer adds
its delay to both launch and capture. Area mapping stays, because the column
path passes no gate and speed mapping gave the same bound.

Registered sequencer netlist
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The routed sequencer holds 310 kit cells (design area 4,913 um2, 52 % of the
core), with fill left out. The SDC with the measured header slowdown and the
MAC delay under mismatch gave the same cells of each type, placed and
connected differently (other clock leaves and buffer chains), so the netlist
was regenerated from that flow.

.. list-table::
   :header-rows: 1

   * - Cells
     - Count
   * - flip-flops (dfrbpq_1 25, dfrbpq_2 16 on col_in)
     - 41
   * - clock tree (buf_16)
     - 9
   * - hold delay cells (dlygate4sd3_1) on x, start and rst_n
     - 34
   * - buffers from placement and repair (buf_1)
     - 22
   * - gates of the count, the col_in selects and the adder
     - 204
   * - total
     - 310

The hold delay cells sit on the host's inputs, whose minimum input delay of
0.1 ns is shorter than the clock tree's latency at slow.

``make sequencer-netlist`` now writes ``top/sequencer_netlist.sp`` with
Yosys's ``write_spice``. ``flow/spice_netlist.py`` reads the kit's
``sg13g2_stdcell.spice``, writes a blackbox for every subcircuit in its own
pin order, runs Yosys on ``6_final.v`` and checks the result. The commands
that Yosys ran are listed in the netlist's header. The kit's Verilog models
cannot serve as the blackboxes, because they have no supply pins and
sg13g2_slgcp_1 lists CLK and GATE the other way round.

write_spice lacks these, which the script adds:

- Supply pins. The blackboxes give VDD and VSS default values (1 and 0), and
  ``-pos VDD -neg VSS`` names them, so every instance reaches the supplies.
  The subcircuit line gets VDD and VSS first and the ports in the order of
  the former netlist.
- A check on open pins. write_spice writes a pin connected to nothing
  (``.A()``) as the constant 0, that is VSS. The script fails when a supply
  sits on any pin but the cell's own VDD and VSS, which also catches a
  constant in the netlist, and when an open pin is not an output.
- Joins without sources. An assign becomes an ideal voltage source. ``opt_clean
  -purge`` merges an inner net into the port that it is assigned to, and the
  script fails on any source that is left, such as one port assigned to
  another.
- A check of the layout. The script fails when the DEF places a cell with
  devices that the netlist lacks, such as an antenna diode. Fill cells have no
  devices and are deleted before write_spice.

Instances are named X0 onwards, because write_spice keeps no instance names,
and a bus bit of an inner net is named like ``acc_3_``. On the same
``6_final.v``, the former converter's netlist and this one hold the same 310
instances with the same connections once the net names are matched.

The netlist was run once in plain ngspice at tt (1.2 V, 27 C) and at ff
(1.32 V, 125 C), in a deck of its own under ``build/seq/idle/`` with the kit's
cell netlists, 10 fF on every output, the clock stopped low and rst_n low
until 2 ns. x and col_mac were held low until 15 ns and high after. Every
output stayed below 0.3 mV. The supply current is the mean over 10 to 15 ns
and over 25 to 30 ns.

.. list-table::
   :header-rows: 1

   * - Corner
     - Idle current, inputs low (uA)
     - Idle current, x and col_mac high (uA)
   * - tt, 1.2 V, 27 C
     - 0.060
     - 0.165
   * - ff, 1.32 V, 125 C
     - 10.35
     - 11.06

At ff this is more than twice the 4.47 and 5.24 uA of the former sequencer,
from 25 more flip-flops, nine buf_16 clock buffers and the hold delay cells.
The header is to cut it in sleep.

Registered sequencer failures
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Hold of col_mac at slow
   The first flow run kept the 0.3 ns minimum input delay on col_mac. The
   capture flip-flops' clock arrived 0.49 ns after the port's edge at slow
   (buf_2 tree), so hold failed by 0.15 ns, and the flow put delay cells in
   front of them. A port's delay counts from the clock port at both corners,
   while col_mac follows the col_in flip-flops' clock. OpenSTA keeps one input
   delay for each port and clock edge, so a ``-reference_pin`` on the minimum
   moves the maximum too. The timing script now sets each corner's minimum to
   that corner's earliest col_in change, and the SDC gives the flow 0.55 ns.

Fast corner short of setup
   At 4.4 ns with L = 0.85 ns and the tree builder's buf_4 tree, slow passed
   and fast missed by 0.046 ns on col_mac. The fixed MAC delay meets a capture
   at fast that is 0.10 ns larger than at slow. L now sits between the slow
   launch and the fast capture's bound, and the clock tree is of buf_16
   cells.

Sleep switches
--------------

In sleep the header cuts the sequencer's supply VDDS, the footer cuts the
ground VSST of the adder tree and the product drivers, and clamps hold
IN0..IN15, result, busy and done low. The bitcells, precharge, wordline and
input drivers and the SRAM port stay on VDD and VSS. Every figure below comes
from ``signoff sim`` on the extracted array, with the tree, the switches and
the periphery schematic and the sequencer routed, unless a one-off deck is
named. One-off decks were run by hand in plain ngspice with the kit's models
at the corner named.

.. list-table:: Switch devices (``make tables``, and one-off decks for the wide fingers and the capacitors)
   :header-rows: 1

   * - Device
     - Figure
   * - NMOS, 0.13 um, fingers of 1 um
     - 924 ohm um at ss, -40 C; 7.1 nA/um off at ff, 125 C
   * - NMOS, 0.13 um, fingers of 10 um
     - 13.4 nA/um off at ff, 125 C (the off current per um grows with the finger width)
   * - PMOS, 0.2 um, fingers of 5 um
     - 3725 ohm um at ss, -40 C; 3.3 nA/um off at ff, 125 C
   * - PMOS, 0.13 um, fingers of 5 um
     - 2643 ohm um at ss, -40 C; 12.5 nA/um off at ff, 125 C
   * - MOS capacitor, L 1 um
     - about 12.5 fF/um2; gate leakage at 1.32 V, ff, 125 C of 5.9 nA/um2 (NMOS) and 0.5 nA/um2 (PMOS)

The sizes that were kept are these.

.. list-table::
   :header-rows: 1

   * - Cell
     - Device
     - Size
     - Reason
   * - sleep_header
     - switch
     - PMOS 170 um x 0.2 um, 34 fingers
     - drop of VDDS at a clock edge at most 30 mV at ss at -40 C and 125 C
       and at fs, and 0.537 uA off in sleep at ff, 125 C
   * - sleep_header
     - gate driver
     - inverter of PMOS 0.15 um x 0.2 um and NMOS 0.15 um, then PMOS
       0.3 um and a pull-down of two NMOS of 0.15 um in series on GATE
     - peak supply current while waking at most 16 mA at every corner and
       at ff, -40 C, and the wake within 20 ns
   * - sleep_header
     - VDDS decoupling
     - PMOS 3200 um2 (about 40 pF)
     - carries the charge of a clock edge, so the drop holds 30 mV
   * - tree_footer
     - switch
     - NMOS 70 um x 0.13 um, 70 fingers
     - 0.036 ns on the pair against 0.05 ns, and 0.48 uA off in sleep against 0.5 uA
   * - tree_footer
     - gate driver
     - PMOS 1.2 um x 0.3 um, NMOS 0.3 um
     - switch gate 10 to 90 % in 1.19, 1.28 and 1.15 ns at tt, ss and ff (one-off deck, VSST held at VSS)
   * - tree_footer
     - VSST decoupling
     - PMOS 400 um2 (about 5 pF)
     - trims the peak bounce of the all-ones MAC from 40 to 35 mV
   * - clamp
     - pull-down
     - NMOS 0.2 um x 0.13 um
     - the least leaky width when off with its pin high (1.7 nA at ff, 125 C)
   * - clamp_control
     - SLEEP inverter
     - PMOS 0.3 um x 0.2 um, NMOS 0.15 um x 0.13 um
     - the PMOS is off in sleep, and 0.2 um long leaks 3.3 against 12.5 nA/um
   * - clamp_control
     - NAND2 pull-down (RST_N, AWAKE)
     - two NMOS 0.8 um x 0.13 um in series
     - CLAMP from 90 to 10 % in 0.43 ns at ss, -40 C (1.24 ns with 0.3 um)
   * - clamp_control
     - NAND2 pull-ups
     - two PMOS 0.3 um x 0.13 um
     - CLAMP to half supply 0.63 ns after rst_n falls at ss, -40 C

Both capacitors are PMOS, because an NMOS capacitor leaks twelve times more
through its gate, and 2000 um2 of it would add about 12 uA to the leakage
awake. In sleep neither capacitor holds a voltage (VDDS falls to 15 mV and
VSST rises to 1.26 V), so they cost nothing there.

Clamp control
   Every clamp has its gate on CLAMP, which ``cells/clamp_control.sp``
   drives from VDD as NAND(NOT SLEEP, rst_n). The column takes CLAMP as a
   port for its sixteen IN clamps, and ``top/cim_ip.sp`` places the cell,
   the fourteen output clamps and 30 fF for the route. The clamps are
   therefore on while SLEEP is high or rst_n is low.

   .. list-table::
      :header-rows: 1

      * - SLEEP
        - rst_n
        - CLAMP
        - IN0..IN15, result, busy, done
      * - high
        - low
        - high
        - clamped (sleep, as the host holds it)
      * - high
        - high
        - high
        - clamped
      * - low
        - low
        - high
        - clamped, and reset by the sequencer once VDDS is up
      * - low
        - high
        - low
        - driven by the sequencer

   The outputs are held low through the whole sleep when the host follows
   its order: rst_n low before SLEEP rises, and SLEEP low for the wake time
   before rst_n rises. While rst_n is low the NMOS on rst_n is off, so SLEEP's
   fall cannot pull CLAMP low. The clamps are off whenever the sequencer runs,
   and while they are on during a reset the sequencer drives its outputs low,
   so the two do not fight. Note that a host that releases rst_n before VDDS
   has settled also releases the clamps early.

   The sizes come from one-off decks of the cell alone in plain ngspice with
   the kit's models: 30 clamps and 30 fF on CLAMP at ss, 1.08 V, -40 C for
   the edges, and the operating point at ff, 1.32 V, 125 C for the leakage.
   In sleep the cell draws 3.1 nA from VDD with rst_n low, where the two
   NMOS are stacked off, and 6.8 nA with rst_n high. Awake it draws 8.1 nA in
   reset and 13.3 nA running.

   The column bench ties the column's CLAMP port to its SLEEP pin, which it
   holds low. ``signoff sim signoff/cim_column.toml column --corner tt --out
   build/column_tt`` (extracted array, rest schematic) gave 0 wrong bits and
   a result of 1127 in 508 CPU seconds.

MAC delay and bounce of the footer
   The mac bench at ss, -40 C gave the figures below
   (``signoff sim signoff/cim_column.toml mac --corner ss --at temp=-40``).
   The run without a footer used a scratch copy of the compute fixture with
   VSST tied to VSS, run once through ``signoff sim`` with a throwaway
   configuration. The decoupling variants were run with the cell edited and
   then restored. The bounce is the peak of VSST over each run.

.. list-table:: mac bench, ss, 1.08 V, -40 C
   :header-rows: 1

   * - Footer
     - Pair 97 to 63 (ns)
     - 0 to 240 (ns)
     - 240 to 0 (ns)
     - VSST peak, pair / all-ones (mV)
   * - none
     - 3.627
     - 2.885
     - 2.107
     -
   * - 70 um, no decoupling
     - 3.663
     - 2.924
     - 2.149
     - 9.9 / 40.1
   * - 70 um, 5 pF (kept)
     - 3.663
     - 2.937
     - 2.152
     - 8.4 / 34.6
   * - 70 um, 15 pF
     - 3.664
     - 2.951
     - 2.156
     - 7.2 / 25.6

The footer costs 0.036 ns on the pair, within its 0.05 ns, and 0.052 ns on
the all-ones MAC. The decoupling lowers the peak bounce but not the delay,
since the tree draws its current over about 2 ns, longer than the capacitor
can carry it. The delay therefore follows the footer's width. The
architecture's trial gave 0.02 ns for 100 um, which would leak about 0.7 uA
in sleep, so 70 um sits at both budgets. The MAC delay row was already missed
at 3.63 ns, and the footer takes it to 3.66 ns. At ss and 125 C the pair takes
3.628 ns with the footer against 3.59 ns in the CI run of 55e6759, with a peak bounce of
9.8 mV on the pair and 40.7 mV on the all-ones MAC.

Energy with the footer
   The energy bench at tt gave 3.49 pJ with the footer in place, against
   3.54 pJ without it and a limit of 6 pJ
   (``signoff sim signoff/cim_column.toml energy --corner tt``). The reverse
   transition took 3.20 pJ.

Drop of VDDS at a clock edge
   ``make header-drop`` runs one MAC of the routed sequencer at 4.4 ns through
   the header, beside a second copy of the same netlist on a direct supply
   with the same inputs and loads (start sampled at E0, col_in moving at E1
   to E5, col_mac held at 181 so that the capture and the accumulator
   switch). The launch is the time from the clock port to the last col_in bit
   at half the supply, the worst of the five edges, and the slowdown is the
   launch through the header against the direct one. A PMOS switch is most
   resistive hot, so the target runs three points, each into a folder of its
   own under ``build/header_drop``:

   - ss, 1.08 V, -40 C (``signoff sim signoff/cim_column.toml header_drop
     --corner ss --at temp=-40``)
   - ss, 1.08 V, 125 C (``--corner ss --at temp=125``)
   - fs, 1.08 V, 125 C (``--corner fs``)

   ``make -j3 header-drop`` runs them together. Each run took 800 to 1,070
   CPU seconds here, with other simulations sharing the machine. The first three lines below were run at ss, -40 C only, with
   the header cell edited in a scratch copy for the second and third, and the
   third line's hot points were run on a clean clone of 2041b55, all three
   with SLEEP on the header's gate. The fourth line was run in a scratch copy
   on the routed netlist of 2041b55, and the last two on the netlist of the
   current SDC (section "Registered sequencer flow"). The last three have a
   gate driver (section "Header gate driver"): the first driver, with one
   pull-down NMOS of L 0.3 um, and then the kept one.

   .. list-table:: header_drop, routed sequencer, drop / launch through the header and direct / slowdown
      :header-rows: 1

      * - Header, decoupling
        - ss, -40 C
        - ss, 125 C
        - fs, 125 C
      * - 70 um, 20 pF (first cut, sized on the unregistered netlist)
        - 50.6 mV / 0.670, 0.629 ns / 6.6 %
        - not run
        - not run
      * - 105 um, 40 pF
        - 31.3 mV / 0.654, 0.629 ns / 4.0 %
        - not run
        - not run
      * - 140 um, 40 pF
        - 26.0 mV / 0.649, 0.629 ns / 3.2 %
        - 30.3 mV / 3.0 %
        - 31.6 mV / 2.7 %
      * - 170 um, 40 pF, first driver
        - 23.1 mV / 0.647, 0.629 ns / 2.82 %
        - 26.6 mV / 0.613, 0.598 ns / 2.60 %
        - 28.0 mV / 0.487, 0.476 ns / 2.37 %
      * - 170 um, 40 pF, first driver, current netlist
        - 23.2 mV / 0.647, 0.629 ns / 2.82 %
        - 27.2 mV / 0.613, 0.598 ns / 2.59 %
        - 28.6 mV / 0.487, 0.476 ns / 2.37 %
      * - 170 um, 40 pF, kept driver, current netlist (kept)
        - 23.2 mV / 0.647, 0.629 ns / 2.82 %
        - 27.2 mV / 0.613, 0.598 ns / 2.59 %
        - 28.6 mV / 0.487, 0.476 ns / 2.37 %

   The direct copy drew 6.8 mA at its peak and 2.45 pC a cycle at ss (8.5 mA
   and 2.54 pC at fs), three times the 0.76 pC of the unregistered sequencer,
   because the registered one holds 41 flip-flops and a clock tree of buf_16
   cells. At 4.4 ns that is 0.56 mA on average. The drop is a steady part,
   this current through the header's resistance, plus the charge of each
   edge that the decoupling carries. From 105 to 140 um the drop at ss,
   -40 C fell by about as much as the steady part, so the width was the lever
   for the hot points, where the PMOS is most resistive. 140 um dropped 1.6 mV
   too much at fs. 170 um leaves at least 1.4 mV to spare at all three points
   and carries 0.537 uA in sleep at ff, 125 C (standby bench, section
   "Standby with the sleep mode"), 0.10 uA more than 140 um, while more
   decoupling would cost gate leakage awake
   (0.5 nA/um2 at ff, 125 C, 0.4 uA for another 10 pF) and trim only the
   edge's share. The worst slowdown, 2.82 % at ss, -40 C, is the
   ``header_slowdown`` of the SDC in place of its former 5 % budget.

Header gate driver
   With SLEEP on the header's gate, the switch refilled the 40 pF on VDDS
   (about 53 pC at 1.32 V) as fast as SLEEP's edge allowed, and the wake
   bench's peak supply current reached 31.7 mA at ff, -40 C, 26.3 mA at ff
   and 12.5 mA at ss. It returns through the VSS that the bitcells share. The
   header now has a driver of its own in ``cells/sleep_header.sp``. An
   inverter makes AWAKE from SLEEP, and a second stage drives GATE with a
   PMOS pull-up of 0.3 um and a pull-down of two minimum NMOS (0.15 um x
   0.13 um) in series. The weak pull-down ramps GATE down over several ns,
   so the header turns on as GATE passes its threshold and VDDS follows the
   ramp in place of SLEEP's edge.
   Turning off takes the pull-up and is not timed. In sleep AWAKE is low and
   GATE high, and only the first stage's PMOS and the pull-down are off
   across the supply. The driver then draws 2.3 nA at ff, 1.32 V, 125 C
   (one-off deck, operating point), against about 0.5 uA through the header.
   The node GATE keeps its name for probes (``xheader.gate``).

   The pull-down was sized in a one-off deck, run in plain ngspice with the
   kit's models: the 140 um header, the 40 pF, 2 kOhm standing in for the sequencer,
   and an ideal SLEEP edge of 50 ps. The peak is that of the supply current,
   and the wake the time from SLEEP's edge to VDDS at 95 %. The same deck with
   SLEEP on the gate gave 32.2 mA at ff, -40 C and 4.0 ns at ss, close to the
   wake bench's 31.7 mA and 5.7 ns.

   .. list-table:: one-off deck, header and decoupling alone
      :header-rows: 1

      * - Pull-down NMOS, 0.15 um wide
        - Peak, ff, -40 C (mA)
        - Wake, ss, -40 C (ns)
        - Wake, fs, 125 C (ns)
      * - L 0.13 um
        - 15.7
        - 8.7
        - 8.5
      * - L 0.2 um
        - 14.1
        - 10.0
        - 9.8
      * - L 0.25 um
        - 13.3
        - 10.6
        - 10.6
      * - L 0.3 um (first driver)
        - 12.7
        - 11.1
        - 11.4
      * - two of L 0.13 um in series (kept)
        - 12.5
        - 12.0
        - 11.2
      * - L 0.5 um
        - 10.8
        - 13.2
        - 14.5
      * - L 1 um
        - 8.1
        - 18.3
        - 21.3

   A capacitor from GATE to VDDS, which holds dV/dt of VDDS to the driver's
   current, was tried in the same deck with an ideal capacitor of 0.5 to
   2 pF and pull-downs of 0.15 to 0.6 um. For the same peak it woke more
   slowly (0.5 pF and 0.6 um gave 12.7 mA at ff, -40 C and 13.0 ns at ss,
   against 11.1 ns for the ramp of L 0.3 um), because the driver's current moves
   more between corners than the header's, and it was not kept.

   On the wake bench at ff, -40 C the supply current now has two humps of
   about the same height: the footer emptying VSST and its decoupling,
   13.2 mA at 0.74 ns after SLEEP, and the header refilling VDDS, 13.0 mA at
   4.9 ns, while VDDS rises from 10 to 90 % between 2.0 and 6.2 ns. The
   footer's hump therefore sets the figure. A single minimum pull-down gave
   15.7 mA in the one-off deck, too close to 16 mA. The bench's figures at every
   corner are in section "Wake bench".

Switched domains in sleep
   The standby bench starts every run from its operating point with SLEEP
   high, where the capacitors are open, so VDDS and VSST begin at the levels
   that leakage alone sets after microseconds. At ff, 1.32 V, 125 C VDDS
   settles at 17.5 to 17.8 mV and VSST at 1.262 V. The 170 um header then
   carries 0.537 uA and the footer 0.482 uA, in every weight pattern and at
   both input levels. Over the transient VDDS moved by less than 3 nV and
   VSST by less than 0.4 uV, so the operating point is the settled state.

Standby with the sleep mode
---------------------------

``signoff sim signoff/cim_column.toml standby --corner ff --out
build/standby_ff`` (extracted array, schematic column and switches, routed
sequencer, 170 um header with its gate driver) gave these figures. Each line
is one run with its own operating point, and the shares are taken from the
device currents of the header and the footer. The rest of the supply current
is what stays on VDD (array, SRAM port, input drivers, clamps and both gate
drivers). The input current is what the host's sources drive into the pins.

.. list-table:: ff, 1.32 V, 125 C, extracted array, routed sequencer
   :header-rows: 1

   * - Weights, inputs
     - VDD share (uA)
     - Tree (uA)
     - Sequencer (uA)
     - Inputs (uA)
     - IP (uA)
   * - all 15, low
     - 2.099
     - 0.482
     - 0.537
     - 0
     - 3.118
   * - all 15, high
     - 2.162
     - 0.482
     - 0.537
     - 0.018
     - 3.199
   * - all 0, high
     - 1.491
     - 0.482
     - 0.537
     - 0.018
     - 2.528
   * - all 0, low
     - 1.427
     - 0.482
     - 0.537
     - 0
     - 2.446
   * - random, low
     - 1.763
     - 0.482
     - 0.537
     - 0
     - 2.782
   * - random, high
     - 1.827
     - 0.482
     - 0.537
     - 0.018
     - 2.863

The standby row is met at 3.20 uA against 5 uA. The header's share is
0.537 uA, against 0.44 uA for the 140 um header in the CI run of 063b858.
The IP awake and idle, with both clocks stopped, every weight 15 and the
inputs high, leaks 19.75 uA in the same run. The gate leakage of the 3600 um2
of decoupling accounts for about 1.8 uA of it. The bench took 1,479 CPU
seconds with other simulations sharing the machine (370 s before the sleep
mode on a quiet one).

Standby with the clamp control
   The clamp control stays on VDD in sleep. The standby bench was run with
   it and, for comparison, in a scratch copy of the project with the clamps
   on SLEEP alone, both with ``signoff sim signoff/cim_column.toml standby
   --corner ff`` (extracted array, schematic column, switches and clamp
   control, routed sequencer).

   .. list-table:: standby, ff, 1.32 V, 125 C, IP current in uA
      :header-rows: 1

      * - Weights, inputs
        - Clamp control
        - Clamps on SLEEP
        - Difference (nA)
      * - all 15, low
        - 3.0196
        - 3.0156
        - 4.0
      * - all 15, high
        - 3.1009
        - 3.0978
        - 3.1
      * - all 0, high
        - 2.4293
        - 2.4262
        - 3.1
      * - all 0, low
        - 2.3480
        - 2.3441
        - 4.0
      * - random, low
        - 2.6838
        - 2.6798
        - 4.0
      * - random, high
        - 2.7651
        - 2.7620
        - 3.1

   The standby row stays met at 3.10 uA against 5 uA. The control adds 3.1
   to 4.0 nA, close to the 3.1 nA that the cell alone drew with rst_n low
   (the bench holds rst_n low in sleep). Awake and idle the IP leaks 21.489
   uA against 21.477 uA.

   The first run of the bench with the control (``--out build/standby_ff``)
   was stopped by the 30-minute limit of a bench during its seventh run, the
   one awake, after 1,806 CPU seconds. Its six runs asleep gave the figures
   above to the last digit. The run that completed was made in a scratch
   copy whose standby bench had ``minutes = 60`` (1,578 CPU seconds, runs of
   110 to 276 s), and the run with the clamps on SLEEP took 1,720 s. Both
   designs thus sit close to the limit on this machine, against 379 s for the
   bench in the earlier run above.

   In the CI run of 0311d9b, with the 170 um header, its gate driver and
   the clamp control together, the six runs asleep gave 3.122, 3.202,
   2.531, 2.450, 2.786 and 2.866 uA in the order of the tables above: the
   header 0.537 uA, the footer 0.482 uA and the worst 3.202 uA (all 15,
   inputs high), 3.1 to 4.0 nA above the first table. Awake and idle the IP
   leaked 19.765 uA. The bench took 1,765 CPU seconds of its 60-minute
   limit.

Sleep design failures
---------------------

Both clocks on one node
   The top level first named the sequencer's clock clk and the SRAM clock
   CLK. ngspice folds case, so both ports became one node. The SRAM clock is
   now sram_clk inside ``top/cim_ip.sp``, and the port order is unchanged.

Wide switch fingers
   A 10 um finger of minimum-length NMOS leaks 13.4 nA/um at ff, 125 C, against
   7.1 nA/um for 1 um fingers. The footer is drawn as 70 fingers of 1 um and
   the header, whose PMOS leaks less in wide fingers, as 14 fingers of 5 um.

NMOS decoupling leaks awake
   An NMOS gate capacitor leaks 5.9 nA/um2 through its gate at ff, 1.32 V,
   125 C. Both capacitors are PMOS (0.5 nA/um2).

Operating point of the floating domains
   The first standby bench took 1,146 CPU seconds. With both switched domains
   afloat, the default solver needed 250 to 450 s for each operating point,
   against 95 s before. With ``.option klu`` in the deck the same operating
   point took 55 s and gave the same VDDS, VSST and supply current to five
   digits (one-off runs of the same deck).

Device currents lost at reset
   After ``reset`` the saved device currents of the header and the footer
   were gone, and their means read exactly 0, which the sign-off command
   refused. The bench saves them again after each reset.

Inputs that move in sleep
   The first standby bench switched the host inputs from low to high in the
   middle of a run. The pins then drove displacement current into the
   collapsed sequencer for many ns (1.6 uA 1 ns after the edge and still
   0.28 uA 6 ns after), against 0.018 uA in the settled state. Each input
   level now has a run and an operating point of its own.

Sequencer clock taken twice in the column bench
   With the clamps and the footer in the column, the column bench at tt
   returned 1515 in place of 1127. The result went from 0 to 360 in one step
   at the sequencer's clock edge at 29.55 ns, so the RTL captured the first
   partial sum twice and skipped bit 2. That edge fell on the SRAM clock's
   falling edge, and d_cosim cannot take back a Verilog event when ngspice
   rejects the time step that follows it. The sequencer's clock was moved
   0.2 ns earlier, 0.15 ns clear of every SRAM clock edge, and the bench then
   gave 0 wrong bits at all five corners. That was the unregistered sequencer
   at 6.5 ns. With the registered one at 4.4 ns the sequencer's edges (18.6 ns
   and every 4.4 ns after) lie at least 0.2 ns clear of every SRAM clock
   edge.

Header too resistive hot
   The 140 um header met the 30 mV drop at ss, -40 C (26.0 mV), where it had
   been sized, but dropped 30.3 mV at ss, 125 C and 31.6 mV at fs, because a
   PMOS switch is most resistive hot. ``make header-drop`` now runs all three
   points, and the header is 170 um (28.6 mV at fs).

Inrush from SLEEP's edge
   With SLEEP on the header's gate, waking drew 31.7 mA at ff, -40 C. The
   header now has a slow gate driver (section "Header gate driver").

Long pull-down leaks in sleep
   The driver's first pull-down, one NMOS of 0.15 um x 0.3 um, leaked 12.9 nA
   in sleep at ff, 125 C, against 2.2 nA at 0.13 um, because the halo implants
   make a longer NMOS leak more. Two minimum NMOS in series ramp GATE alike
   and leak 0.7 nA (one-off deck, plain ngspice).

Device sizes as parameter expressions
   In the one-off decks, ngspice stopped with a segmentation fault and no
   message when the PSP devices' W and L were expressions of a ``.param``
   (``w={wn*1u}``). The decks now write the values as numbers.

Wake bench
----------

The wake bench (``benches/wake.sp`` on ``benches/ip_fixture.sp``) runs the
whole IP, ``cim_ip``, at every corner: the extracted array, the schematic
column with its footer and clamps, the header and the routed sequencer on the
kit's standard-cell transistor netlists. Every host input comes through a
1 kOhm source and two bench inverters, and every output of the IP carries a
bench inverter and 3 fF. The bench supplies have their own sources, so the
``vdd`` and ``vss`` sources carry only the IP's current.

The run starts asleep, with SLEEP high, both clocks and rst_n low, and the
pattern 9 3 14 7 0 12 5 10 15 6 1 11 4 13 8 2 in rows 0 to 15 by ``.ic``.
VDDS and VSST start at 1.11 % and 95.59 % of the corner's supply, the share
that the operating point of the ``sleep_rails`` bench gives at ff, 1.32 V,
125 C (14.69 mV and 1.2618 V, ``signoff sim signoff/cim_column.toml
sleep_rails --corner ff``, 2.79 uA drawn by the IP). The levels are scaled
because at the corners with 1.08 V a VSST of 1.26 V would sit above VDD.
Leakage at ss is about 70,000 times lower than at ff, so the rails hold these
levels through the run, and the wake is timed from a real sleep.

.. list-table:: Steps and checks of the wake bench (registered sequencer at 4.4 ns)
   :header-rows: 1

   * - Time (ns)
     - Step
     - Check
   * - 1.8
     - asleep
     - IN0..IN15 at the column's pins, result, busy and done below 5 % of VDD
   * - 2.0
     - SLEEP falls through its driver
     - ``wake_ns`` from SLEEP at 50 % until VDDS stays above 95 % and VSST
       below 5 % of VDD, up to E0; ``peak_ma`` and ``ground_peak_ma``, the
       peak currents in ``vdd`` and ``vss`` over the same window
   * - 22.5
     - rst_n rises, 20.5 ns after the edge of SLEEP's source
     - ``clamp_peak_pct``, the highest of IN0..IN15, result, busy and done
       from SLEEP's fall to rst_n's rise, both at 50 % at the IP's pins, in
       % of VDD
   * - 23 and 28
     - SRAM reads of rows 3 and 14 (weights 7 and 8, so every Q bit moves)
     - Q 4.7 ns after each edge
   * - 24
     - E0 samples start, busy rises
     - busy high half a period after E0
   * - 28.4
     - E1, col_in takes bit 3 of x
     - MAC 0 just before E1
   * - 32.8
     - E2 captures the MAC of bit 3
     - MAC of bit 3 (60) at the capture time at slow (0.1 ns after E2)

The checks go through ``benches/measure.py``, whose ``low``, ``wake``,
``peak`` and ``window`` lines were added for this bench. The window is found
in the saved waveforms of SLEEP and rst_n, so it follows the deck's timing.
A rail that has not settled by E0 gives ``wake_ns = 99``, and a waveform
that cannot be read, or a window without a fall of SLEEP or a later rise of
rst_n, fails every row (``errors = 999``, ``wake_ns = 99``,
``clamp_peak_pct = 999``). The bench was first written for the unregistered
sequencer at 6.5 ns. The parameters ``period``, ``launch_edge``
and ``capture`` of the deck (now 4.4 ns, 1 and -0.1 ns) move the start, the
MAC check and the stop time with the sequencer. The result of the
whole 4-bit MAC is not checked, because its four more cycles would add about
a third to a run that is already above its CPU aim. The column bench checks
the result.

Results
~~~~~~~

One run of ``signoff sim signoff/cim_column.toml wake --corner X --at
temp=T`` at each corner and at ff, -40 C, extracted array and schematic
periphery, with the routed sequencer of the current SDC, the 170 um header
with its 40 pF and the gate driver of section "Header gate driver". Each
corner is run at its own temperature (``--at temp=27`` at tt, -40 at ss and
sf, 125 at ff and fs), because the row at ff, -40 C makes a run without
``--at`` repeat the bench at -40 C at every corner. The CPU time is the user
time of the whole command, with other simulations sharing the machine.

.. list-table:: wake bench, the IP from a settled sleep
   :header-rows: 1

   * - Corner
     - wake_ns (ns)
     - peak_ma, vdd (mA)
     - ground_peak_ma, vss (mA)
     - errors
     - CPU (s)
   * - tt
     - 9.66
     - 8.03
     - 8.00
     - 0
     - 425
   * - ss
     - 13.81
     - 5.11
     - 5.09
     - 0
     - 717
   * - ff
     - 8.38
     - 11.10
     - 11.06
     - 0
     - 437
   * - sf
     - 12.18
     - 6.13
     - 6.11
     - 0
     - 1,015
   * - fs
     - 12.03
     - 5.41
     - 5.38
     - 0
     - 490
   * - ff, -40 C
     - 6.89
     - 13.22
     - 13.19
     - 0
     - 492

Every row is met at every corner. VDDS is the later rail everywhere, while
VSST is below 5 % of VDD about 2 ns after SLEEP. The wake is longest at ss,
where the driver's NMOS and the header's PMOS are both slow, and the peak is
highest at ff, -40 C, where both are fast. The current is drawn from ``vdd``
and returns through ``vss`` almost whole, because the VSST decoupling sits
between VDD and VSST and the footer empties it into VSS.

The CI run of 0311d9b ran the same bench at the reltol of 5e-4 that it now
keeps, with the clamp control in the IP, as the rows wake_function,
wake_time, wake_peak_current, wake_peak_current_cold and wake_clamp_window
(extracted array, schematic column, switches and clamp control, routed
sequencer). The CPU time is ngspice's analysis time, with seven other runs
sharing the 8 cores.

.. list-table:: wake bench, CI run of 0311d9b
   :header-rows: 1

   * - Corner
     - wake_ns (ns)
     - peak_ma, vdd (mA)
     - ground_peak_ma, vss (mA)
     - clamp_peak_pct (%), highest output
     - errors
     - CPU (s)
   * - tt
     - 9.652
     - 8.026
     - 7.996
     - 1.14, IN8
     - 0
     - 499
   * - ss
     - 13.793
     - 5.167
     - 5.141
     - 1.03, result7
     - 0
     - 778
   * - ff
     - 8.372
     - 11.258
     - 11.220
     - 0.85, result1
     - 0
     - 389
   * - sf
     - 12.169
     - 6.188
     - 6.160
     - 1.34, result1
     - 0
     - 1,304
   * - fs
     - 12.008
     - 5.415
     - 5.366
     - 0.92, IN8
     - 0
     - 519
   * - ff, -40 C
     - 6.882
     - 13.272
     - 13.237
     - 1.30, IN8
     - 0
     - 499

The figures are within 0.03 ns and 0.16 mA of the runs at 1e-4 above. The
window runs from SLEEP's fall at the IP's pin (2.07 to 2.12 ns, from a
source edge at 2 ns) to rst_n's rise at the pin, 20.5 ns later.

Before the driver (SLEEP on the header's gate, 140 um, netlist of 2041b55)
the bench gave 4.09 to 6.07 ns and 12.5 to 26.3 mA over the five corners,
and 31.7 mA at ff, -40 C. The first driver, one pull-down NMOS of 0.15 um x
0.3 um, gave the figures below on the same runs' settings.

.. list-table:: wake bench with the first driver (pull-down of L 0.3 um)
   :header-rows: 1

   * - Header, netlist
     - Corner
     - wake_ns (ns)
     - peak_ma (mA)
     - CPU (s)
   * - 140 um, 2041b55
     - ff, -40 C
     - 6.44
     - 13.29
     - 734
   * - 170 um, 2041b55
     - ss
     - 12.63
     - 5.08
     - about 850, one of two runs
   * - 170 um, current
     - ff, -40 C
     - 6.62
     - 13.31
     - 504
   * - 170 um, current
     - tt
     - 9.59
     - 8.00
     - 397
   * - 170 um, current
     - ss
     - 12.63
     - 5.08
     - 786
   * - 170 um, current
     - ff
     - 8.70
     - 11.09
     - 389
   * - 170 um, current
     - sf
     - 11.05
     - 6.33
     - 1,062
   * - 170 um, current
     - fs
     - 12.17
     - 5.29
     - 486

Clamp window
~~~~~~~~~~~~

The row wake_clamp_window holds the highest of IN0..IN15 (at the column's
pins), result, busy and done below 10 % of VDD from SLEEP's fall to rst_n's
rise. One run of ``signoff sim signoff/cim_column.toml wake --corner X --out
build/wake_X`` at each corner, extracted array, schematic column, switches
and clamp control, routed sequencer, gave these figures, with the 140 um
header whose gate was still SLEEP itself (before section "Header gate
driver"; the CI run with both is in section "Results"). The CPU time is the
user time of the whole command, on a machine shared with other runs.

.. list-table:: wake bench with the clamp control, 140 um header on SLEEP
   :header-rows: 1

   * - Corner
     - clamp_peak_pct (%)
     - Highest output
     - wake_ns (ns)
     - peak_ma (mA)
     - errors
     - CPU (s)
   * - tt
     - 2.50
     - IN8, 30.0 mV at 5.11 ns
     - 4.60
     - 19.42
     - 0
     - 585
   * - ss
     - 2.05
     - IN8, 22.2 mV at 6.97 ns
     - 5.68
     - 12.54
     - 0
     - 1030
   * - ff
     - 2.01
     - IN2, 26.5 mV at 4.04 ns
     - 4.07
     - 26.45
     - 0
     - 639
   * - sf
     - 2.76
     - IN8, 29.9 mV at 6.17 ns
     - 5.00
     - 15.47
     - 0
     - 1427
   * - fs
     - 1.96
     - IN8, 21.2 mV at 5.56 ns
     - 6.03
     - 12.76
     - 0
     - 589

Every row of the bench is met at every corner. The clamped outputs still
rise while VDDS rises, by at most 30 mV (2.76 % of VDD at sf), and the
highest is an IN pin at every corner. The window opens when SLEEP crosses
half supply at the IP's pin (2.64 ns at ff to 2.92 ns at ss, from a source
edge at 2 ns, while SLEEP itself still drove the header's 140 um gate) and
closes when rst_n does, 19.7 to 19.9 ns later. With the header's gate
driver SLEEP crosses at 2.07 to 2.12 ns and the window is 20.5 ns (section
"Results" above).

The same bench was run once at tt in a scratch copy of the project with the
clamps on SLEEP alone (the column, the IP and the column fixture as before
this change, same command). The row then failed at 30.38 %: result8 reached
364.6 mV at 5.18 ns, busy 337.7 mV and IN8 287.8 mV. The other rows were met
(wake_ns 4.63, errors 0, 568 CPU seconds). That run of the earlier design
took 568 s against 213 s in the table of section "Results", so the longer
runs above come from the shared machine and not from the clamp control.

CPU
~~~

A run takes 213 to 413 CPU seconds, against an aim of about 100 s, and the
five corners take about 1,370 s. At ss about half of it is the operating point
(152 s in a run of the same deck stopped at 0.2 ns), which does not come down
further with KLU and the node shunt below. The bench runs once a corner for
its rows, and its planted fault reruns it at ff alone (row
wake_from_settled_sleep), so it adds about 1,600 CPU seconds to a sign-off
run. Aimed at wake_time, the fault would have rerun all five corners for
another 1,400 s. The row on the peak current at ff, -40 C adds one more run
of the bench. The runs in section "Results" took 400 to 1,100 CPU seconds
each, on a machine that ran other simulations beside them, so they are
not comparable with the figures above.

The bench now runs at a reltol of 5e-4. Before the header's gate driver,
the same deck at sf, run side by side at 1e-4 and at the simulator's
default of 1e-3 (``signoff sim`` of the deck and of a scratch copy with
``.option reltol=1e-3``, on a machine loaded with other runs), gave wake_ns
5.0279 and 5.0278 ns, peak_ma 15.379 and 15.478 mA and 0 wrong bits in
both, in 1,605 and 1,217 CPU seconds. With the driver, whose slow gate ramp
the header follows, 1e-3 stopped with "Timestep too small" at ss (11.9 ns)
and at ff with -40 C (5.9 ns). At ff with -40 C a copy of the deck gave
6.871 ns and 13.208 mA at 3e-4 (360 s) and 6.882 ns and 13.272 mA at 5e-4
(336 s), against 6.89 ns and 13.22 mA at 1e-4 (section "Header gate
driver"). The planted footer fault no longer reruns this bench (section
"Entry into sleep").

With ``rusage all`` the run at ss spent 627 of its 747 analysis seconds in
the operating point (1,726 Newton iterations of gmin stepping) and 120 s in
the transient. Two other ways to the operating point were tried on
OP-only copies of the deck and not kept:

- ``optran 0 0 0 1n 100n 0`` (a pseudo-transient) took 32 s, but it let VDDS
  and VSST drift from their ``.ic`` levels (22 mV and 1.019 V in place of 12
  mV and 1.032 V at ss) and left the tree's floating nodes elsewhere, so the
  run would no longer start from the settled sleep.
- ``gminsteps=0`` (source stepping alone) took 1,260 iterations against
  1,756, 379 against 512 s, and gave the same rails. On the entry bench's
  awake IP, however, it settled the SRAM port in a state that drew 0.61 mA
  from VDD against 16.8 uA, which is not a state the port can be in, so it
  was not trusted on this bench either.

Planted fault
~~~~~~~~~~~~~

``tests/faults/footer_driver_input.patch`` wires the input of the footer's
gate driver to VSST in place of SLEEP. Started asleep with VSST high, as the
wake bench's ``.ic`` sets it, the driver keeps the footer off, lowering SLEEP
changes nothing, ``wake_ns`` prints 99 and every MAC bit reads 1. The fault
was first entered against ``wake_from_settled_sleep``, and the table below
is from that time. On a patched copy of the project (``patch -p1``, then the
same ``signoff sim`` command) the first cut of the bench gave the figures
below, and with the registered sequencer and the kept header the patched
copy gave ``wake_ns = 99`` and 10 wrong bits at ss. That start is one that
the faulted circuit never reaches from an awake IP, where VSST sits at VSS
and the driver holds the footer on. The fault is now entered against the row
sleep_entry, which starts from the awake IP (section "Entry into sleep").

.. list-table:: wake bench with the footer driver on VSST
   :header-rows: 1

   * - Corner
     - wake_ns (ns)
     - errors
     - CPU (s)
   * - tt
     - 99
     - 12
     - 164
   * - ss
     - 99
     - 12
     - 298
   * - ff
     - 99
     - 12
     - 174
   * - sf
     - 99
     - 12
     - 307
   * - fs
     - 99
     - 12
     - 176

A clamp fault was not chosen, because the bench could not see a missing
clamp when the fault was planted. Asleep, VDDS sits at 12 to 15 mV, so every
output of the sequencer is low with or without its clamp. The window row now
fails clamps that release at SLEEP's fall (section "Clamp window"), and no
clamp fault has been planted against it.

Wake bench failures
~~~~~~~~~~~~~~~~~~~

Clamps released at SLEEP's fall
   The clamps first had SLEEP as their gate, so they let go at the instant
   the header turned on. Until VDDS passed the flip-flops' threshold their
   reset could not hold their outputs, and nothing else held them. No check
   read that window. At tt result8 rose to 364.6 mV and busy to 337.7 mV, 2.5
   ns after SLEEP's fall (scratch run in section "Clamp window"). The clamps'
   gate now comes from the clamp control, which keeps it high until rst_n
   rises, and the window row checks the outputs from SLEEP's fall to rst_n's
   rise. At tt the peak fell from 30.38 to 2.50 % of VDD.

Operating point of the sleeping IP at ss
   With VDDS and VSST held by ``.ic`` at their sleep levels, the operating
   point at ss, -40 C had not converged after 14 CPU minutes with the default
   solver, and a run with the weights by ``.nodeset`` gave up after 17 minutes.
   With KLU it failed in about 100 s, with a singular matrix at a noise node of
   an array device once dynamic gmin stepping had failed. The same deck with
   the rails held at VDD and VSS converged in 36 s, and VDDS held at 0.1 V
   failed as well, so the domains held at a partial level are the cause. The
   deck now sets ``.option klu rshunt=1e8``: 10 nA at 1 V on every node, which
   gives each floating node a path and adds about 40 uA to the supply current,
   under 0.5 % of the peak of the wake. The operating point then converges in
   about 150 s at ss. ``gmin=1e-10`` alone did not help.

No operating point with uic
   Starting the transient from ``.ic`` alone (``uic``), with SLEEP, the
   wordlines, their enable and the bitlines set as well, stopped at the first
   time point with "Timestep too small" after a singular matrix at the gate
   node of an array device, with either solver. The bench keeps the operating
   point.

First run over its CPU aim
   The first run at ss, with three reads and the whole 4-bit MAC to done over
   54 ns, took 468 CPU seconds with the default solver on a stand-in IP without
   switches. Two reads, the MAC of bit 3 alone, a stop at 33 ns, a maximum
   step of 0.5 ns while the IP is quiet and KLU took the run with the switches
   to 298 s at ss.

Column bench run time
---------------------

The column bench held 3,241 of the sign-off run's CPU seconds, about 600 s a
corner, because its d_cosim bridges make ngspice lower trtol from 7 to 1 for
the whole circuit, and the project's reltol of 1e-4 applies to it too. The
bench checks sampled logic levels only, so it now runs at the simulator's
defaults (``.option reltol=1e-3`` in the deck and ``set xtrtol=7`` before the
transient). One run at ss of the same deck, before the sleep mode, gave these
figures (plain ngspice on the deck of ``signoff sim signoff/cim_column.toml
column --corner ss``):

.. list-table::
   :header-rows: 1

   * - Settings
     - Analysis time (s)
     - Time points
     - Wrong bits
   * - reltol 1e-4, trtol 1
     - 582
     - 4,032
     - 0
   * - reltol 1e-4, trtol 7
     - 384
     - 2,008
     - 0
   * - reltol 1e-3, trtol 7 (kept)
     - 183
     - 962
     - 0

The operating point takes about 52 s of each. Every sample of the three runs
was the same. With the sleep mode and the registered sequencer the bench took
1,292 CPU seconds over the five corners in the CI run of 063b858, 480 s of it
at ss, where the footer and the clamps were first in the deck. The mac bench,
which times edges, keeps the project's tight settings.

Port and read bench run time
   The port bench checks sampled levels and a glitch peak, so it too runs
   at the simulator's default reltol of 1e-3. At ss one run took 100 CPU
   seconds against 163 s at 1e-4 (``signoff sim signoff/cim_column.toml
   port --corner ss`` of the deck and of a copy at 1e-4, side by side), with
   0 wrong bits in both and the glitch peak 0.5 mV apart. The read bench
   times the access, which moved by about 80 ps at 1e-3 in a scratch run,
   so it keeps 1e-4.

Whole run, CI run of 0311d9b
   ``make test`` took 27,848 CPU seconds on this machine, over the budget of
   11,000 s as measured here. The decks that no change touched since the CI
   run of 063b858 (mac, energy, write, rsnm, read) took 2.78 times as long as
   there, so the machine, not the decks, accounts for most of it; divided by
   that factor the run is about 10,000 s, an estimate and not a measurement.
   The README's section "Run time" lists each deck.

Entry into sleep
----------------

The row sleep_entry runs ``benches/sleep_entry.sp`` at ff in CI. The IP
starts awake and idle from its operating point (both clocks low, rst_n low,
SLEEP low, the wake bench's weight pattern by ``.ic``), and SLEEP rises
through its driver at 2 ns. No ``.ic`` touches VDDS, VSST or the switches,
so the run starts from the state that the awake IP settles to. The bench
counts a wrong bit for each of these:

- before the edge (1.9 ns): the footer's gate below or the header's gate
  above half of VDD, an IN pin above 5 % of VDD, a wrong bit of rows 3 and
  14 (weights 7 and 8, read at the array's Q nodes)
- once the switches have turned (12 ns): the footer's gate above 5 % of VDD,
  the header's gate below half of VDD, and any of IN0..IN15, result, busy
  and done above 5 %
- at the end (399 ns): any clamped output above 5 %, a wrong bit of rows 3
  and 14, and VDDS still above 95 % or VSST still below 5 % of VDD

``entry_ns`` is the time from SLEEP's edge after which both rails stay out of
their bands (the ``entry`` line of ``benches/measure.py``, the mirror of the
wake's ``wake`` line). Only at ff does leakage move the rails that far within
a simulated run. At ss it is about 70,000 times lower, so the row is set at
ff alone.

.. list-table:: sleep_entry, ff, 1.32 V, 125 C, extracted array, schematic column and switches, routed sequencer
   :header-rows: 1

   * - Run
     - Wrong bits
     - VSST out of its band (ns)
     - VDDS out of its band (ns)
     - entry_ns
     - Analysis time (s)
   * - ``signoff sim signoff/cim_column.toml sleep_entry --corner ff``
     - 0
     - 170.4
     - 257.6
     - 257.6
     - 213
   * - the same on a copy patched with ``tests/faults/footer_driver_input.patch``
     - 2
     - never
     - 257.6
     - 99
     - 117
   * - CI run of 0311d9b, row sleep_entry
     - 0
     - 169.5
     - 258.3
     - 258.3
     - 196
   * - CI run of 0311d9b, fault check with the same patch
     - 2
     - never
     - 258.7
     - 99
     - 223

The switches turn off without a glitch on any clamped output and without
disturbing a weight. SLEEP's edge couples VDDS about 1 mV above VDD through
the header's gate and VSST a few mV below VSS through the footer's, and from
there leakage moves them. VSST leaves its band first, because the adder tree
leaks about 2.8 uA into the few pF on VSST, while the sequencer's leakage
discharges the 40 pF on VDDS. Both keep drifting over microseconds to the
levels of the standby bench's operating point, which the standby and wake
benches start from.

In the patched copy the footer's gate driver takes VSST as its input. The
awake IP settles with VSST at VSS and the footer on, and once SLEEP rises
the footer's gate stays high and VSST never leaves VSS, so the tree is never
cut from its ground. The row fails on the footer's gate at 12 ns and on VSST
at the end. The wake bench, whose ``.ic`` starts VSST high, used to catch
this fault only through that forced start.

Two cheaper runs were tried and not kept. A run of 12 ns showed the
switches turning but left both rails inside their bands (VDDS 1.3206 V,
VSST -0.2 mV at 11.9 ns), so it could not tell a footer that stays on. The
operating point takes about 190 of the run's 213 CPU seconds, and a
pseudo-transient operating point (``optran 0 0 0 10n 2u 0``) reached the
same awake state in 50 s, apart from the SRAM port's registers and Q. In
the patched copy, however, it settled the faulted driver in its other state,
with VSST at 1.26 V and the footer off while awake, so the bench keeps the
gmin-stepping operating point, which finds the awake state the fault is
meant to start from.

MAC delay staircase on the extracted array
------------------------------------------

The mac bench's pair (MAC 97 to 63, ``tests/cases/mac_pairs/model_ss_97_63.txt``)
was probed node by node at ss, 1.08 V and -40 C without mismatch, on the
extracted array and the schematic tree, with the model bench's pair deck and
every net of the tree saved (a scratch copy of the deck, not committed). The
bus settled 3.669 ns after the IN0 crossing, against 3.664 ns in the mac bench.
The table traces the last crossing of each net back from MAC5, taking at each
gate the input that crossed last.

.. list-table::
   :header-rows: 1

   * - Time (ns)
     - Step (ps)
     - Net
     - Arc
   * - 0.554
     - 
     - level 1, adder 0, CON of bit 0
     - product to CON
   * - 0.836
     - 282
     - level 1, adder 0, SN of bit 0
     - CON to SN (sum)
   * - 1.126
     - 290
     - level 2, adder 0, CON of bit 0
     - A to CON (link)
   * - 1.429
     - 303
     - level 2, adder 0, SN of bit 0
     - CON to SN (sum)
   * - 1.715
     - 286
     - level 3, adder 0, CON of bit 0
     - A to CON (link)
   * - 1.932
     - 217
     - level 3, adder 0, CON of bit 1
     - CI to CON (ripple)
   * - 2.158
     - 226
     - level 3, adder 0, CON of bit 2
     - ripple
   * - 2.353
     - 195
     - level 3, adder 0, CON of bit 3
     - ripple
   * - 2.664
     - 311
     - level 3, adder 0, SN of bit 3
     - CON to SN (sum)
   * - 2.920
     - 256
     - level 4, CON of bit 3
     - A to CON (link)
   * - 3.163
     - 243
     - level 4, CON of bit 4
     - ripple
   * - 3.341
     - 178
     - level 4, CON of bit 5
     - ripple
   * - 3.500
     - 159
     - level 4, SN of bit 5
     - CON to SN, second crossing
   * - 3.669
     - 169
     - MAC5
     - S inverter

The route holds three link steps of 0.26 to 0.29 ns, five ripple steps of
0.18 to 0.24 ns, four sum steps of 0.16 to 0.31 ns and the S inverter. The
sum and link steps, not the ripple, carry most of it: the sum core drives a
level link of 8.4 um of gate (5.2 um in the next carry core and 3.2 um in its
sum core) from 0.6 um NMOS in a two-high stack.

MAC delay attempts 4 and 5
--------------------------

Each trial below changed the full adder alone and ran the kept pairs on the
compute path (scratch copies of the pair deck, extracted array, ss, 1.08 V,
-40 C, no mismatch). Pair B is the mac bench's pair, C the model's worst pair
at ff, sample 1, and E its worst pair at sf (``tests/cases/mac_pairs``). The
other kept pairs settle earlier. Widths are NMOS/PMOS in um. The pull-ups of
the sum core's parallel part keep their 0.15 um length.

Attempt 4 gave the devices on CI and CON their own widths, apart from those on
A and B, in both cores. Attempt 5 then resized the sum core's stacks, turned
its series stack round and tried larger output inverters.

.. list-table::
   :header-rows: 1

   * - Attempt, full adder
     - Pair B (ns)
     - Pair C (ns)
     - Pair E (ns)
   * - as it stands
     - 3.669
     - 3.596
     - 3.157
   * - 4: sum core CON and parallel A, B devices 1.2/2.0
     - 3.646
     -
     -
   * - 4: the same, carry core CI devices 1.5/2.4
     - 3.635
     -
     -
   * - 4: the same as the first, carry core A and B devices 0.8/1.2
     - 3.788
     -
     -
   * - 4: the same as the first, sum core CI devices 0.4/0.7
     - 3.667
     -
     -
   * - 4: carry core CI devices 1.5/2.4 alone
     - 3.712
     -
     -
   * - 4: sum core CI devices 0.4/0.7 alone
     - 3.616
     -
     -
   * - 5: sum core series stack 0.9/1.5 alone
     - 3.420
     -
     -
   * - 5: sum core 0.9/1.5 except its CI devices
     - 3.261
     - 3.794
     - 3.440
   * - 5: the same, sum core CI devices 0.4/0.7
     - 2.760
     - 3.926
     - 3.214
   * - 5: the same as the last but one, series stack turned round (A next to SN)
     - 3.371
     -
     -
   * - 5: the same as the last but two, carry core CI devices 1.3/2.0
     - 3.298
     -
     -
   * - 5: the same as the last but three, carry core A and B devices 1.2/1.9
     - 3.287
     -
     -
   * - 5: sum core 1.2/2.0 except its CI devices
     - 3.373
     -
     -
   * - 5: S inverter 0.3/0.45 and CO inverter 0.3/0.6
     - 3.663
     -
     -

A wider sum core takes 0.4 to 0.9 ns off the mac bench's pair, and in the same
step adds 0.2 to 0.33 ns to the ff pair C, which then settles later than any
pair did before. The larger sum core speeds the level links but its wider A
and B devices load the sum core of the level below, so a pair whose route runs
through the straight sum arcs of level 1 and 2 (C) slows down while one that
runs through the CON to SN arcs (B) gains. No trial lowered the latest of the
kept pairs, and the full adder stays as it was. The model bench's search was
not rerun on these sizings, because each already lost on a kept pair.

Bound of the MAC delay with identical cells
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In logical-effort terms the inverter of the device table has a fan-out-of-four
delay of 72 ps at ss and -40 C, so tau is about 14 ps with a parasitic delay
of one. The staircase holds 13 gate steps after the products (0.3 ns):

* five ripple steps, each a carry core driven on CI (logical effort 2, a
  two-high stack) whose CON carries the next cell's CI in both cores, its own
  sum core's CON devices and the CO inverter, an electrical effort of about 3
  and a parasitic delay of about 3, so 9 tau or 0.13 ns at best and 0.20 ns
  measured;
* three link steps, a carry core driven on A (logical effort 2) with the same
  load, 0.13 ns at best and 0.28 ns measured;
* four sum steps, a sum core driven on CON (logical effort 2, parasitic delay
  about 4 from the six devices on SN) that drives a level link of 8.4 um from
  an input of 1.6 um, an electrical effort of about 6, so 16 tau or 0.22 ns,
  and 0.30 ns measured;
* the S inverter into the 4.5 fF of the output, 0.17 ns measured.

With every step at the effort that its own loads allow, the route takes about
0.3 + 5 x 0.13 + 3 x 0.13 + 4 x 0.22 + 0.1, or 2.3 ns. Identical cells stop
the sizing from reaching it: the devices on A and B are the load of one step
and the drive of the next, and the devices on CI and CON sit on both the
ripple and the sum, so a width that lowers one step's effort raises the
other's. The trials above show this directly, since each gain on one pair is
paid on another, and the sizings so far level out between 3.2 and 3.7 ns on
the latest of the kept pairs. Reaching 3 ns on every pair needs a shorter
staircase (fewer ripple steps in the upper levels, as a carry-select or
carry-skip upper adder would give) or cells sized by their place in the tree,
both of which the specification's 71 identical cells exclude. This bound is an
estimate from the table's figures, not a simulated design.

Inertial model
--------------

Every gate of the timing model now has an inertial delay. An input
transition still reaches its gate after the arc delay of the output edge it
causes, and the gate's output follows its function of the delayed inputs.
A new output level stands only if the output then holds it for longer than
a share of the arc delay that made it (``INERTIA`` in ``model/timing.py``,
with the fastest input that moved against the output taken as its cause).
A narrower pulse is swallowed with both its edges. The event run and the
bit-parallel grid apply the same rule, and on the nominal model they agree
to the grid step (``tests/test_timing_model.py``). The stage run is
unchanged. It still takes its arcs one input at a time, and no case of two
inputs moving together was added.

Runs
~~~~

Every run below is ``signoff sim signoff/cim_column.toml model --corner X
--samples 2 -j 2`` in this branch, so the model comes from each run's own
stage run and the transistor figure from the compute path with the extracted
array and the schematic tree, on the model's own worst pair. Attempt 1 takes
the whole arc (``INERTIA`` of 1) and attempt 2 three quarters of it. Times
are in ns from the IN crossing to the last MAC crossing.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Corner, sample
     - Model (ns)
     - Transistors (ns)
     - Agreement
   * - 1
     - ff, 1
     - 1.616
     - 1.562
     - 3.5 %
   * - 1
     - ff, 2
     - 1.614
     - 1.618
     - 0.2 %
   * - 1
     - ss, 1
     - 3.422
     - 3.595
     - 4.8 %
   * - 1
     - ss, 2
     - 3.420
     - 3.611
     - 5.3 %
   * - 1
     - tt, 1
     - 2.172
     - 2.257
     - 3.8 %
   * - 1
     - tt, 2
     - 1.883
     - 2.248
     - 16.2 %
   * - 1
     - sf, 1
     - 2.112
     - 2.338
     - 9.7 %
   * - 1
     - sf, 2
     - 2.684
     - 2.763
     - 2.9 %
   * - 2
     - tt, 1
     - 2.135
     - 1.809
     - 18.0 %
   * - 2
     - tt, 2
     - 2.168
     - 2.248
     - 3.6 %

The row ``model_agreement`` was missed at ff, sample 2, by 26.3 to 26.8 %
before. Attempt 1 meets it there (0.2 %) and at ss and sf, and misses it at
tt, sample 2. fs was not run in either attempt, and ff, ss and sf were not
run again with attempt 2.

Attempt 1 lost pulses at tt, sample 2, that the transistors pass. The
model swallowed the pulses on the sum cores of ``xlevel2_0.xb1`` (214 ps
against a 217 ps arc) and ``xlevel4.xb6`` (223 ps against 225 ps), so MAC1,
MAC2 and MAC6 did not pulse and MAC3 settled at 1.654 ns, while on the
transistors all of them pulse at full swing and MAC5 settles at 2.248 ns.
Attempt 2 passes those pulses, but its search at tt, sample 1, chose a pair
whose nominal figure (2.135 ns) rests on MAC5 and MAC6 pulses that the
transistors do not show (MAC5 falls once at 1.554 ns). The search ranked
that pair at 1.887 ns over its mismatch draws, closer to the transistors'
1.809 ns, so the nominal figure was decided by a race.

Re-timing the pairs of these runs offline with their own tables shows the
same fragility. A threshold of 0.9 or 0.85 of the leading arc puts the pair
of ff, sample 2, 22 to 32 % from its transistor figure, while 1.0, 0.75 and
0.7 keep it within 1 %. Over nine mismatch draws the pairs' settle times
spread by 0.3 to 1.1 ns at every corner. A threshold taken against the arc
of the pulse's trailing edge at 0.8 kept all eleven pairs on hand within
12 %, but it was not run through the bench.

Glitch pair
~~~~~~~~~~~

``make glitch-pair`` with attempt 2 (ss, -40 C, no mismatch, its own stage
run) gives the model's MAC3 falling at 1.798 ns and rising at 2.451 ns after
the IN0 crossing, as before. On the transistors no MAC output crosses, so
the bench prints failing figures (``agreement_pct = 999``). This pulse is
about 650 ps wide, a carry that ripples through the 5-bit adder behind a sum
bit that moves straight, so no threshold near one gate delay removes it.
Its cause on the transistors is not yet traced.

With attempt 2 merged, ``signoff sim signoff/cim_column.toml model --corner fs
--samples 2 -j 2`` gave 2.768 ns in the model against 2.763 ns on the
transistors (0.2 %) for sample 1, and 2.808 ns against 3.005 ns (6.6 %) for
sample 2, so the row ``model_mac_delay`` (3 ns at fs) holds with 2.81 ns. The
planted carry fault (``tests/faults/carry_pullup_digit.patch``), applied to a
scratch copy and run the same way, took the model's figure at fs to 3.118 ns
in the first sample to finish, so the row still catches it. The second
sample was stopped before it finished.

In the CI run of c775ab3 (the whole sign-off, extracted array) the model
bench with attempt 2 gave these agreements for samples 1 and 2: tt 17.9 and
3.2 %, ss 17.1 and 10.0 %, ff 3.0 and 0.9 %, sf 22.4 and 5.5 %, fs 0.2 and
6.6 %. The row stays unmet at sf, tt and ss, in sample 1 each. The third
attempt (a threshold of 0.8 times the arc of the pulse's trailing edge, which
kept eleven stored pairs within 12 % when they were timed again offline) has
not been run through the bench.

Transmission-gate tree for comparison
-------------------------------------

Many published columns sum their products with 14T transmission-gate full
adders, whose S and CO are pass outputs with no restoring stage. To show what
the mirror tree gains over them, a tree of such cells was simulated on the
compute path beside the mirror tree. It is not a product block, and its
files stay in ``sweeps/``, outside CI.

The cell (``sweeps/tg_full_adder.sp``) forms H = A xor B in four devices (two
PMOS that pass A and B, a two-high NMOS stack), inverts it to HN, and then
takes S and CO from transmission gates controlled by H and HN. S is CI while
H is low and the complement of CI, passed from H and HN, while H is high. CO
is CI while H is high and A while H is low. The widths follow the mirror
cell's carry core (NMOS 1.0 um, PMOS 1.6 um, L 0.13 um), so the cell holds
18.2 um of channel width against about 25 um in the mirror cell.

.. list-table:: 14T cell
   :header-rows: 1

   * - Group
     - Devices
     - Widths, NMOS / PMOS (um)
   * - XOR of A and B
     - 2 PMOS pass, 2 NMOS in series
     - 1.0 / 1.6
   * - HN inverter
     - 1 NMOS, 1 PMOS
     - 1.0 / 1.6
   * - S: gate on CI, inverter on CI from H and HN
     - 2 NMOS, 2 PMOS
     - 1.0 / 1.6
   * - CO: gates on CI and A
     - 2 NMOS, 2 PMOS
     - 1.0 / 1.6

Note that H only falls to the PMOS threshold when A and B are both low,
because the PMOS pair passes the low level.

The tree (``sweeps/tg_adder_tree.sp``) has the mirror tree's structure and
ports: eight 4-bit, four 5-bit, two 6-bit and one 7-bit ripple adder, 71
cells. Every bit is true, every carry-in of bit 0 is VSS, and MAC0 to MAC6
come from S of the 7-bit adder and MAC7 from its CO. The products enter the
level-1 adders directly, with no buffer, and keep the mirror tree's wire
loads (1 fF from the array's edge, and 0.5 fF more on bits 1 and 3, where the
mirror tree's product driver sits). The links carry 2, 3 and 5 fF and the
ripple links 0.5 fF, as in the mirror tree, and every cell returns to VSST
through the same footer. A bit-level evaluation of the netlist gave the exact
sum on 3,000 random vectors.

To put another tree on the compute path, the compute fixture was split. The
drivers, the array, the footer and the output loads moved unchanged into
``benches/compute_path.sp``, and ``benches/compute_fixture.sp`` now holds only
the includes of the mirror tree (``top/adder4.sp`` to ``top/adder_tree.sp``)
and of ``benches/compute_path.sp``. Once flattened, the mac bench's deck holds
the same lines as before, apart from one comment and the order of the subcircuit
definitions. The transmission-gate deck (``sweeps/tg_mac.sp``) includes
``benches/compute_path.sp`` and binds the new tree to the name adder_tree. Its
twin (``sweeps/tg_mirror_mac.sp``) includes the compute fixture. Both decks
run the same runs (``sweeps/tree_runs.sp``), and ``sweeps/tree_measure.py``
measures both.

Running the comparison
~~~~~~~~~~~~~~~~~~~~~~

You run both points with ``make -j2 tg-compare``, or one point with
``make tg-compare-ss`` (ss, 1.08 V, -40 C) or ``make tg-compare-tt``. Each
point runs ``signoff sim sweeps/tg_compare.toml tg_mac mirror_mac -j 1`` on the
extracted array, with the adder trees, drivers and footer schematic. A point
whose tree returns a wrong sum exits non-zero.

Run 1 is the mac bench's step from 0 to 240 (weight 15 in every row, every
input rising at 2 ns). The inputs then stay high, so the window runs to
13.9 ns. Run 2 is the mac bench's worst pair (MAC 97 to 63). Its first vector
is applied at 2 ns from all inputs low, and the pair's edge comes at 8 ns.
The run reports these figures:

- MAC delay: from IN0 crossing half of VDD to the last crossing of half of
  VDD by any MAC bit up to the end of the window. The run fails (99 ns) if
  MAC is wrong just before the edge (1.9 and 7.9 ns) or at the end (13.9 and
  19.9 ns).
- Slowest output edge: the longest 20 to 80 % transition of any MAC bit after
  the edge, in either direction. A pulse that turns back before the far level
  is no edge.
- Lowest sum swing: over SN of every mirror cell and S of every
  transmission-gate cell (71 nodes each), a node toggles when its values just
  before the edge and at the end differ by more than 25 % of VDD. Its swing is
  its maximum less its minimum over that window, and the figure is the
  smallest swing of a toggling node.

Results
~~~~~~~

All figures below are from the schematic trees on the extracted array, from
the runs of ``make tg-compare-ss`` and ``make tg-compare-tt`` on c853e53.

.. list-table:: Adder trees on the compute path, schematic trees, extracted array
   :header-rows: 1

   * - Tree, run
     - ss, -40 C: MAC delay (ns)
     - Slowest edge (ns)
     - Lowest sum swing (mV)
     - tt: MAC delay (ns)
     - Slowest edge (ns)
     - Lowest sum swing (mV)
   * - Mirror, step 0 to 240
     - 2.938
     - 0.598
     - 1080
     - 1.798
     - 0.358
     - 1200
   * - Mirror, pair 97 to 63
     - 3.625
     - 0.224
     - 1081
     - 2.271
     - 0.531
     - 1201
   * - Transmission gate, step 0 to 240
     - 3.561
     - 3.480
     - 1081
     - 1.794
     - 2.105
     - 1201
   * - Transmission gate, pair 97 to 63
     - fails (MAC 1 before the edge, 95 at the end)
     - 5.059
     - 293
     - 4.439
     - 2.662
     - 1071

At tt the two trees take the same time for the step, where every product is
1 and no carry ripples far, and the transmission-gate tree needs twice the
mirror tree's time for the pair (4.44 against 2.27 ns). Its outputs are pass
nodes driven through chains of gates from the products, so its edges are 5
to 23 times slower, and MAC4 to MAC6 of the step cross half of VDD only after
a long slope (0.49 V 3.4 ns after the edge, 1.03 V at 5.9 ns, ss).

At ss and -40 C the transmission-gate tree fails the pair. 5.9 ns after the
first vector, MAC reads 1 in place of 97, and 11.8 ns after the edge it reads
95 in place of 63. The sums of these cells are wrong:

.. list-table:: Wrong S of the transmission-gate tree, pair, ss, -40 C
   :header-rows: 1

   * - Time
     - Cells (expected level)
   * - 7.9 ns, before the edge
     - level 3 adder 0 bits 3 and 5, level 3 adder 1 bit 4, level 4 bits 5
       (MAC5) and 6 (MAC6), all expected high, at 0.46 V or below
   * - 19.9 ns, end of the window
     - level 3 adder 1 bit 5 (0.56 V) and MAC6 (0.57 V), expected low, and
       MAC5 (0.00 V), expected high

These nodes are not stuck. They creep at mid-level for several ns (MAC6 goes
from 0.45 V at 7.9 ns to 0.57 V at 19.9 ns) while the controls H and HN of
the cells below them sit between the rails. The step passes at ss and every
cell of the tree settles to its right sum there. At tt every cell's S is
right in both runs.

Design failures
~~~~~~~~~~~~~~~

The first runs started the pair from the operating point of its first
vector, as the mac bench does. The transmission-gate tree found none: gmin
stepping, source stepping and the transient operating point all failed at
ss (373 CPU s). At tt gmin stepping failed, and a 1 TOhm shunt on every
node did not help gmin or source stepping either. The
cause is the tree's DC network. S, CO and H of many cells hang on pass
devices whose gates are themselves mid-level nodes, and the products feed
them through every level with no restoring stage. As a fix, both
trees now start the pair from the all-low operating point of run 1 and reach
the first vector by a transient. The mirror tree's pair took 3.664 ns at ss
and 2.287 ns at tt from the operating point (3.663 ns in the mac bench) and
takes 3.625 and 2.271 ns from the all-low start, so the start state moves its
figure by less than 0.04 ns.

Run time
~~~~~~~~

.. list-table:: CPU time, one run a point, ``-j 1``
   :header-rows: 1

   * - Command
     - User and system (s)
     - Transmission-gate deck, step and pair (s)
     - Mirror deck, step and pair (s)
   * - ``make tg-compare-ss``
     - 801 and 2
     - 91 and 119
     - 269 and 277
   * - ``make tg-compare-tt``
     - 630 and 2
     - 79 and 111
     - 165 and 222

The deck figures are ngspice's analysis times. The first runs, which started
the pair from its own operating point, took 1,147 s at ss and 999 s at tt,
where the transmission-gate deck was stopped in its failing operating point.
