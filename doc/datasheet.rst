CIM column datasheet
====================

The CIM column is a digital compute-in-memory macro for IHP SG13G2 with 1.2 V
core MOS. It holds sixteen 4-bit weights and multiplies them by sixteen 1-bit
activations in one combinational pass, returning the exact sum of products,
0 to 240, on eight outputs. A tree of 71 identical 28T mirror full adders
forms the sum and restores the logic level at every stage. An SRAM port
writes and reads the weights one row at a time. A bit-serial sequencer feeds
sixteen 4-bit activations to the column, most significant bit first, and
shift-accumulates the four partial sums into a 12-bit result, 0 to 3600.

::

    x[63:0] start clk rst_n       A0..A3 WE D0..D3 CLK
        |     |    |    |             |    |    |     |
    +-----------------------+    +---------------------+
    | sequencer (RTL, kit   |    | SRAM port: dff x9,  |--> Q0..Q3
    | standard cells)       |    | decoder, control,   |
    +-----------------------+    | precharge, write    |
      | col_in[15:0]   ^ col_mac | drivers, sense amps |
      v                |         +---------------------+
    IN0..IN15        MAC0..MAC7        | WL, BL, BLB
      |                |               v
    input drivers -> 16 x 4 bitcell array (6T + 4T NOR)
                       | 64 products
                       v
                     adder tree, 71 mirror full adders

Every figure in this datasheet names its source. "Extracted" means that the
bench simulated the extracted layout of the bitcell array, while the input
drivers, the adder tree and the SRAM periphery stay schematic (hand-written
SPICE with estimated wire loads and junction areas). "Routed" means the
sequencer's routed gate-level netlist on the kit's standard-cell transistor
netlists. "Model" means the Python timing model. Unless another run is named,
the figures come from the CI run of commit 55e6759 (2026-12-22), that is
``signoff run signoff/cim_column.toml`` on a fresh clone. The per-corner
figures are in that run's ``build/signoff/cim_column/spec/values.csv``.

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
   * - Sequencer clock period (clk)
     - 6.5 ns
     -
     -
   * - SRAM clock period (CLK), 50 % duty cycle
     - 5 ns
     -
     -

The sign-off corners are tt (1.2 V, 27 C), ss (1.08 V, -40 C), ff (1.32 V,
125 C), sf (1.08 V, -40 C) and fs (1.08 V, 125 C). The MAC delay is also
taken at the other end of the temperature range at every corner.

Ports
-----

The column
~~~~~~~~~~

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

Weight bit b of row r is the cell in row r, bit column b, and a stored 1 is a
weight bit of 1.

The sequencer
~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk
     - input
     - sequencer clock, rising edge
   * - rst_n
     - input
     - asynchronous reset, active low. It clears result, busy and done and
       holds col_in low, also with the clock stopped
   * - start
     - input
     - one-cycle pulse that begins a MAC. It is ignored while busy is high
   * - x[63:0]
     - input
     - activation r is x[4r+3:4r]. It must be valid at the edge that samples
       start and held while busy is high
   * - col_in[15:0]
     - output
     - to IN0 to IN15. Bit k of every activation during the bit's cycle,
       low while idle
   * - col_mac[7:0]
     - input
     - from MAC0 to MAC7
   * - result[11:0]
     - output
     - sum over r of x_r times W_r, 0 to 3600, valid while done is high and
       held until the first capture of the next MAC
   * - busy
     - output
     - high from the edge that samples start until the edge of the last
       capture
   * - done
     - output
     - high for one cycle when result is valid

WE must be low at the clk edge that samples start as well as while busy is
high. A write changes a weight, and with it MAC, during the CLK high phase, so
a write on the start edge would change the first partial sum.

Operation
---------

Computing
~~~~~~~~~

The MAC path has no clock. An IN edge passes the row's input driver, the NOR
gates of that row and the adder tree. MAC is valid one MAC delay after the
last IN edge, or after the write that changed a weight, whichever is later.
The NOR of each bitcell senses only the complementary storage node, so neither
computing nor an SRAM read disturbs a stored weight or the MAC.

A MAC of 4-bit activations takes five clk cycles. The edge that samples start
(E0) raises busy, and col_in then presents bit 3 of every activation. Each of
the next four edges captures col_mac into the accumulator (acc = 2 acc + MAC)
and moves col_in to the next bit. The bit is selected by a Gray-coded 2-bit
count, so only one select line changes at a step. After the capture of bit 0
at E4, busy falls, col_in returns low and done is high for one cycle with the
result. A new start may be sampled on the edge where done is high.

::

    clk      _/~~\__/~~\__/~~\__/~~\__/~~\__/~~\__
              E0    E1    E2    E3    E4
    start    /~~~~\________________________________
    busy     ___/~~~~~~~~~~~~~~~~~~~~~~~~~\________
    col_in   ___<bit 3 ><bit 2 ><bit 1 ><bit 0 >___
    col_mac  ______<MAC3 ><MAC2 ><MAC1 ><MAC0 >____
    done     _____________________________/~~~~\___
    result   -------------------------------<sum>--
    WE       _______________________________________  low from E0 to E4

Each bit has one clk period less the sequencer's launch (clk to col_in
settled) and capture (col_mac to the accumulator's setup) for the column to
settle. At the slow corner of the routed sequencer these are 1.462 ns and
1.513 ns, so the column has 3.525 ns. The worst MAC delay at ss, 3.63 ns,
does not fit, so the 6.5 ns period is not enough at the slow corner for the
worst vector pair. Note that the column bench's own 4-bit MAC passes at every
corner with these delays, because its activations do not hit that pair. At
every other corner the worst MAC delay (2.95 ns at fs) fits.

SRAM access
~~~~~~~~~~~

An SRAM access takes one CLK cycle. The rising edge of CLK registers A, WE
and D. Inside the column, precharge turns off before the wordline rises, a
write drives the bitlines only while the wordline is high, and a read fires
the sense amplifiers after a delay chain and latches Q. When CLK falls, the
wordline, the write enable and the sense enable fall before precharge
returns. Change A, WE and D while CLK is low.

::

    CLK      ___/~~~~~~~~\________/~~~~~~~~\________
    A, D     =X  row 1   X=========X row 0  X=======
    WE       ~~~~~~~~~~~~~\_________________________  write, then read
    WL1      _____/~~~~~~\___________________________
    WL0      ______________________/~~~~~~\_________
    Q        ===========================X  row 0  ==  access time after CLK

Standby
~~~~~~~

In standby you stop both clocks low. The sequencer then holds col_in, and so
every IN, low whatever x is. The bitlines stay precharged and the weights are
kept. The standby figure below holds the SRAM port's inputs and x all low and
all high.

Characteristics
---------------

Each row of the specification at each corner. Where a row asks for both ends
of the temperature range, the figure is the worse of -40 and 125 C. Where it
asks for mismatch samples, the figure is the worst sample (write, read access)
or the statistic that the row names.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss
     - ff
     - sf
     - fs
     - Source
   * - Function, wrong bits (column bench: writes, read-backs, idle MAC 0, 4-bit MAC of the sequencer with all rows, four rows, no row and eight rows, 12-bit result)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - extracted array, RTL sequencer through d_cosim
   * - MAC delay, worst of 0 to 240, 240 to 0 and the model's worst pair, -40 / 125 C (ns)
     - 3
     - 2.22 / 2.33
     - 3.63 / 3.59
     - 1.51 / 1.66
     - 2.85 / 2.80
     - 2.95 / 2.93
     - extracted array
   * - MAC energy, all-ones after all-zeros (pJ)
     - 6
     - 3.54
     - 
     - 
     - 
     - 
     - extracted array
   * - Read SNM at 1.08 V, worst mean over -40 and 125 C, 50 samples (mV)
     - 
     - 197
     - 224
     - 171
     - 221
     - 174
     - extracted cell
   * - Read SNM at 1.08 V, worst sigma, 50 samples (mV)
     - 
     - 10.3
     - 10.4
     - 10.2
     - 10.4
     - 10.2
     - extracted cell
   * - Read SNM, worst mean less four worst sigma (mV)
     - 60
     - 
     - 
     - 129.7
     - 
     - 
     - extracted cell
   * - Write at 1.08 V, wordline edge to flip, worst of 50 samples (ns)
     - 1
     - 0.27
     - 0.35
     - 0.22
     - 0.33
     - 0.25
     - extracted cell
   * - Read access, CLK edge to Q latched, worst of 10 samples (ns)
     - 3
     - 1.38
     - 1.96
     - 1.10
     - 1.67
     - 1.79
     - extracted array
   * - Standby leakage of the IP (uA)
     - 5
     - 
     - 
     - 10.37
     - 
     - 
     - extracted array, routed sequencer
   * - SRAM port function, wrong bits (project row)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - extracted array
   * - Model against transistors, worse of two samples (%)
     - 15
     - 3.8
     - 6.3
     - 26.3
     - 11.3
     - 11.3
     - model and extracted array
   * - Model MAC delay of its worst pair, two samples (ns)
     - 3 (fs only)
     - 2.17, 2.18
     - 3.43, 3.43
     - 1.62, 1.62
     - 2.71, 2.72
     - 2.60, 2.82
     - model

The rows that miss their limit are the MAC delay at ss, the standby leakage
and the model's agreement at ff. They are listed in ``signoff/pending`` and in
the design notes with their attempts. The stretch rows (MAC delay of 2 ns at
ss and -40 C, no timing error over 100,000 vectors at 400 MHz) are missed
(3.63 ns and 99,996 errors).

Leakage
~~~~~~~

Standby leakage at ff, 1.32 V and 125 C, with both clocks stopped low, the
sequencer reset and idle and every IN low. "Low" and "high" are the levels
at which A, WE, D and x are held. The column is the extracted array with the
schematic periphery and tree, the sequencer its routed netlist on the kit's
standard-cell transistor netlists.

.. list-table::
   :header-rows: 1

   * - Weights, inputs of the IP
     - Column (uA)
     - Sequencer (uA)
     - IP (uA)
   * - all 15, low
     - 4.93
     - 4.47
     - 9.40
   * - all 15, high
     - 5.00
     - 5.38
     - 10.37
   * - all 0, low
     - 4.26
     - 4.47
     - 8.73
   * - all 0, high
     - 4.32
     - 5.38
     - 9.70
   * - random, low
     - 4.60
     - 4.47
     - 9.07
   * - random, high
     - 4.66
     - 5.38
     - 10.04

The IP misses the specification's 5 uA by a factor of two. The sequencer's
16 flip-flops alone leak about 1.2 uA, and its multiplexers, select decode
and adder about 2 uA.

Sequencer timing
~~~~~~~~~~~~~~~~

The sequencer is synthesised and routed by the kit's stock OpenROAD flow
(``flow/run_flow.sh``) at a 6.5 ns clock, and timed in OpenSTA with the
routed parasitics, one corner at a time, with a 5 % derate. Launch is the
clk edge to the last col_in bit settled, and capture is how long before the
capture edge col_mac must be stable.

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

The routed design has no violation and holds 207 cells. The testbench
(200 MACs) and the reset test report no failure and no unknown output.

Note that synthesis maps the Gray-coded select into AOI gates on four decoded
selects, so a col_in whose two bits are both 1 can pulse low between bits in
the routed netlist. The pulse ends before the launch time above, so the
capture is not affected, but the column switches for it.

Timing model
~~~~~~~~~~~~

The timing model is characterised in its own bench at each corner, so its
figures follow the silicon corner. It is pessimistic where two inputs of one
gate move within a gate delay of each other, because it passes every pulse.
At ff, sample 2, it times a MAC6 pulse that on the transistors reaches only
0.46 V, and it predicts a MAC3 pulse for the 8/7/1 pair (weights 8, 7 and 1,
IN0 falling while IN1 and IN2 rise) that the transistors do not show.

.. list-table::
   :header-rows: 1

   * - Corner, sample
     - Model (ns)
     - Transistors (ns)
     - Agreement (%)
   * - tt, 1 / 2
     - 2.179 / 2.173
     - 2.265 / 2.212
     - 3.8 / 1.8
   * - ss, 1 / 2
     - 3.433 / 3.426
     - 3.607 / 3.655
     - 4.8 / 6.3
   * - ff, 1 / 2
     - 1.619 / 1.616
     - 1.599 / 1.280
     - 1.2 / 26.3
   * - sf, 1 / 2
     - 2.719 / 2.707
     - 2.738 / 2.433
     - 0.7 / 11.3
   * - fs, 1 / 2
     - 2.597 / 2.819
     - 2.926 / 2.935
     - 11.3 / 4.0

At 400 MHz the clock less the launch and capture above leaves the column
-0.475 ns, so the model counts 99,996 of 100,000 random vectors as errors at
ss (every vector whose MAC moves). The column needs a period of at least
6.6 ns at ss (3.63 ns of MAC delay plus launch and capture) for the worst
vector pair.

Energy
~~~~~~

Energy is VDD times the charge drawn from the column's supply over 5 ns from
each input edge, at tt, 1.2 V and 27 C, on the compute path with the
extracted array.

.. list-table::
   :header-rows: 1

   * - Transition
     - Energy (pJ)
     - Run
   * - all-zeros to all-ones, weight 15 in every row
     - 3.54
     - energy bench, CI run
   * - all-ones to all-zeros
     - 3.22
     - energy bench, CI run
   * - 4-bit MAC of the column bench: idle to bit 3 (all rows)
     - 2.51
     - ``make mac4-energy``
   * - bit 3 to bit 2 (four rows)
     - 1.94
     - ``make mac4-energy``
   * - bit 2 to bit 1 (no row)
     - 0.71
     - ``make mac4-energy``
   * - bit 1 to bit 0 (eight rows)
     - 1.34
     - ``make mac4-energy``
   * - bit 0 to idle
     - 1.23
     - ``make mac4-energy``
   * - whole 4-bit MAC
     - 7.72
     - ``make mac4-energy``

The 4-bit MAC run was made with ``make mac4-energy`` on the sources of
commit 18884dd, whose circuits are those of the CI run. Every glitch of the
tree is in these figures, because they are taken from the supply.

The glitch share comes from the timing model (``python3 model/glitch_share.py``
on the tables of the CI run's model bench at tt, sample 1). It counts every
transition of every net in each step and takes as needed one transition for
each net whose value changes. The glitch energy is estimated as that share of
the step's energy, as if every transition cost the same. The model passes
every pulse, so it counts more glitches than the transistors show (section
Timing model), and the estimate is on the high side.

.. list-table::
   :header-rows: 1

   * - Step
     - Transitions (model)
     - Needed
     - Glitch share
     - Glitch energy, estimate (pJ)
   * - idle to bit 3
     - 890
     - 182
     - 80 %
     - 2.00
   * - bit 3 to bit 2
     - 417
     - 177
     - 58 %
     - 1.12
   * - bit 2 to bit 1
     - 81
     - 69
     - 15 %
     - 0.11
   * - bit 1 to bit 0
     - 399
     - 115
     - 71 %
     - 0.95
   * - bit 0 to idle
     - 173
     - 115
     - 34 %
     - 0.41
   * - whole 4-bit MAC
     - 1960
     - 658
     - 66 %
     - 4.6 of 7.7

Rows that do not apply
----------------------

The column holds no feedback amplifier and no self-biased block. The sense
amplifier is a clocked latch that is reset in every cycle, so the
specification's stability and start-up rows do not apply. The column uses no
resistor or capacitor device of the kit, so there is no crossing of passives
against transistors. ngspice's devices are silent in a transient, and the
column is digital, so no noise figure is given.

Layout
------

The bitcell and its 16 by 4 array are drawn by ``layout/cim_layout.py``. The
cell is 4.44 by 3.51 um and the array 17.76 by 56.16 um. BL and BLB run on
Metal2, WL and INB on Metal3, and each P leaves the array on the east side,
where the adder tree is placed. The array passes the kit's DRC deck and LVS
in CI (``signoff run signoff/bitcell_array.toml``). The adder tree, the SRAM
periphery and the input drivers are not drawn.

.. image:: bitcell.png

.. image:: bitcell_array.png

Plots
-----

The plots are drawn by ``doc/plot_datasheet.py`` from the run folders of the
CI run named above.

.. image:: mac_settling.png

The all-zeros to all-ones MAC (weight 15 in every row) at ss, 1.08 V and
-40 C, extracted array.

.. image:: butterfly.png

Read butterfly curves of the drawn bitcell at 1.08 V, first mismatch sample.

.. image:: read.png

Reads of row 1 and then row 0 at ss, first mismatch sample, extracted array.
