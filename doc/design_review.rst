Design review
=============

The architecture of the column was reviewed before design work by reading and
hand calculation. Each row below is one fault that the review showed with a failing
case, then the fix taken and the test or run that covers it. The later cases
(rows 15 to 17) came from a second reading of the architecture and the
specification.
Status says what has been run, at which corners, and what has not.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 26 20 16

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - Status
   * - 1
     - Odd operands taken from SN at every level give 124 for all-zero inputs
       and 140 for all-ones.
     - Serious
     - Polarity table of the tree: inverter pins carry the input polarity,
       core pins the opposite one.
     - ``tests/test_tree_wiring.py`` (netlist evaluation over all-zero,
       all-ones and 10,000 seeded vectors); column bench.
     - Test passes. Column bench met at tt.
   * - 2
     - A read or write bench with no defined start state times an edge that
       was never sensed, or none at all.
     - Serious
     - The read bench reads the complementary row first and fails on a wrong
       or unchanged Q. The write bench starts the cell opposite by ``.ic`` and
       writes both values.
     - read and write benches.
     - Met at every corner. The read bench fails a read whose latch already
       holds the answer (``tests/test_read_bench.py``).
   * - 3
     - A, WE and D moving at the falling clock edge write the next cycle's D
       into the old row, or pulse another wordline onto a discharged
       bitline.
     - Serious
     - A, WE and D are registered on the rising edge. WEN comes from WLEN and
       the registered WE. Precharge turns off before WLEN and WEN rise.
     - port bench, which moves A, WE and D at the falling edge, checks that
       every other wordline stays under 0.3 V and reads every written row
       back (row sram_port_function).
     - Met at every corner on the schematic. The highest unselected wordline
       reaches 14.4 mV at ff (``signoff sim signoff/cim_column.toml port``
       at the five corners; not yet in a CI run).
   * - 4
     - A sequencer that registers all 64 activation bits leaks 3 to 6 uA at
       ff and 125 C, and one weight pattern hides the worst case.
     - Serious
     - The sequencer does not register x. The standby bench takes the worst of
       all-0, all-15 and random weights.
     - standby bench at ff, 1.32 V, 125 C.
     - Met without the sequencer, 4.93 uA. The sequencer's netlist is not
       in the bench yet.
   * - 5
     - A sum arc of half its real length puts the longest route at 4.25 ns
       at 1x sizing.
     - Serious
     - Full polarity alternation, product drivers on bits 1 and 3, carry core
       at most 2x the sum core.
     - full adder arcs at ss (-40 C, 125 C) and fs; mac bench with the longest
       sensitised pair.
     - Met, 2.90 ns at ss and -40 C, after thirteen sizings (design notes).
   * - 6
     - A 3x carry core costs 7.6 to 8.1 pJ against 6 pJ.
     - Serious
     - Carry core capped at 2x, speed from polarity and short wires.
     - energy bench, rerun with the mac bench after each adder resize.
     - Met at tt, 3.66 pJ.
   * - 7
     - The kit's slow corner is hot while the locked ss corner is cold.
     - Minor
     - MAC delay at -40 C and 125 C at every corner.
     - mac_delay row; crossing runs outside CI.
     - Row runs at both temperatures. Crossing runs not yet made.
   * - 8
     - An 80 ns whole-column run with a 1 ps step exceeds the CI limit.
     - Minor
     - Weights preloaded by ``.ic``, one column deck with two runs, step of
       10 ps or more.
     - column deck timed at ss; CPU time of every bench printed in CI.
     - Column deck takes 524 CPU seconds at ss in CI (README). CI prints
       each bench's CPU time.
   * - 9
     - Rise and fall arcs differ by 15 to 60 %, and edge rate moves them by
       20 to 40 %.
     - Minor
     - The timing model takes both directions as tables over edge rate.
     - model agreement row.
     - Not built.
   * - 10
     - The wordline line of the read budget is 0.9 ns, not 0.4 ns.
     - Minor
     - Budget line corrected.
     - read bench at ss and sf.
     - Met, read access 1.95 ns at ss.
   * - 11
     - The sequencer cannot see a write during a run.
     - Minor
     - A busy output, and no write while busy.
     - sequencer bench case; datasheet rule.
     - Not built.
   * - 12
     - QB carries the NOR's gates, so writes of 0 and 1 differ.
     - Minor
     - Writes timed in both directions.
     - write bench.
     - Met, 0.28 ns at ss, both directions.
   * - 13
     - A 400 MHz cycle leaves little for the column once launch and capture
       are counted.
     - Minor
     - The model counts errors against the capture edge less the capture
       setup.
     - model bench.
     - Not built.
   * - 14
     - A read SNM sigma of 20 mV needs a mean of 155 mV at the worst point.
     - Minor
     - 75 mV target, device areas set for sigma.
     - rsnm bench, 50 samples at five corners and both temperatures.
     - Met. Worst mean less four worst sigma is 135 mV.
   * - 15
     - Predecoders swapped at the wordline drivers pass benches that write
       only rows whose address halves are equal.
     - Serious
     - The column bench writes and reads rows 1, 6, 11 and 12 and runs a MAC
       in which those rows are active. The decoder netlist is evaluated for
       all 16 addresses.
     - column bench; ``tests/test_decoder.py``.
     - Column bench met at tt. Test passes.
   * - 16
     - A net that glitches and returns to its old value has no arrival in a
       one-arrival timing model (weights 8, 7, 1, MAC 8 before and after).
     - Serious
     - The tree evaluation is event-driven and keeps every transition, so
       the last one sets the settle time.
     - ``tests/test_tree_timing.py`` (the 8 to 8 pair settles at 2.12 ns in
       unit delays).
     - Test passes. The transistor run of this pair waits for the model.
   * - 17
     - WE asserted with start launches activation bit 3 while a wordline
       rises, and the first partial sum (weight 8) is captured wrong at ss.
     - Serious
     - WE must be low at the edge that samples start, as well as while busy
       is high. The rule goes into the port table and the datasheet.
     - sequencer bench case.
     - Not built.
