Design notes
============

These notes give the reasons for the sizes of each block as it stands, each
design failure met so far with its cause and fix, the attempts behind every
row that is still pending, and the runs that the datasheet's figures come
from when they are not the CI run. Figures come from ``signoff sim`` runs
unless a note names another run, and each note says whether the array was
extracted or schematic. Superseded trials are kept in the history of this
file in git.

Full adder
----------

The tree holds 71 identical 28T mirror full adders (``cells/full_adder.sp``).
The carry core forms CON, the sum core forms SN from A, B, CI and CON, and two
inverters give S and CO. Every device is 0.13 um long except the three
parallel pull-ups of the sum core.

==========================  ================  =============================================
Group                       NMOS / PMOS (um)  Reason
==========================  ================  =============================================
carry core                  1.0 / 1.6         fastest of thirteen sizings on the MAC path
sum core                    0.6 / 1.0         load on A, B and CI of the level below
sum core parallel pull-ups  1.0, L 0.15 um    off with CON on in half the cells in sleep
S inverter                  0.15 / 0.15       minimum load on SN, which carries the sum arc
CO inverter                 0.2 / 0.4         drives the next level's top operand
==========================  ================  =============================================

The sum arc is the one that does not scale. It contains the carry core,
whose output CON also carries the next bit's CI, and its input A is a level
link driven by the previous level's sum core. Widening the carry core speeds
the carry but loads every A, B and CI input, so the level links slow down by
about as much. What helped was less gate load: PMOS at 1.6 times NMOS
instead of 2 times, and minimum output inverters on SN and CON.

Thirteen sizings of the three groups were run on the mac bench's unit-delay
pair at ss, 1.08 V, -40 C (schematic). They spanned 2.84 to 3.28 ns. The
carry core at 1.2/2.4 um cost 0.04 ns and 0.3 pJ, a sum core of 0.5/1.0 um
0.06 ns, and inverters of 0.3/0.6 um 0.15 to 0.3 ns against minimum ones.
Energy of an all-ones MAC after an all-zeros one went from 4.19 pJ for the
first cut to 3.64 pJ for the kept sizing (energy bench, tt). The sum core's
parallel pull-ups were lengthened to 0.15 um later for standby leakage
(tree 3.4 to 2.78 uA at ff, 125 C), which cost 0.06 ns.

Arcs of the kept sizing (``make arcs``, each arc driven by a full adder and
loaded by the next with the wire of its link), in ns, output fall / rise:

=================  ===============  =======================  ==============================
Corner             Carry CI to CON  Sum A to SN through CON  Sum A to SN through the stacks
=================  ===============  =======================  ==============================
ss, 1.08 V, -40 C  0.205 / 0.178    0.587 / 0.647            0.564 / 0.422
ss, 1.08 V, 125 C  0.203 / 0.176    0.564 / 0.602            0.529 / 0.401
fs, 1.08 V, 125 C  0.156 / 0.155    0.453 / 0.472            0.383 / 0.346
tt, 1.2 V, 27 C    0.129 / 0.114    0.353 / 0.381            0.328 / 0.253
=================  ===============  =======================  ==============================

The arcs were measured before the sum core's pull-ups were lengthened and
the CO inverter resized.

Carry-out inverter
~~~~~~~~~~~~~~~~~~

The timing model's search found a pair that took 3.15 ns at ss, -40 C on
transistors while the unit-delay pair took 2.88 ns. Its last output waits on
the top carries of each level, which reach the next level's top operand
through the CO inverter. At minimum size it drove about 9 fF of full-adder
gate at a fan-out near 28. The pair was timed again with only that inverter
changed (model bench's pair deck, ss, -40 C, sample 1, extracted array):

=============================  =========
CO inverter, NMOS / PMOS (um)  Pair (ns)
=============================  =========
0.15 / 0.15                    3.152
0.2 / 0.4 (kept)               2.618
0.3 / 0.6                      2.616
0.4 / 0.8                      2.747
0.6 / 1.2                      2.736
=============================  =========

An S inverter of 0.3/0.6 um on top of the 0.4/0.8 um CO inverter gave
2.795 ns, so S stays at minimum.

MAC delay
---------

The mac bench runs two transitions on the compute path (input drivers,
extracted array, product drivers, schematic tree with its footer, output
loads): the step from 0 to 240 and back with weight 15 in every row, and the
worst pair of the timing model's search at ss, -40 C (MAC 97 to 63, weights
7 11 8 5 3 15 7 6 6 6 13 13 11 9 7 13, rows 0, 7 and 14 rising and rows 5,
6, 9, 10 and 11 falling). The pair sets the figure, 3.67 ns at ss, -40 C
against 3 ns in the CI run of 75ff732 (3.66 ns before the deck's step limit
went from 10 to 20 ps), and the row stands in ``signoff/pending``. The step
takes 2.94 ns there.

Staircase on the extracted array
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The pair was probed node by node at ss, 1.08 V, -40 C without mismatch, on
the extracted array and the schematic tree, with the model bench's pair deck
and every net of the tree saved (a scratch copy of the deck). The bus settled
3.669 ns after the IN0 crossing (3.664 ns in the mac bench). The table traces
the last crossing of each net back from MAC5, taking at each gate the input
that crossed last.

=========  =========  ==============================  ==========================
Time (ns)  Step (ps)  Net                             Arc
=========  =========  ==============================  ==========================
0.554                 level 1, adder 0, CON of bit 0  product to CON
0.836      282        level 1, adder 0, SN of bit 0   CON to SN (sum)
1.126      290        level 2, adder 0, CON of bit 0  A to CON (link)
1.429      303        level 2, adder 0, SN of bit 0   CON to SN (sum)
1.715      286        level 3, adder 0, CON of bit 0  A to CON (link)
1.932      217        level 3, adder 0, CON of bit 1  CI to CON (ripple)
2.158      226        level 3, adder 0, CON of bit 2  ripple
2.353      195        level 3, adder 0, CON of bit 3  ripple
2.664      311        level 3, adder 0, SN of bit 3   CON to SN (sum)
2.920      256        level 4, CON of bit 3           A to CON (link)
3.163      243        level 4, CON of bit 4           ripple
3.341      178        level 4, CON of bit 5           ripple
3.500      159        level 4, SN of bit 5            CON to SN, second crossing
3.669      169        MAC5                            S inverter
=========  =========  ==============================  ==========================

The route holds three link steps of 0.26 to 0.29 ns, five ripple steps of
0.18 to 0.24 ns, four sum steps of 0.16 to 0.31 ns and the S inverter. The
sum and link steps carry most of it: the sum core drives a level link of
8.4 um of gate (5.2 um in the next carry core and 3.2 um in its sum core)
from 0.6 um NMOS in a two-high stack. The products settle 0.17 to 0.29 ns
after the input edge, near their logical-effort estimate, so the time is in
the cells.

Attempts
~~~~~~~~

Every attempt changed the full adder alone and timed the kept pairs on the
compute path (scratch copies of the model bench's pair deck, extracted array,
ss, 1.08 V, -40 C). Pair B is the mac bench's pair, C the model's worst pair
at ff, sample 1, and E its worst pair at sf (``tests/cases/mac_pairs``,
``make mac-pairs``). Widths are NMOS / PMOS in um.

1. The CO inverter from minimum to 0.2/0.4 um (section "Carry-out
   inverter"). Kept. It took the model's pair from 3.15 to 2.62 ns, after
   which the search found the pair that the mac bench now runs.
2. The carry core scaled by 0.5, 0.7 and 1.5 times: 3.515, 3.178 and
   3.589 ns on the pair of the CI run of 55e6759 (3.605 ns as it stood). At
   0.7 times the model's search found a new pair at 3.746 ns.
3. The sum core scaled by 1.5 and 2 times: 3.219 and 3.411 ns, and 3.310 ns
   on the search's own pair at 1.5 times. Both cores together (0.7 and 1.5,
   0.7 and 2, 0.5 and 1.5 times) gave 3.497 ns or did not settle by the
   4.1 ns stop.
4. Separate widths for the CI and CON devices and the A and B devices, in
   both cores.
5. The sum core's stacks resized and turned round, and larger output
   inverters.

=========================================================  ======  ======  ======
Attempt, full adder                                        Pair B  Pair C  Pair E
=========================================================  ======  ======  ======
as it stands                                               3.669   3.596   3.157
4: sum core CON and parallel A, B devices 1.2/2.0          3.646
4: the same, carry core CI devices 1.5/2.4                 3.635
4: the same as the first, carry core A, B devices 0.8/1.2  3.788
4: sum core CI devices 0.4/0.7 alone                       3.616
4: carry core CI devices 1.5/2.4 alone                     3.712
5: sum core series stack 0.9/1.5 alone                     3.420
5: sum core 0.9/1.5 except its CI devices                  3.261   3.794   3.440
5: the same, sum core CI devices 0.4/0.7                   2.760   3.926   3.214
5: the same as the last but one, stack turned round        3.371
5: S inverter 0.3/0.45 and CO inverter 0.3/0.6             3.663
=========================================================  ======  ======  ======

A wider sum core takes 0.4 to 0.9 ns off pair B, and in the same step adds
0.2 to 0.33 ns to pair C, which then settles later than any pair did before.
Its wider A and B devices load the sum core of the level below, so a pair
whose route runs through the straight sum arcs of levels 1 and 2 (C) slows
down while one that runs through the CON to SN arcs (B) gains. No attempt
lowered the latest of the kept pairs, and the full adder stays as it was.
The model's search was not rerun on attempts 4 and 5, because each already
lost on a kept pair.

Bound with identical cells
~~~~~~~~~~~~~~~~~~~~~~~~~~

The inverter of the device table has a fan-out-of-four delay of 72 ps at ss,
-40 C, so tau is about 14 ps with a parasitic delay of one. The staircase
holds 13 gate steps after the products (0.3 ns):

- five ripple steps, a carry core driven on CI (logical effort 2) whose CON
  carries the next cell's CI in both cores, its own sum core's CON devices and
  the CO inverter, 9 tau or 0.13 ns at best and 0.20 ns measured
- three link steps, a carry core driven on A with the same load, 0.13 ns at
  best and 0.28 ns measured
- four sum steps, a sum core driven on CON (parasitic delay about 4 from the
  six devices on SN) into a level link of 8.4 um from an input of 1.6 um,
  16 tau or 0.22 ns at best and 0.30 ns measured
- the S inverter into the 4.5 fF of the output, 0.17 ns measured

With every step at the effort its own loads allow, the route takes about
0.3 + 5 x 0.13 + 3 x 0.13 + 4 x 0.22 + 0.1, or 2.3 ns. Identical cells stop
the sizing from reaching it: the devices on A and B are the load of one step
and the drive of the next, and the devices on CI and CON sit on both the
ripple and the sum, so a width that lowers one step's effort raises the
other's. The attempts level out between 3.2 and 3.7 ns on the latest kept
pair. This bound is an estimate from the device table, not a simulated
design.

Under mismatch
~~~~~~~~~~~~~~

``make mac-mismatch JOBS=2`` runs the mac bench at ss, 1.08 V, -40 C over
ten mismatch samples (seeds 1 to 10) in a configuration of its own
(``sweeps/mac_mismatch.toml``), outside CI. With the footer in place the
pair spans 3.60 to 3.70 ns (3.66 ns without mismatch, extracted array). The
worst, 3.70 ns, is the MAC budget of the sequencer's SDC.

Footer
~~~~~~

The mac bench at ss, -40 C with and without the tree's footer (the run
without it in a scratch copy of the compute fixture with VSST tied to VSS):

====================  =========  ========  ========  ===============================
Footer                Pair (ns)  0 to 240  240 to 0  VSST peak, pair / all-ones (mV)
====================  =========  ========  ========  ===============================
none                  3.627      2.885     2.107
70 um, no decoupling  3.663      2.924     2.149     9.9 / 40.1
70 um, 5 pF (kept)    3.663      2.937     2.152     8.4 / 34.6
70 um, 15 pF          3.664      2.951     2.156     7.2 / 25.6
====================  =========  ========  ========  ===============================

The footer costs 0.036 ns on the pair against its 0.05 ns budget. The
decoupling lowers the bounce but not the delay, because the tree draws its
current over about 2 ns. The energy bench gives 3.49 pJ with the footer and
3.54 pJ without it (tt).

Bitcell and array
-----------------

The bitcell is a 6T cell with a 4T NOR on QB and INB. The pull-downs are
0.4 um and the access devices 0.2 um (cell ratio 2), sized down from 0.6 and
0.3 um for standby leakage, because an NMOS leaks least at about 0.2 um wide
and minimum length (7.2 nA/um at 1 um, 14.9 nA/um at 0.15 um by the
narrow-width effect, ff, 125 C). The pull-ups are 0.2 um long, since one of
them is always off. The NOR's INB pull-up is on the MAC path and keeps its
size. At 0.15 um long it would save 0.3 uA at all-15 weights and cost
0.04 ns.

On the extracted array the P wires (1.8 to 2.8 fF inside the array, 1 fF
outside) load the NOR less than the 3 fF a cell that the schematic
estimated, while INB extracted at 1.34 fF a cell against 0.6 fF. Together
they moved the MAC delay by -0.02 ns. The write became 0.07 ns slower on the
extracted cell, whose Q and QB carry their drawn wiring (0.8 and 1.2 fF).

Once the array is extracted, its inner nodes take flat names (``xr0b0_q``
for ``xr0b0.q``). The sign-off command renames a probe or ``.ic`` on the
deck's own instance of the array (``xarray.xr0b0.q``), but not one below an
assembly level (``xcol.xarray.xr0b0.q``) or one built in a ``.control``
loop, so the fixtures use the flat names and these benches need the
extracted array. ngspice itself only warns on an ``.ic`` of a missing node,
and prints nothing for a ``save`` of one, while the sign-off command refuses
a run whose log shows the warning.

SRAM port
---------

The port has registered inputs, a 4-to-16 decoder of two predecoders and
sixteen wordline drivers, precharge, write drivers and latch-type sense
amplifiers. Its sizes were set for standby leakage with the read access
held: PMOS that idle off are 0.2 um long, the wordline and write devices are
narrower, and the delay chains' pull-downs are stacks. That took the port
from 1.96 to 0.59 uA in its worst state at ff, 125 C. The stacked delay
chains are 0.7, 0.5 and 1.2 um wide, so the precharge hold-off still gives
254 ps at ss and 209 ps at ff. The predecoder NAND2 pull-ups are 1 um by
0.2 um, and the sense amplifier's tail is two 3 um devices in series.

The read bench times one read of row 0 after row 1 (the latches flip from
0101b to 1010b) and stops just after it, with ten mismatch samples a
corner. The port bench runs once a corner without mismatch: reads of rows 0
and 1, writes of rows 1, 6, 11 and 12 with their inputs moving at the falling
clock edge, read-backs, a check of every cell and of every other wordline
below 0.3 V.

Sequencer
---------

The sequencer launches col_in from sixteen flip-flops and captures col_mac
in eight (``partial``), and the 12-bit accumulate takes the captured sum one
edge later, so each MAC has a whole clock period less the launch and the
capture to settle. It holds 41 flip-flops, every one cleared by rst_n. E0 is
the rising edge that samples start, bit 3 of every activation goes first,
and acc = 2 acc + partial. result is valid six cycles after start.

It goes through the kit's stock OpenROAD flow (``flow/run_flow.sh``, also the
command of the ``flow`` bench) at 4.4 ns and is timed in OpenSTA at slow
(1.08 V, 125 C) and fast (1.32 V, -40 C) with the flow's parasitics. The SDC
budgets the column path around a launch budget L of 0.72 ns: col_in has an
output delay of T - L and col_mac an input delay of L + 3.70 ns, the worst
mismatch sample of the mac bench's pair. The late derate is 1.0782, the 5 %
of the specification plus the 2.82 % launch slowdown of the header's drop.

===================  ================  ===============  ===========  ============
Corner               Setup slack (ns)  Hold slack (ns)  Launch (ns)  Capture (ns)
===================  ================  ===============  ===========  ============
slow, 1.08 V, 125 C  0.052             0.284            0.668        -0.101
fast, 1.32 V, -40 C  0.033             0.115            0.291        -0.053
===================  ================  ===============  ===========  ============

The fast corner's capture binds with the slow corner's launch:
T >= 0.668 + 3.70 - 0.053 = 4.315 ns. The same flow at 4.3 ns with
L = 0.66 ns missed setup by 0.007 ns at slow and 0.008 ns at fast (scratch
copy with the SDC edited), so 4.4 ns is the shortest period in steps of
0.1 ns. The clock tree is of buf_16 cells, which gave the lowest bound of the
tree cells tried (4.450 ns with buf_2, 4.401 with buf_4, 4.323 with buf_8).
The ports have no buffers (``DONT_BUFFER_PORTS``), because a buffer adds its
delay to both launch and capture. The routed netlist holds 310 kit cells:
41 flip-flops, 9 clock buffers, 34 hold delay cells on x, start and rst_n,
22 buffers and 204 gates.

``make sequencer-netlist`` writes ``top/sequencer_netlist.sp`` from
``6_final.v`` with Yosys's ``write_spice`` through ``flow/spice_netlist.py``,
which adds the supply pins, fails on a supply or constant on any pin but a
cell's own VDD and VSS, on an open input, on a voltage source left by an
assign, and on a placed cell with devices that the netlist lacks.

The column bench runs the RTL in Icarus through ngspice's d_cosim at 4.4 ns.
Its col_in buffers carry the launch plus the capture at slow (0.567 ns), so
each partial sum is checked with exactly the period less launch and capture
to settle.

Sleep
-----

In sleep the header cuts the sequencer's supply VDDS, the footer cuts the
ground VSST of the adder tree and the product drivers, and clamps hold
IN0..IN15, result, busy and done low. The bitcells, precharge, wordline and
input drivers and the SRAM port stay on VDD and VSS, so every weight is kept.

Switch devices (``make tables``, and one-off decks in plain ngspice for the
wide fingers and the capacitors):

===============================  =====================================================
Device                           Figure
===============================  =====================================================
NMOS, 0.13 um, fingers of 1 um   924 ohm um at ss, -40 C; 7.1 nA/um off at ff, 125 C
NMOS, 0.13 um, fingers of 10 um  13.4 nA/um off at ff, 125 C
PMOS, 0.2 um, fingers of 5 um    3725 ohm um at ss, -40 C; 3.3 nA/um off at ff, 125 C
PMOS, 0.13 um, fingers of 5 um   2643 ohm um at ss, -40 C; 12.5 nA/um off at ff, 125 C
MOS capacitor, L 1 um            about 12.5 fF/um2; gate leakage 5.9 nA/um2 (NMOS) and
                                 0.5 nA/um2 (PMOS) at 1.32 V, ff, 125 C
===============================  =====================================================

=============  ===============  =====================================  =============================================
Cell           Device           Size                                   Reason
=============  ===============  =====================================  =============================================
sleep_header   switch           PMOS 170 um x 0.2 um, 34 fingers       drop of VDDS at a clock edge at most 30 mV at
                                                                       ss at both temperatures and at fs; 0.537 uA
                                                                       off at ff, 125 C
sleep_header   gate driver      inverter, then PMOS 0.3 um up and two  peak current while waking at most 16 mA, and
                                NMOS 0.15 um in series down on GATE    the wake within 20 ns
sleep_header   VDDS decoupling  PMOS 3200 um2 (about 40 pF)            carries a clock edge's charge
tree_footer    switch           NMOS 70 um x 0.13 um, 70 fingers       0.036 ns on the pair against 0.05 ns; 0.48 uA
                                                                       off at ff, 125 C
tree_footer    gate driver      PMOS 1.2 um x 0.3 um, NMOS 0.3 um      gate 10 to 90 % in about 1.2 ns
tree_footer    VSST decoupling  PMOS 400 um2 (about 5 pF)              all-ones bounce 40 to 35 mV
clamp          pull-down        NMOS 0.2 um x 0.13 um                  least leaky width off with its pin high
clamp_control  SLEEP inverter   PMOS 0.3 x 0.2 um, NMOS 0.15 x 0.13    the PMOS is off in sleep
clamp_control  NAND2            two NMOS 0.8 um in series, two PMOS    CLAMP 90 to 10 % in 0.43 ns at ss, -40 C
                                0.3 um
=============  ===============  =====================================  =============================================

Both capacitors are PMOS, because an NMOS capacitor leaks twelve times more
through its gate awake. In sleep neither holds a voltage (VDDS falls to
15 mV and VSST rises to 1.26 V), so they cost nothing there. The footer is
70 fingers of 1 um and the header 34 fingers of 5 um, because a wide NMOS
finger leaks almost twice as much per um while a PMOS does not.

The clamps' gate is CLAMP = NAND(NOT SLEEP, rst_n) from ``cells/clamp_control.sp``
on VDD, so the clamps hold while SLEEP is high or rst_n is low, from SLEEP's
fall until the reset is released. While rst_n is low the NMOS on rst_n is
off, so SLEEP's fall cannot pull CLAMP low. The clamps are off whenever the
sequencer runs. In sleep the cell draws 3.1 nA with rst_n low.

Header drop
~~~~~~~~~~~

``make header-drop`` runs one MAC of the routed sequencer at 4.4 ns through
the header, beside a second copy of the netlist on a direct supply with the
same inputs and loads, at ss, -40 C, ss, 125 C and fs. The launch is the clock
port to the last col_in bit at half the supply, and the slowdown is the
launch through the header against the direct one.

====================  ==========================  ==========================  ==========================
Header, decoupling    ss, -40 C                   ss, 125 C                   fs, 125 C
====================  ==========================  ==========================  ==========================
140 um, 40 pF         26.0 mV, 3.2 %              30.3 mV, 3.0 %              31.6 mV, 2.7 %
170 um, 40 pF (kept)  23.2 mV, 0.647 / 0.629 ns,  27.2 mV, 0.613 / 0.598 ns,  28.6 mV, 0.487 / 0.476 ns,
                      2.82 %                      2.59 %                      2.37 %
====================  ==========================  ==========================  ==========================

The direct copy draws 6.8 mA at its peak and 2.45 pC a cycle at ss. The drop
is this current through the header plus each edge's charge, which the
decoupling carries. More decoupling would cost gate leakage awake (0.4 uA
for another 10 pF) and trim only the edge's share, so the header's width was
the lever.

Header gate driver
~~~~~~~~~~~~~~~~~~

With SLEEP on the header's gate, the switch refilled the 40 pF on VDDS as
fast as SLEEP's edge allowed, and waking drew 31.7 mA at ff, -40 C. The
driver ramps GATE down through a weak pull-down over several ns, so VDDS
follows the ramp. The pull-down was sized in a one-off deck (140 um header,
40 pF, 2 kOhm for the sequencer, a 50 ps SLEEP edge):

=================================  ====================  ====================  ====================
Pull-down NMOS, 0.15 um wide       Peak, ff, -40 C (mA)  Wake, ss, -40 C (ns)  Wake, fs, 125 C (ns)
=================================  ====================  ====================  ====================
L 0.13 um                          15.7                  8.7                   8.5
L 0.3 um                           12.7                  11.1                  11.4
two of L 0.13 um in series (kept)  12.5                  12.0                  11.2
L 1 um                             8.1                   18.3                  21.3
=================================  ====================  ====================  ====================

The series pair ramps like the 0.3 um device and leaks 0.7 nA in sleep
against 12.9 nA. A capacitor from GATE to VDDS woke more slowly for the same
peak and was not kept. On the wake bench at ff, -40 C the supply current has
two humps of about the same height: the footer emptying VSST, 13.2 mA at
0.74 ns after SLEEP, and the header refilling VDDS, 13.0 mA at 4.9 ns.

Standby
~~~~~~~

The standby bench holds the whole IP (extracted array, schematic column and
switches, routed sequencer) at ff, 1.32 V, 125 C with both clocks stopped low
and rst_n low. Each weight pattern (all 15, all 0, random) and input level has
a run of its own, starting from its operating point with SLEEP high, where
the capacitors are open, so VDDS and VSST begin at the levels that leakage
alone sets after microseconds (17.5 to 17.8 mV and 1.262 V). The header then
carries 0.537 uA and the footer 0.482 uA in every pattern. Over the
transient VDDS moved by less than 3 nV and VSST by less than 0.4 uV, so the
operating point is the settled state. The mean currents are taken over 4 to
6 ns.

The CI run of 75ff732 gave 3.122, 3.202, 2.531, 2.450, 2.786 and 2.866 uA
for all 15 low and high, all 0 high and low, and random low and high. The
worst is 3.202 uA (all 15, inputs high) against 5 uA. Awake and idle the IP
leaked 19.765 uA, about 1.8 uA of it the gate leakage of the decoupling.

The leakage budget at ff, 125 C started at 7.9 uA for the first cut of the
column alone. The adder resize and the sum core's pull-ups took the tree
from 4.2 to 2.78 uA, the port's long PMOS and stacks took it from 1.96 to
0.59 uA, and the bitcell's pull-ups, pull-downs and access devices took the
column to 4.81 uA. The routed sequencer then added 4.47 to 5.24 uA, which no
setting of the flow brought down (seven settings gave 4.64 to 6.31 uA), and
the IP leaked 10.37 uA. The sleep mode, with its header, footer and clamps,
took it to 3.20 uA.

Wake
~~~~

The wake bench runs the whole IP at every corner and at ff, -40 C. It starts
asleep with SLEEP high, both clocks and rst_n low, and the pattern 9 3 14 7 0
12 5 10 15 6 1 11 4 13 8 2 in rows 0 to 15 by ``.ic``. VDDS and VSST start
at 1.11 % and 95.59 % of the corner's supply, the share that the operating
point of the ``sleep_rails`` bench gives at ff, 1.32 V, 125 C (14.69 mV and
1.2618 V, ``signoff sim signoff/cim_column.toml sleep_rails --corner ff``).
The levels are scaled, because at 1.08 V a VSST of 1.26 V would sit above
VDD, and leakage at ss is about 70,000 times lower than at ff, so the rails
hold them through the run.

=========  ==============================================  ==============================================
Time (ns)  Step                                            Check
=========  ==============================================  ==============================================
1.8        asleep                                          IN0..IN15, result, busy, done below 5 %
2.0        SLEEP falls through its driver                  ``wake_ns`` until VDDS stays above 95 % and
                                                           VSST below 5 % of VDD, up to E0; peak
                                                           currents in ``vdd`` and ``vss``
22.5       rst_n rises, 20.5 ns after SLEEP's source edge  ``clamp_peak_pct``, the highest clamped output
                                                           from SLEEP's fall to rst_n's rise
23 and 28  reads of rows 3 and 14 (weights 7 and 8)        Q 4.7 ns after each edge
24         E0 samples start                                busy high half a period later
28.4       E1, col_in takes bit 3 of x                     MAC 0 just before E1
32.8       E2 captures the MAC of bit 3                    MAC 60 at the capture time at slow
=========  ==============================================  ==============================================

The CI run of 75ff732 gave these figures:

=========  =======  ===========  ==================  ==============  ======
Corner     wake_ns  peak_ma vdd  ground_peak_ma vss  clamp_peak_pct  errors
=========  =======  ===========  ==================  ==============  ======
tt         9.661    8.032        7.999               1.09, result1   0
ss         13.792   5.067        5.036               1.08, result7   0
ff         8.371    11.379       11.340              0.83, result1   0
sf         12.167   6.128        6.096               1.33, result1   0
fs         12.009   5.415        5.358               0.87, IN8       0
ff, -40 C  6.882    13.312       13.275              1.24, IN8       0
=========  =======  ===========  ==================  ==============  ======

VDDS is the later rail everywhere. The wake is longest at ss, where the
driver's NMOS and the header's PMOS are both slow, and the peak is highest
at ff, -40 C. With the clamps on SLEEP alone, a scratch copy gave 30.38 % at
tt (result8 at 364.6 mV), which the window row fails.

Entry into sleep
~~~~~~~~~~~~~~~~

The entry bench starts the IP awake and idle from its operating point (both
clocks, rst_n and SLEEP low, the wake bench's weights by ``.ic``), and SLEEP
rises at 2 ns. No ``.ic`` touches VDDS, VSST or the switches, so the run
starts from the state the awake IP settles to. It counts a wrong bit for a
switch gate on the wrong side of half VDD before the edge or at 12 ns, a
clamped output above 5 % of VDD, a wrong bit of rows 3 and 14, and VDDS
still above 95 % or VSST still below 5 % of VDD at the end (399 ns). Only at
ff does leakage move the rails that far within a run, so the row is set at
ff alone. The CI run of 75ff732 gave 0 wrong bits, VSST out of its band
169.5 ns and VDDS 258.3 ns after SLEEP. The planted fault
``tests/faults/footer_driver_input.patch`` feeds the footer's driver from
VSST. The awake IP then settles with VSST at VSS and the footer on, its gate
stays high after SLEEP rises, and the row fails with 2 wrong bits.

Timing model
------------

The timing model in ``model/timing.py`` holds the adder tree as inverting
gates (carry core, sum core, output inverters and product drivers), read from
the tree's netlist by ``model/tree.py``. The model bench
(``benches/model_bench.py``) builds it at the run's corner and sample from a
stage run of its own, searches the model's worst vector pair, and times that
pair on the compute path with the extracted array::

   signoff sim signoff/cim_column.toml model --corner ss --out build/model_ss

The stage run (``model/stages.py``) holds the extracted array, twelve of its
rows driven as in the mac bench, and twenty adders under test, each taking
one operand straight from a product and the other through a level-1 adder,
its carry from another adder's carry core, and loaded as in the tree. Eight
steps of 1 ns each move one input of every adder under test, which gives
every pin, sum arc and edge at least ten events. Each arc is kept for both
output edges as a straight-line fit of delay and output slew over input
slew, and the residual of the delay fit is the arc's mismatch spread.

Every gate inverts, so an input rise is delayed by its arc's falling table
and an input fall by its rising table, each at the slew that the input
carries. A later input transition due no later than a pending one on the
same pin removes it. A new output level stands only if the output then holds
it for longer than 0.75 of the arc delay that made it (``INERTIA``), so a
narrower pulse is swallowed with both its edges. The event run and the
bit-parallel grid (5 ps, 8192 vectors a word) apply the same rules and agree
to the grid step on the nominal model.

The worst pair is searched on the grid over 10,000 random pairs and eight
rounds of single-bit changes, ranked by the earliest settle time over the
nominal model and three mismatch draws. The finalists are ranked again with
slews carried, and the nominal settle time of the chosen pair is the model's
MAC delay. The error count draws one delay offset for each gate pin and edge
(seed 1) and runs 100,000 random vectors (seed 1) against the period less
the sequencer's launch and capture. At 400 MHz the budget is 1.93 ns, so
the stretch row counts about every vector whose MAC moves at ss.

Agreement attempts
~~~~~~~~~~~~~~~~~~

The row model_agreement (15 %) is pending. Each attempt was run with
``signoff sim signoff/cim_column.toml model --corner X --samples 2 -j 2``.

1. Pairs ranked on the nominal model alone. At ss, sample 2, the chosen pair
   rested on a glitch at 3.39 ns, and the transistors settled it at 2.41 ns
   (41 %). Ranking over the nominal model and three mismatch draws brought
   that sample to 6.5 %, and every corner met the row at that time, but with
   the resized carry-out inverter ff, sample 2 missed at 26.3 % on a MAC6
   pulse that the transistors take only to 0.46 V.
2. The straight sum arcs taken apart by the level of the held inputs (the
   sum core as a NOR while CON is high and a NAND while it is low): 5.7 and
   6.3 % at ss, but 19 % at tt, sample 2. Ranking on a model whose gates pass
   no pulse narrower than their shortest arc gave 49 % there. Both were taken
   back.
3. The inertial model with the whole arc as its threshold: ff 3.5 and 0.2 %,
   ss 4.8 and 5.3 %, sf 9.7 and 2.9 %, tt 3.8 and 16.2 %. At tt, sample 2,
   it swallowed pulses of 214 and 223 ps on arcs of 217 and 225 ps that the
   transistors pass at full swing.
4. The threshold at 0.75 of the arc (kept). The CI run of c775ab3 gave tt
   17.9 and 3.2 %, ss 17.1 and 10.0 %, ff 3.0 and 0.9 %, sf 22.4 and 5.5 %,
   fs 0.2 and 6.6 %. At tt, sample 1, the search ranked its pair at 1.887 ns
   over its draws, while its nominal figure (2.135 ns) rests on MAC5 and MAC6
   pulses that the transistors never show (1.809 ns).

A threshold at one width decides such pairs by a race. Re-timing the pairs
of these runs offline with their own tables put ff, sample 2, 22 to 32 %
off at 0.9 or 0.85 of the arc and within 1 % at 1.0, 0.75 and 0.7, and over
nine mismatch draws the pairs' settle times spread by 0.3 to 1.1 ns at every
corner. A threshold at 0.8 of the trailing edge's arc kept eleven stored
pairs within 12 % offline and has not been run through the bench.

Glitch pair
~~~~~~~~~~~

Weights 8, 7 and 1 in rows 0, 1 and 2, with IN0 falling while IN1 and IN2
rise, keep MAC at 8. In the model, the sum of rows 0 and 1 drops to 7 before
the carry of 7 + 1 has rippled through the 5-bit adder, so MAC3 pulses.
``make glitch-pair`` (ss, -40 C, no mismatch, its own stage run,
``sweeps/model_glitch.toml``) gives MAC3 falling at 1.798 ns and rising at
2.451 ns in the inertial model, while on the transistors no MAC output
crosses, so the target prints ``agreement_pct = 999`` and exits non-zero.
The pulse is about 650 ps wide, a carry that ripples behind a sum bit that
moves straight, so no threshold near one gate delay removes it. Where the
transistors lose it has not been traced, because the run saves only the MAC
outputs and IN0.

Transmission-gate tree for comparison
-------------------------------------

A tree of 14T transmission-gate full adders (``sweeps/tg_full_adder.sp``,
``sweeps/tg_adder_tree.sp``), whose S and CO are pass outputs with no
restoring stage, was run on the compute path beside the mirror tree to show
what the mirror cell gains. It is not a product block and stays outside CI.
The cell's widths follow the mirror cell's carry core (1.0/1.6 um), and the
tree keeps the mirror tree's structure, wire loads and footer. ``make -j2
tg-compare`` runs both trees at ss, -40 C and at tt (runs of c853e53,
extracted array, schematic trees):

================================  ==============  =======  =============
Tree, run                         ss, -40 C (ns)  tt (ns)  Slowest edge,
                                                           tt (ns)
================================  ==============  =======  =============
Mirror, step 0 to 240             2.938           1.798    0.358
Mirror, pair 97 to 63             3.625           2.271    0.531
Transmission gate, step 0 to 240  3.561           1.794    2.105
Transmission gate, pair 97 to 63  fails           4.439    2.662
================================  ==============  =======  =============

At ss the transmission-gate tree reads 1 in place of 97 before the edge and
95 in place of 63 at the end: several S nodes creep at mid-level for ns while
the controls H and HN of the cells below them sit between the rails. Its
operating point could not be found at all at ss, so both trees start the
pair from the all-low state of run 1.

Crossings of supply and temperature
-----------------------------------

Each corner pairs its process with one supply and one temperature, while
the specification's ranges allow any pairing. ``make crossings JOBS=3`` runs
the shortest bench of each block (rsnm and write with 10 samples, read with
2, arcs, mac) at ss, 1.32 V, -40 C, ss, 1.08 V, 125 C, ff, 1.08 V, 125 C, sf
and fs at 1.08 V and both temperatures, and tt at both temperatures. Its one
run was made on the schematic with estimated wire loads, before the sleep
mode and the model's worst pair, and every point met its row:

=====  =================  =============================
Bench  Worst point        Figure
=====  =================  =============================
rsnm   ff, 1.08 V, 125 C  118 mV (mean 166, sigma 11.9)
write  ss, 1.08 V, 125 C  0.283 ns
read   ss, 1.08 V, 125 C  2.075 ns, no error
mac    ss, 1.08 V, 125 C  2.765 ns, right sums
=====  =================  =============================

The slowest read of the range, ss at 1.08 V and 125 C, is a point that CI
does not run, and it is above the architecture's 2.0 ns plan for the read.
At ff, 1.08 V, 125 C, where leakage works against the bitline split and the
cell's hold, every read returned the right word.

Sign-off run time
-----------------

The CI run of 5e09e66 on this machine class (eight Zen 1 cores at 2 GHz)
took 71 minutes, and ``make test`` 27,456 CPU seconds, of which the decks of
the column's configuration took 20,512, the model bench about 3,300 and the
planted faults about 940. The budget is 14,000 CPU seconds and 40 minutes on
8 cores, with no single run over 15 minutes. The figures below are ngspice's
analysis times in that run, and each deck's target was set, with the lever
meant to reach it, before any cut was made.

===========  ====  =====  =============  ========  =============================================
Bench        Runs  CPU s  Longest run s  Target s  Lever
===========  ====  =====  =============  ========  =============================================
mac          10    6,781  938            2,800     windows cut to the settle plus 1.5 times the
                                                   row's limit, the operating point helped by
                                                   .nodeset from the known levels, the maximum
                                                   step, KLU
wake         6     3,952  1,297          1,600     the operating point of the partly powered
                                                   domains, helped by .nodeset from the levels
                                                   that the deck knows
column       5     3,479  1,274          1,500     the window and the operating point
model        10    3,320  383            1,600     the stage run's and the pair's windows and
                                                   operating points
read         50    2,205  64             1,000     the operating point's share of each short run
standby      1     1,749  1,749          700       seven operating points, split so that no run
                                                   holds the others up
write        250   1,265  7              600       the operating point's share of each short run
port         5     413    90             413
energy       1     300    300            300
sleep_entry  1     205    205            205
rsnm         500   164    1              164
===========  ====  =====  =============  ========  =============================================

The solver's own settings gave little on the mac deck at ss, -40 C (729 s
alone): reltol 1e-3 took 742 s with the same figure, and a maximum step of
50 or 100 ps 543 and 537 s with the figure moved by 0.020 ns. KLU took its
first transient from 425 to 270 s and then stopped the pair's transient with
"Timestep too small" at in6.

Settings that were already in place before this work: the column and port
benches run at the simulator's default reltol of 1e-3 (the column bench also
at ``xtrtol=7``, because its d_cosim bridges lower trtol to 1 for the whole
circuit), since they check sampled levels; the read bench keeps 1e-4,
because its access moved by about 80 ps at 1e-3; the wake bench runs at
5e-4, because the header's gate ramp stopped it at 1e-3; the read bench stops
just after its timed read; the standby and wake benches use KLU.

Each change below was run at one corner before and after on the same
machine (a Zen 3 machine about twice as fast as the CI class, shared with
other runs, so that single figures carry up to 25 % of noise), and the
figures are ngspice's analysis times there. No figure moved by 1 % of its
limit.

Operating points from the logic levels
   Most of the time of the mac, standby and wake decks went into gmin
   stepping. ngspice walks every node for each ``.ic`` line in every
   operating-point iteration, so the mac deck's 128 weight lines made each of
   its 740 to 900 iterations about 105 ms against 28 ms for a transient
   iteration. Two scripts now write the logic levels that a deck already
   knows from its weights and inputs, and each includes them:

   - ``benches/compute_levels.py`` writes ``benches/compute_levels.sp`` from
     the tree's netlist: a parameter for the level of every logic net of the
     compute path (row drivers, 64 products, 316 tree gates, output loads),
     computed from the weights and the first input vector so that it follows
     ``alterparam``, and a behavioural source on each net that holds it there
     in the operating point and lets go over the first 50 ps of the
     transient. The weights keep their ``.ic`` lines, so a wrong flat name in
     the extracted array still voids the run. The mac, energy and model pair
     decks use it, and each operating point takes about 75 iterations.
     ``.nodeset`` with gmin stepping gave nothing (903 iterations).
   - ``benches/ip_levels.py`` evaluates the IP's switches at logic levels (a
     switched rail whose switch is off at the rail its domain stays on, every
     port register and sense amplifier at 1, a node between two off devices
     at the level of its decided neighbours) and writes
     ``benches/ip_nodesets.sp`` for the standby deck and
     ``benches/ip_sleep_ic.sp`` for the wake deck. It leaves out the sequencer
     and the array. The standby deck turns plain Newton back on
     (``noopiter=0``), which then converges in 37 iterations. In the wake deck
     nodesets did not converge at sf, where gmin stepping had left the
     shunted tree anywhere from 0 to VDD (median 0.71 V), so the tree, the
     port and the drivers start from their levels asleep by ``.ic`` (the tree
     at VDD above its collapsed ground), while the rails keep their settled
     shares and the sequencer behind VDDS is settled by Newton in about 25
     iterations. The latches keep the state that gmin stepping had found,
     because all of them at 0 leaked 37 nA less, which would have been a
     weaker check.

   Tests (``tests/test_compute_levels.py``, ``tests/test_ip_levels.py``)
   check that each committed file equals a fresh one from the netlists, that
   the compute levels give the tree's own value on every net and the right
   MAC, and that a garbled or undefined input fails.

Windows
   The mac deck's source edges now come at 0.5 and 5.3 ns (``mid_at`` and
   ``end_at`` in ``benches/compute_path.sp``, which default to 2 and 8 ns for
   the comparison decks), and its runs stop at 10 and 5.2 ns. Every settle
   window closes at least 4.5 ns after its IN0 crossing, which comes 0.11 ns
   after its source at ss, -40 C. The energy deck's edges come at 0.5 and
   5.8 ns, and each 5 ns integral still ends before the next edge. The model
   pair's lead is 0.5 ns in place of 2 ns. The read deck now clocks at 1 and
   6 ns and stops at 10.6 ns, 4.6 ns after the timed edge (the old deck
   stopped 2.4 ns after it, inside the 4.5 ns that a late Q needs), with the
   clock held high after the timed edge so that a late sense enable still
   fires and no precharge is simulated after it. The write deck's cycles are
   3.3 ns apart and it stops at 5.45 ns, with the wordline high 1.75 ns past
   its edge and each level check 1.53 ns or more after it.

Maximum step
   The standby runs asleep take steps of up to 0.5 ns over their flat
   currents. The run awake keeps 50 ps, because its mean moved from 19.75 to
   17.88 uA at 0.5 ns. The write deck takes steps of at most 20 ps in place of
   10 ps. On a flip slowed to 0.86 ns in a scratch copy, 20 ps read it 8 ps
   early and 25 ps 14 ps early, so 20 ps was kept. The read deck takes steps
   of up to 500 ps while the port is quiet. The mac deck takes steps of at
   most 20 ps in place of 10 ps, which made its settle times at ss, -40 C 4,
   13 and 5 ps longer (2.941, 2.163 and 3.669 ns) and its figure at ff,
   125 C 8 ps longer (1.684 ns), all later and under 0.5 % of the 3 ns limit,
   while 50 ps had moved the figure by 20 ps.

KLU
   The column deck (544 to 172 s at ss beside a Sparse run, the same points
   and samples, since most of the time had gone into factoring the
   extracted array), the port deck (48.2 to 34.4 s) and the read deck now
   use KLU. With KLU the column's gmin stepping prints one or two
   "singular matrix" warnings at some corners and then completes, and its
   samples match Sparse. On the mac deck KLU with the weights' ``.ic`` lines
   needed twice the transient iterations, and on the model's stage run it
   stopped with a singular matrix at sf and moved the tables at tt enough to
   change the worst pair (tt, sample 1, 17.9 to 1.7 %), so neither uses it.
   The pair's "timestep too small" under KLU most likely comes from the same
   ``.ic`` rows, whose factorisation KLU keeps into the transient (an
   inference from those two runs, not traced).

Not kept
   Trapezoidal integration on the column deck took 15 % of its Newton
   iterations off and on the model's stage run 28 % of its time, but the
   integration method is not among the plan's levers, so both decks stay on
   gear. On the read deck a trtol of 14, trapezoidal integration and a
   reltol of 3e-4 each took 23 to 34 % of the iterations off and made the
   access 5 to 15 ps longer. On the wake deck a reltol of 1e-3, a trtol of
   14 and trapezoidal integration each stopped with "Timestep too small" at
   the SLEEP driver's node. The entry bench's operating point (about 60 s of
   its run) did not converge from the awake levels without the sequencer's,
   so the deck is unchanged. A maximum step of 25 or 100 ps on the stage run
   gave nothing.

========================  ==================  =================  ===========================
Deck, point               Analysis s, before  Analysis s, after  Figures, before and after
========================  ==================  =================  ===========================
mac, ss, -40 C            374.3               135.0              3.6635 ns, the same; 2.937
                                                                 and 2.150 ns, the same
mac, 20 ps steps          135.0               85.7               3.6635 to 3.6688 ns
energy, tt                139.3               96.6               3.4878 pJ, the same
model pair, fs, sample 1  54.4                30.6               0.1648 %, 2.7675 ns, the
                                                                 same
standby, ff               548.4               157.6              3.20226 to 3.20231 uA
wake, sf, -40 C           487.8               143.5              12.169 to 12.167 ns, 6.188
                                                                 to 6.128 mA, 1.337 to
                                                                 1.330 %
wake, tt                  181.1               140.4              9.652 to 9.661 ns, 8.026 to
                                                                 8.032 mA, 1.144 to 1.088 %
column, ss                544                 172                0 wrong bits, the same
                                                                 samples
read, ss, ten samples     299.0               219.5              worst 1.9628 to 1.9626 ns
write, ss, 50 samples     146.8               76.3               worst 0.3547 to 0.3532 ns
port, ss                  48.2                34.4               0 wrong bits, glitch
                                                                 11.2 mV, the same
========================  ==================  =================  ===========================

The wake deck's figures at sf were also compared in their waveforms,
although none moved by 1 % of its limit: the supply peak is the footer's
hump emptying VSST at 3.32 ns in both runs, 1 % lower, because the tree's
nodes now discharge from VDD, and the rise of VDDS and the wake time are
the same.

Both planted faults of the compute path were run on patched copies after
the cuts: the adder wire fault took the energy to 22.97 pJ (3.49 pJ
without it), and the carry pull-up fault the model's MAC delay at fs to
3.112 and 3.118 ns (2.768 and 2.808 ns without it). The footer fault failed
the entry row with 2 wrong bits.

Whole run
   ``.ci/run`` on fresh clones of 5e09e66 and of 75ff732 on the same machine
   (8 cores, one after the other) gave the table below, in ngspice's analysis
   seconds. ``make test`` took 11,816 and 7,431 CPU seconds and 1,830 and
   1,143 s of wall time. The run of 5e09e66 took 2.32 times as long on the
   CI class, so 75ff732 comes to about 17,300 CPU seconds and 44 minutes
   there, an estimate over the budget, and sign_off_cpu stays in
   ``signoff/pending``. The longest run fell from 615 s (column, ss) to
   163 s (wake, ff at -40 C), about 6 minutes on the CI class.

   ================  ====  ========  ========
   Bench             Runs  5e09e66   75ff732
   ================  ====  ========  ========
   mac               10    2,598     891
   model             10    1,313     1,172
   read              50    1,383     957
   wake              6     1,459     871
   column            5     1,542     760
   write             250   694       336
   standby           1     509       155
   port              5     224       188
   energy            1     120       87
   rsnm              500   92        92
   sleep_entry       1     54        67
   planted faults    4     411       398
   all               843   10,396    5,973
   ================  ====  ========  ========

   About 1,400 s of ``make test`` lies outside these figures in both runs:
   ngspice's start-up in each of about 900 runs (0.5 s of a 0.7 s rsnm run
   and 0.9 s of a 3.2 s write run), the post scripts, the model bench's
   search, the flow (about 140 s) and the tests. The model bench was cut
   least. Its stage run takes about 80 s a run with 630 time points, 20 %
   of them rejected, and neither KLU (which moved its tables) nor a step
   limit shortened it. Its steps of 1 ns give each arc its measuring window,
   so no window was cut there either.

Design failures
---------------

Full adder output shorted to its own stack
   An inner node of the sum core was named ``sn``, which SPICE reads as the
   port ``SN``, so the sum output sat at 58 mV. Inner nodes are now ``pc1``,
   ``nc1``, ``ps1``, ``ns1`` and so on.

Array disconnected from its supply
   ngspice reads a node named like a parameter as that parameter on a
   subcircuit call of more than 99 nodes, so the array's ``VDD`` became a node
   ``{vdd}`` and the cells lost their supply. ``VDD`` and ``VSS`` now come
   first in the array's port list.

Read SNM bench too kind
   Bitlines fed through 1 kOhm eased the read disturb by about 1.5 mV. They
   are now tied to VDD.

SNM script missed stable points
   Crossings at the very ends of the sweeps could go undetected. The curves
   are extended flat past the rails, and fewer than three crossings print a
   failing figure.

Slow edges in a tree-only deck
   Products driven through 20 kOhm added 0.8 ns at ss and changed the worst
   pair. Every compute deck drives the rows through 1 kOhm and two inverters
   into the real input drivers and NORs.

Precharge returned too soon
   The wordline fell only 84 ps before precharge came back at ss. Two
   long-channel stages in the hold-off give 254 ps at ss.

Swapped wordline inputs invisible to an AND3 model
   A decoder check that treats the wordline driver as AND3 cannot see PA and
   PB swapped. It also requires PA from the A1:A0 predecoder and PB from the
   A3:A2 one.

Stacked delay pull-downs made the read slow
   Two 0.13 um devices in series in place of one 0.3 um by 0.26 um device
   slowed the control's delay chains by 60 % (2.12 ns access at ss). Wider
   stacks restored the delays.

Weak predecoder pull-ups held the old row
   0.5 um pull-ups let the old wordline fall 170 ps late at ss. They are 1 um.

Sense amplifier tail leaked
   One 2 um tail leaked 15 nA a column with its drain near VDD in standby. Two
   3 um devices in series leak 6 nA and sense as fast.

Operating point slower than the transient
   With the weights by ``.ic``, ngspice first tried plain Newton iterations on
   the whole column and reordered the matrix many times. ``noopiter`` goes
   straight to gmin stepping to the same operating point. ``uic`` left stack
   nodes at 0 V, made the MAC 0.12 ns longer and gave wrong sums, so it is
   not used.

Shortened read bench lost its failing figure
   With no cycle after the timed read, a Q bit that never moved left the
   measurement empty and the run was discarded. The bench lists it in
   ``may_fail``, so ``access_ns = 99`` is judged.

Layout of the bitcell and array
   A Metal1 notch under the P via, a NOR contact placed from the wrong
   device, wordline via stacks of mirrored neighbours 0.3 um apart and a
   landing pad drawn as a 30 um plate were each caught by the kit's DRC. Four
   P tracks on Metal3 beside WL gave the farthest P 5.3 fF, now 2.8 fF with
   two on Metal4. A supply strap 0.45 um from the west bitline coupled 5.8 fF
   onto it and moved 2.4 um away. Mirrored bitlines 0.31 um apart coupled
   9.3 fF and one ss sample misread, so BL moved 0.6 um inward.

Preloads lost by the extraction's names
   A gdstk reference carries no instance name, so the extraction named the
   cells in file order and the preloads missed. Property 61 of each
   reference now holds the schematic name.

Port buffers broke the launch budget
   The flow's default buffer on every port put 0.17 ns on col_in. The ports
   are driven by the logic itself.

Hold of col_mac at slow
   A minimum input delay counted from the clock port made the flow add delay
   cells on col_mac. The timing script sets each corner's minimum to that
   corner's earliest col_in change.

Result one capture short
   d_cosim and the bridges delay by 1 ns unless told otherwise, so the last
   capture fell after the stop. Every delay is set.

Time reversal in the Icarus shim
   Transport delays inside the RTL wrapper ran the Verilog past a time step
   that ngspice then rejected. The wrapper holds no delay, and col_in leaves
   through XSPICE buffers, whose events ngspice can take back.

Sequencer clock taken twice
   A sequencer clock edge on the SRAM clock's falling edge was taken twice,
   because d_cosim cannot take back a Verilog event. Every sequencer edge lies
   at least 0.2 ns clear of every SRAM clock edge.

Both clocks on one node
   ngspice folds case, so clk and CLK were one node. The SRAM clock is
   sram_clk inside ``top/cim_ip.sp``.

Operating point of the floating domains
   With both switched domains afloat, the default solver took 250 to 450 s
   for each standby operating point. KLU took 55 s to the same figures. At ss
   the wake bench's operating point did not converge at all with the rails
   held at partial levels, until ``rshunt=1e8`` gave every node a path
   (about 40 uA, under 0.5 % of the wake's peak).

Device currents lost at reset
   After ``reset`` the saved device currents of the switches were gone. The
   standby bench saves them again after each reset.

Inputs that move in sleep
   An input edge in sleep drove displacement current into the collapsed
   sequencer for many ns. Each input level has a run of its own.

Header too resistive hot
   The 140 um header met 30 mV at ss, -40 C but dropped 31.6 mV at fs. It is
   170 um, and ``make header-drop`` runs all three points.

Inrush from SLEEP's edge
   With SLEEP on the header's gate, waking drew 31.7 mA. The header has a slow
   gate driver.

Long pull-down leaks in sleep
   A 0.3 um long NMOS leaked 12.9 nA (halo implants). Two minimum devices in
   series leak 0.7 nA.

Device sizes as parameter expressions
   ngspice stopped with a segmentation fault when PSP devices' W and L were
   ``.param`` expressions. Decks write the values as numbers.

Clamps released at SLEEP's fall
   With SLEEP as their gate, the clamps let go before the sequencer's reset
   could hold its outputs, and result8 rose to 365 mV at tt. The clamp
   control holds them until rst_n rises, and the window row checks that.

Planted footer fault forced by the start
   The footer fault was first caught by the wake bench only through its
   ``.ic`` start with VSST high, a state the faulted IP never reaches from
   awake. It is now aimed at the entry bench, which starts awake.

Worst pair decided by a race
   A search on the nominal model alone picked pairs whose delay rested on a
   glitch. Pairs are ranked over the nominal model and three mismatch draws.

Transmission-gate tree without an operating point
   The 14T tree's pass nodes hang on mid-level gates, and no operating-point
   method converged at ss. Both compared trees start the pair from all-low.
