Design review
=============

The architecture of the column was reviewed before design work by reading and
hand calculation. Each row below is one fault that the review showed with a failing
case, then the fix taken and the test or run that covers it. Rows 15 to 19
came from a second review after the first complete sign-off run, with the
schematic's measured figures and the kit's Liberty and standard-cell netlists
as data. Rows A1 to A3 came from a reading of the architecture and the
specification while the column was first assembled. Rows 20 to 22 came from a
third review, of the sleep mode, the registered sequencer and the four-column
macro, after the fourth complete sign-off run. Rows 25 to 28 came from a
fourth review, of the sleep mode as it landed. Row 29 came from a fifth
review, of the sign-off's cost, the MAC delay's bound, the model's pulses and
the macro's cover.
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
     - Test passes. Column bench met at every corner on the extracted
       array (CI run of 78b9e75).
   * - 2
     - A read or write bench with no defined start state times an edge that
       was never sensed, or none at all.
     - Serious
     - The read bench reads the complementary row first and fails on a wrong
       or unchanged Q. The write bench starts the cell opposite by ``.ic`` and
       writes both values.
     - read and write benches.
     - Met at every corner on the extracted array. The read bench fails a
       read whose latch already holds the answer
       (``tests/test_read_bench.py``).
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
     - Met at every corner on the extracted array (CI run of 78b9e75).
   * - 4
     - A sequencer that registers all 64 activation bits leaks 3 to 6 uA at
       ff and 125 C, and one weight pattern hides the worst case.
     - Serious
     - The sequencer does not register x. The standby bench takes the worst of
       all-0, all-15 and random weights.
     - standby bench at ff, 1.32 V, 125 C.
     - Met without the sequencer, 4.81 uA on the extracted array
       (CI run of 78b9e75). The sequencer's netlist is not in the bench yet.
   * - 5
     - A sum arc of half its real length puts the longest route at 4.25 ns
       at 1x sizing.
     - Serious
     - Full polarity alternation, product drivers on bits 1 and 3, carry core
       at most 2x the sum core.
     - full adder arcs at ss (-40 C, 125 C) and fs; mac bench with the longest
       sensitised pair.
     - Met, 2.88 ns at ss and -40 C on the extracted array (CI run of 78b9e75),
       after thirteen sizings (design notes). Over ten mismatch samples the
       worst is 3.00 ns (``make mac-mismatch``).
   * - 6
     - A 3x carry core costs 7.6 to 8.1 pJ against 6 pJ.
     - Serious
     - Carry core capped at 2x, speed from polarity and short wires.
     - energy bench, rerun with the mac bench after each adder resize.
     - Met at tt, 3.49 pJ on the extracted array (CI run of 78b9e75).
   * - 7
     - The kit's slow corner is hot while the locked ss corner is cold.
     - Minor
     - MAC delay at -40 C and 125 C at every corner.
     - mac_delay row; crossing runs outside CI.
     - Row runs at both temperatures. ``make crossings`` ran each block's
       shortest bench at nine crossings on the schematic, ss at 1.08 V and
       125 C among them, and every run met its row (design notes).
   * - 8
     - An 80 ns whole-column run with a 1 ps step exceeds the CI limit.
     - Minor
     - Weights preloaded by ``.ic``, one column deck with two runs, step of
       10 ps or more.
     - column deck timed at ss; CPU time of every bench printed in CI.
     - Column deck takes at most 422 CPU seconds a corner on the extracted
       array (CI run of 78b9e75). CI prints each bench's CPU time.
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
     - Met, read access 1.96 ns at ss on the extracted array (CI run of 78b9e75).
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
     - Met, 0.35 ns at ss, both directions, on the extracted cell (CI run of 78b9e75).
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
     - Met. Worst mean less four worst sigma is 130 mV on the extracted
       cell (CI run of 78b9e75).
   * - 15
     - The sequencer's launch (clock tree, counter, select buffer,
       multiplexer and idle gate) takes 1.47 ns with the 5 % derate against
       a 1.0 ns budget at a 5 ns period, the 12-bit accumulate with its setup
       misses its 1.0 ns too, and a binary counter pulses every col_in
       between bits 2 and 1.
     - Serious
     - First a 6.5 ns period with a Gray-coded bit counter and col_in not
       registered. Since the sleep mode, col_in leaves sixteen flip-flops
       and col_mac is captured in eight before the accumulate, at 4.4 ns.
     - flow rows at slow and fast with the 5 % derate; sequencer bench case
       that checks col_in changes once per bit.
     - Met at 4.4 ns: launch 0.686 ns and capture -0.100 ns at slow, no
       violation and no negative slack at slow and fast (flow bench), and
       the sequencer bench passes.
   * - 16
     - The standby row is the IP's, the column and the sequencer together.
       The column leaks 4.93 uA and a sequencer of 16 kit flip-flops with its
       gates adds 1.5 to 4.7 uA, and a bench with the SRAM port's inputs held
       low only misses the inputs-high state.
     - Serious
     - The standby bench takes the whole IP with the sequencer's routed
       netlist on the kit's standard-cell transistor netlists and the port's
       inputs held both low and high. Three recorded attempts (fewest
       flip-flops and gates, column devices off in standby and off the MAC
       path, a footer on the tree) come before the row may be called out of
       reach.
     - standby bench at ff, 1.32 V, 125 C.
     - Attempt 1 (bitcell pull-downs and access devices) brought the column
       alone from 4.93 to 4.82 uA on the schematic (design notes), and the
       extracted array gives 4.81 uA. With the sequencer and the inputs-high
       state in the bench the IP leaked 10.37 uA. The sleep mode (header,
       footer and clamps) took the IP to 3.10 uA at ff (CI run of 063b858) at ff.
   * - 17
     - A gdstk reference carries no instance name, so the extraction names
       the cells in file order and unlabelled Q and QB get names from their
       coordinates. The benches' preloads then miss, the runs start from the
       operating point, and run 1 of the column bench (every weight 15)
       cannot see a permuted mapping.
     - Serious
     - Property 61 of each reference holds the schematic name (xr0b0 to
       xr15b3), the drawn cell labels Q and QB, and run 1 of the column bench
       preloads a different weight in every row and checks the MAC of eight
       active rows and of all rows. A run whose log shows an ``.ic`` on a
       missing node is refused by the sign-off command, so the row fails.
     - column, mac, read and port benches on the extracted array.
     - Met. Function, MAC delay and read access ran on the extracted array
       at every corner with 0 wrong bits (CI run of 78b9e75). No own log check was
       written, because the sign-off command makes that check.
   * - 18
     - A signed agreement lets a model at 2.17 ns pass against 2.90 ns on
       the transistors, an error window of T less the capture setup ignores
       the sequencer's launch, and a hard-coded pair compares the wrong
       figure once another pair becomes the worst.
     - Serious
     - agreement_pct is the absolute difference over the transistor figure,
       the window subtracts launch and capture from the flow's slow figures,
       and the model bench finds the worst pair by its own search.
     - model tests at 0.8 and 1.2 times the transistor figure in both
       orders; model bench at every corner.
     - Not built.
   * - 19
     - The first run held 9,300 CPU seconds, and the model row and its fault
       at about 3 minutes a run, with the extracted array, the analog
       configurations and the flow, pass the 11,000 s that keeps CI inside
       120 minutes on 2 cores.
     - Serious
     - The read bench stops after the timed read, and its writes and checks
       run once a corner in the port bench. The model bench's transistor
       half is one pair with eight saved outputs.
     - CPU report that CI prints.
     - ``make test`` took 7,402 CPU seconds over all its processes and
       1,216 s on 8 cores (CI run of 78b9e75), before the model and the flow join it.
   * - A1
     - Predecoders swapped at the wordline drivers pass benches that write
       only rows whose address halves are equal.
     - Serious
     - The column bench writes and reads rows 1, 6, 11 and 12 and runs a MAC
       in which those rows are active. The decoder netlist is evaluated for
       all 16 addresses.
     - column bench; ``tests/test_decoder.py``.
     - Column bench met at every corner (CI run of 78b9e75). Test passes.
   * - A2
     - A net that glitches and returns to its old value has no arrival in a
       one-arrival timing model (weights 8, 7, 1, MAC 8 before and after).
     - Serious
     - The tree evaluation is event-driven and keeps every transition, so
       the last one sets the settle time.
     - ``tests/test_tree_timing.py`` (the 8 to 8 pair settles at 2.12 ns in
       unit delays).
     - Test passes. The transistor run of this pair waits for the model.
   * - A3
     - WE asserted with start launches activation bit 3 while a wordline
       rises, and the first partial sum (weight 8) is captured wrong at ss.
     - Serious
     - WE must be low at the edge that samples start, as well as while busy
       is high. The rule goes into the port table and the datasheet.
     - sequencer bench case.
     - Built. The sequencer bench drives a write on the start edge, which
       the column model flags, and passes.
   * - 20
     - A wake bench that never sleeps. At ss and -40 C the switched domains
       leak about 70,000 times less than at ff and 125 C, so after a short
       simulated sleep VDDS and VSST have hardly moved and the wake time
       measures nothing, while a sequencer that is still powered and in
       reset holds its outputs low, so a missing clamp passes. Waking from
       a real sleep discharges the VSST decoupling through the footer into
       the VSS that the bitcells share, and the footer's gate needs a driver
       that the block's pins cannot power.
     - Serious
     - The wake bench starts asleep with VDDS and VSST set by ``.ic`` to the
       levels that the standby bench settles to at ff, 1.32 V and 125 C, and
       the sequencer unpowered. tree_footer has a VDD pin and a gate driver
       that turns the footer on over about 1 ns.
     - wake bench at every corner (rows wake_function and wake_time), and
       the planted sleep fault.
     - Met. The wake bench gave 4.09 to 6.07 ns and 0 wrong bits at every
       corner, with a peak current of 26.3 mA at ff (CI run of 063b858), and
       the planted footer fault gave 99 ns (not settled) in the same run's
       fault check at ff. A missing clamp is not caught, because the
       sequencer's outputs sit at the 12 to 15 mV of the collapsed VDDS
       with or without it.
   * - 21
     - The header's drop. A header of about 70 um of 0.2 um PMOS is about
       50 ohm at ss and -40 C, and 40 flip-flops switching on a clock edge
       draw 1 to 1.5 pC in a few hundred ps, so VDDS sags by 0.1 to 0.3 V
       as col_in launches and col_mac is captured, while the flow times the
       sequencer from the 1.08 V Liberty.
     - Serious
     - A budget of 30 mV for the drop at ss, met by PMOS decoupling of about
       20 pF on VDDS and a 70 um header. One MAC's clock edges run on the
       routed netlist through the header and beside a copy on a direct
       supply, and the measured slowdown goes into the flow's derate.
     - ``make header-drop`` (ss at -40 C and 125 C, fs), recorded in the
       design notes.
     - Met. The first cut (70 um, 20 pF) dropped 50.6 mV on the registered
       sequencer, and 140 um with 40 pF dropped 26.0 mV at ss, -40 C but
       30.3 mV at ss, 125 C and 31.6 mV at fs. 170 um with 40 pF drops 23.2,
       27.2 and 28.6 mV and slows the launch by at most 2.82 %, which the
       SDC now adds to the derate in place of its 5 % budget. It is not a CI
       row.
   * - 22
     - CPU of the macro and its self-test. The run held 10,227 of its
       11,000 CPU seconds, a four-column function run costs about 1,600 s a
       corner, and a full March C- on transistors 8,000 to 15,000 s, twice
       with its planted fault.
     - Serious
     - Every new deck is timed once at ss before it lands and goes into the
       CPU table. The macro's deck uses the column deck's short pattern, the
       fault classes run in Icarus, and the full March on transistors is a
       make target whose result is recorded.
     - CPU report that CI prints.
     - For this part: the wake bench was timed at every corner before it
       landed (213 to 413 CPU s), the column bench went from about 600 to
       about 200 to 480 s a corner, and the planted footer fault reruns one
       corner. ``make test`` took 10,724 CPU seconds (CI run of 063b858).
       After rows 25 to 28 the footer fault reruns the entry bench (196 s)
       in place of a wake, and ``make test`` took 27,848 CPU seconds (CI run
       of 0311d9b) on a slower machine, on which the unchanged decks took
       2.78 times as long as in 063b858's run: over the budget as measured
       here, about 10,000 s once divided by that factor (an estimate). The
       macro and its self-test are not built.
   * - 25
     - The planted footer fault feeds the footer's gate driver from VSST. From
       an awake IP, where VSST sits at VSS, the driver holds the footer on,
       SLEEP is ignored and the tree is never gated (about 5.4 uA asleep at
       ff, estimate). The wake bench failed it only because its ``.ic``
       starts VSST high, a state the faulted circuit never reaches.
     - Serious
     - The entry into sleep runs in CI at ff as the row sleep_entry, from the
       awake IP's own operating point: the footer's gate falls, the header's
       gate rises, VSST and VDDS leave their 5 % bands, the clamped outputs
       stay low and rows 3 and 14 keep their weights. The fault is aimed at
       that row, and its patch says what the slip does from an awake state.
     - Row sleep_entry and ``tests/faults/footer_driver_input.patch``.
     - Met at ff (CI run of 0311d9b): 0 wrong bits, VSST out of its band
       169.5 ns and VDDS 258.3 ns after SLEEP, at most 0.14 mA drawn. The
       fault check applied the patch to a copy and the row failed with 2
       wrong bits (the footer's gate still high at 12 ns, VSST still in its
       band at 399 ns). The entry bench was run at ff only, where leakage
       moves the rails within the run.
   * - 26
     - Inrush on waking. The header's gate was SLEEP itself, so refilling
       the 40 pF on VDDS followed SLEEP's edge: 26.3 mA at ff and 125 C and
       31.7 mA at ff and -40 C, through the VSS that the bitcells share.
     - Serious
     - A gate driver in sleep_header (an inverter, then a stage whose
       pull-down is two minimum NMOS in series) ramps the header's gate over
       several ns. Project rows bound the peak supply current while waking
       at 16 mA at every corner and at ff with -40 C, with the wake time
       still within 20 ns.
     - Rows wake_peak_current, wake_peak_current_cold and wake_time.
     - Met at every corner and at ff with -40 C (CI run of 0311d9b): peak
       13.27 mA at ff and -40 C, 11.26 mA at ff, 8.03 mA at tt, 6.19 mA at
       sf, 5.41 mA at fs and 5.17 mA at ss, with SLEEP falling in 50 ps
       behind 1 kOhm and two bench inverters. Wake time 6.88 ns (ff, -40 C)
       to 13.79 ns (ss). No other SLEEP edge was run.
   * - 27
     - The header's drop was run at ss and -40 C only (26.0 mV), while a
       PMOS switch is weakest hot: 30.3 mV at ss and 125 C and 31.6 mV at fs,
       over the 30 mV budget. The flow's MAC budget was the nominal pair,
       while mismatch takes it to 3.70 ns.
     - Minor
     - ``make header-drop`` runs ss at both temperatures and fs. The header
       is 170 um. The SDC takes the worst measured slowdown (2.82 %) and the
       worst of ten mismatch samples of the mac bench's pair (3.70 ns).
     - ``make header-drop`` and ``make mac-mismatch``, recorded in the
       design notes, and the flow rows.
     - Met outside CI. 170 um with 40 pF drops 23.2 mV (ss, -40 C), 27.2 mV
       (ss, 125 C) and 28.6 mV (fs), with a launch slowdown of 2.82, 2.59
       and 2.37 %. The ten mismatch samples span 3.602 to 3.699 ns. The flow
       at 4.4 ns, with a late derate of 1.0782 and a 3.70 ns MAC budget,
       gives setup slack 0.052 ns at slow and 0.033 ns at fast, hold slack
       0.284 and 0.115 ns and no violation (CI run of 0311d9b, flow row);
       at 4.3 ns it misses by 0.007 and 0.008 ns (scratch run).
   * - 28
     - The clamps released with SLEEP's fall, before the sequencer's reset
       held its outputs, and result8 rose to 365 mV at tt (busy 340 mV)
       while VDDS came up. No check read that window, and with rst_n low
       before SLEEP the reset alone kept the outputs low in the checked
       instants, so no bench could fail a missing clamp.
     - Serious
     - clamp_control drives every clamp's gate high while SLEEP is high or
       rst_n is low, so the outputs stay clamped until the reset is
       released. A check in ``benches/measure.py`` takes the highest clamped
       output from SLEEP's fall to rst_n's rise, against 10 % of VDD.
     - Row wake_clamp_window at every corner.
     - Met at every corner (CI run of 0311d9b): the highest clamped output
       in the window is 1.14 % (tt), 1.03 % (ss), 0.85 % (ff), 1.34 % (sf)
       and 0.92 % (fs) of VDD. A scratch copy with the clamps on SLEEP alone
       gave 30.38 % at tt, which the row fails. No clamp fault is planted
       against the row.
   * - 29
     - The sign-off's time budget does not close. The run of 5e09e66 kept
       6.4 of 8 cores busy (27,456 CPU s in 71 minutes), the one measured
       lever (the maximum step) cut one deck by 26 %, and the budget needs
       the decks, the model bench and the faults cut by more than half.
     - Serious
     - The budget is stated as CPU and wall time on the CI class (14,000 CPU
       s and 40 minutes for the column, no run over 15 minutes). Each long
       deck got a target and a lever before the cuts: operating points from
       the logic levels the deck knows, windows of the settle plus 1.5 times
       the row's limit, step limits where a figure holds, and KLU. The model
       bench times no extra pair. Every change was run at one corner before
       and after.
     - The per-bench table of ``.ci/run`` (``benches/cpu_report.py``, now
       with the model bench's decks and each planted fault, and the energy
       deck's time as the machine's speed reference), and ``.ci/run`` on
       fresh clones of 5e09e66 and 75ff732 on one machine.
     - Not met. On one machine ``make test`` took 11,816 CPU s for 5e09e66
       and 7,431 CPU s for 75ff732 (1,830 and 1,143 s of wall time), which
       is about 17,300 CPU s and 44 minutes on the CI class (an estimate
       from the ratio of 5e09e66's two runs). The longest run fell from
       615 s to 163 s. Every row, corner, sample and fault ran as before,
       and the same rows were met and missed, with figures within 1 % of
       their limits of the earlier run. sign_off_cpu stands in
       ``signoff/pending``.

Rows that do not apply
----------------------

The column holds no feedback amplifier and no self-biased block. The sense
amplifier is a clocked latch that is reset in every cycle, and every other
block is static CMOS logic or a precharged bitline. The specification's
stability and start-up rows therefore do not apply, and no bench is kept for
them. The column uses no resistor or capacitor device of the kit, so there is
no crossing of passives against transistors either.
