Design notes
============

These notes keep the sizing decisions of the column and every design failure
met so far, with its cause and fix. Figures come from schematic runs of
``signoff sim`` unless a note says otherwise.

Full adder arcs and the MAC budget
----------------------------------

The full adder's arcs were measured with ``make arcs`` (bench ``arcs``,
``benches/fa_arcs.sp``). Each arc is driven by a full adder and loaded by the
next one, with the estimated wire of a ripple link (0.5 fF) or a level link
(2 fF). Times are in ns, 50 % to 50 %, and the edge named is the output's.

.. list-table::
   :header-rows: 1

   * - Corner
     - Carry CI to CON, fall / rise
     - Sum A to SN through CON, fall / rise
     - Sum A to SN through the stacks, fall / rise
   * - ss, 1.08 V, -40 C
     - 0.221 / 0.184
     - 0.632 / 0.673
     - 0.597 / 0.447
   * - ss, 1.08 V, 125 C
     - 0.223 / 0.181
     - 0.603 / 0.637
     - 0.572 / 0.417
   * - fs, 1.08 V, 125 C
     - 0.172 / 0.158
     - 0.481 / 0.503
     - 0.421 / 0.354
   * - tt, 1.2 V, 27 C
     - 0.142 / 0.116
     - 0.376 / 0.404
     - 0.356 / 0.261

The plan's MAC line rebuilt from these arcs at ss and -40 C is: input driver
and NOR 0.33 (rising P through the two-high PMOS stack, bitcell bench run),
four sum arcs 4 x 0.67, six carry arcs 6 x 0.22 and one inverter 0.07, or
4.4 ns if the arcs simply added. They do not add on the real route, because a
level's sum arc and the carry ripple of the level above overlap in time. The
mac bench on the schematic gives 3.14 ns at ss and -40 C and 3.09 ns at ss and
125 C for the longest sensitised pair (0 to 240 takes 3.06 ns), so the longest
route exceeds the 3 ns row by about 5 %.

The sum arc is the one that does not scale. It contains the carry core, whose
output CON also carries the next bit's CI, and its input A is a level link
driven by the previous level's sum core. Widening the carry core speeds the
carry but loads every A, B and CI input, so the level links slow down by about
as much.

MAC delay attempts at ss, 1.08 V, -40 C
---------------------------------------

All runs are the mac bench on the schematic, with the same array, drivers and
longest pair. Device areas in attempts 2 to 4 were written for unshared
diffusions, so attempt 2 is the baseline for them.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Carry core N / P (um)
     - Sum core N / P (um)
     - Inverters N / P (um)
     - MAC delay (ns)
   * - 1 (kept)
     - 1.0 / 2.0
     - 0.6 / 1.2
     - 0.3 / 0.6
     - 3.145
   * - 2, unshared areas
     - 1.0 / 2.0
     - 0.6 / 1.2
     - 0.3 / 0.6
     - 3.167
   * - 3, carry core at 2x
     - 1.2 / 2.4
     - 0.6 / 1.2
     - 0.3 / 0.6
     - 3.187
   * - 4, smaller PMOS
     - 1.0 / 1.6
     - 0.6 / 1.0
     - 0.3 / 0.6
     - 3.143
   * - 5, smaller sum core
     - 1.0 / 2.0
     - 0.5 / 1.0
     - 0.3 / 0.6
     - 3.207
   * - 6, larger inverters
     - 1.2 / 2.4
     - 0.6 / 1.2
     - 0.4 / 0.8
     - 3.219
   * - 7, smaller adder
     - 0.8 / 1.6
     - 0.5 / 1.0
     - 0.3 / 0.6
     - 3.279

No sizing within the plan's limit (carry core at most 2x the sum core) brings
the route under 3 ns, so the row stays pending with 3.14 ns. Candidates that
change the plan and need its review: taking level links from the S and CO
inverters, which isolates SN from the next level's input load; a faster NOR
pull-up; and shorter level wires than the estimates in the tree.

The energy of the kept sizing is 4.19 pJ for an all-ones MAC after an all-zeros
one at tt (energy bench), and 3.59 pJ for the reverse, against 6 pJ. Attempt 3
gave 4.50 pJ.

Standby leakage
---------------

The standby bench gives 7.9 uA at ff, 1.32 V and 125 C, against 5 uA, without
the sequencer. A breakdown at the same corner (separate supplies, IN low,
clock low) gives the tree 4.2 uA (71 adders at 37 to 75 nA each and the product
drivers), the SRAM port 1.9 uA, and the array about 1.4 uA (16 to 27 nA a
cell). The plan's budget was 1.7, 0.8 and 0.5 uA. At ff and 125 C a minimum
length PMOS leaks 15 nA/um and an NMOS 7 nA/um, and the adder's PMOS is twice
its NMOS. A PMOS of 0.15 um length leaks 8.4 nA/um but drives 22 % less at ff,
while a longer NMOS leaks more (halo implants). The row stays pending. The
next step is longer PMOS where the MAC route does not pass (periphery, bitcell
pull-ups, inverters off the ripple) and smaller periphery devices.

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
