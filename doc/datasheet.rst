CIM column datasheet
====================

The CIM column is a digital compute-in-memory macro for IHP SG13G2 with 1.2 V
core MOS. It holds sixteen 4-bit weights and returns the exact sum of their
products with sixteen 1-bit activations, 0 to 240, on eight outputs. The sum is
formed by a tree of 71 identical 28T mirror full adders, which restore the
logic level at every stage. An SRAM port writes and reads the weights one row
at a time.

Every figure below is from the schematic (hand-written SPICE with estimated
wire loads and junction areas). No layout has been drawn, so no figure is from
an extracted netlist yet. The run that made each figure is named in the table.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Minimum
     - Typical
     - Maximum
   * - Supply VDD
     - 1.08 V
     - 1.2 V
     - 1.32 V
   * - Junction temperature
     - -40 C
     - 27 C
     - 125 C

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - core supply and ground
   * - IN0 to IN15
     - input
     - activation bit of row r
   * - MAC0 to MAC7
     - output
     - sum over r of IN_r times W_r, 0 to 240, MAC0 the least significant bit
   * - CLK
     - input
     - SRAM clock. A, WE and D are registered on the rising edge. High is the
       access, low precharges the bitlines
   * - A0 to A3
     - input
     - row address, A0 the least significant bit
   * - WE
     - input
     - 1 writes D into row A, 0 reads row A
   * - D0 to D3
     - input
     - weight bits to write, D0 the least significant bit
   * - Q0 to Q3
     - output
     - weight bits read, held until the next read

Operation
---------

The MAC path has no clock. An IN edge passes the row's input driver, the NOR
gates of that row and the adder tree. MAC is valid one MAC delay after the last
IN edge, or after the write that changed a weight, whichever is later.

An SRAM access takes one clock cycle. The rising edge of CLK registers A, WE
and D. Inside the column, precharge turns off before the wordline rises, a
write drives the bitlines only while the wordline is high, and a read fires
the sense amplifiers after a delay chain and latches Q. Q holds its value until
the next read. When CLK falls, the wordline, the write enable and the sense
enable fall before precharge returns. The benches run the clock at 5 ns with
a 50 % duty cycle.

A write changes MAC while CLK is high. You must not write while a MAC is being
captured. When the column is run by a bit-serial sequencer, WE must be low at
the clock edge that starts a MAC as well as for the whole MAC.

In standby you stop the clock low and hold every IN low. The bitlines stay
precharged and the weights are kept.

Characteristics
---------------

The figures come from the sign-off run in CI on a fresh clone on 2026-12-21
(``signoff run signoff/cim_column.toml``, 817 simulations, schematic), except
where another bench is named. Minimum and maximum are over the corners tt,
ss, ff, sf and fs, both ends of the temperature range where the row asks for
them, and the mismatch samples.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Condition
     - Minimum
     - Typical (tt)
     - Maximum
   * - MAC delay, input edge to last output bit settled
     - worst of 0 to 240, 240 to 0 and the longest sensitised pair
     - 1.15 ns (ff)
     - 1.79 ns
     - 2.90 ns (ss, -40 C)
   * - MAC energy, all-ones after all-zeros
     - 5 ns from the input edge, 1.2 V, 27 C
     -
     - 3.66 pJ
     -
   * - MAC energy, all-zeros after all-ones
     - energy bench, same run
     -
     - 3.10 pJ
     -
   * - Read access, CLK rising to Q latched
     - 10 mismatch samples
     - 1.08 ns (ff)
     - 1.37 ns
     - 1.95 ns (ss)
   * - Write, wordline edge to cell flip
     - 1.08 V, 50 mismatch samples, both directions
     - 0.16 ns (ff)
     - 0.23 ns
     - 0.28 ns (ss)
   * - Read static noise margin, mean
     - 1.08 V, 50 mismatch samples, -40 and 125 C
     - 173 mV (ff, 125 C)
     - 198 mV (125 C)
     - 264 mV (ss, -40 C)
   * - Read static noise margin, sigma
     - as above
     - 8.9 mV
     - 9.2 mV
     - 9.3 mV
   * - Standby leakage
     - ff, 1.32 V, 125 C, clock low, IN low, worst of three weight patterns
     -
     -
     - 4.93 uA

The sequencer that feeds the column bit-serially is not built yet, so its
leakage is not in the standby figure.

