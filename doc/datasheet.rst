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

CHARACTERISTICS_TABLE
