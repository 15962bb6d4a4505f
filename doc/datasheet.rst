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
A sleep mode switches off the sequencer and the adder tree and keeps every
weight.

::

    SLEEP --> header (sequencer), footer (adder tree); SLEEP or rst_n low --> clamps on IN and the outputs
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
the figures come from the CI run of commit 75ff732 (2026-12-23), that is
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
     - 4.4 ns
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
   * - SLEEP
     - input
     - high in sleep: the sequencer and the adder tree lose their supply,
       IN0 to IN15, result, busy and done are held low, the weights are kept
   * - CLAMP
     - input
     - high holds IN0 to IN15 low through the column's clamps. In the IP it
       is high while SLEEP is high or rst_n is low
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
       holds col_in low, also with the clock stopped. In the IP a low rst_n
       also keeps the clamps on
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
     - sum over r of x_r times W_r, 0 to 3600, valid from the edge that
       raises done and held until E3 of the next MAC
   * - busy
     - output
     - high from the edge that samples start (E0) until E6
   * - done
     - output
     - high for one cycle when result is valid

WE must be low at the clk edge that samples start as well as while busy is
high, because a write changes a weight, and with it MAC, during the CLK high
phase. The sequencer's testbench flags a write on the start edge.

Operation
---------

Computing
~~~~~~~~~

The MAC path has no clock. An IN edge passes the row's input driver, the NOR
gates of that row and the adder tree. MAC is valid one MAC delay after the
last IN edge, or after the write that changed a weight, whichever is later.
The NOR of each bitcell senses only the complementary storage node, so neither
computing nor an SRAM read disturbs a stored weight or the MAC.

A MAC of 4-bit activations takes six clk cycles. The edge that samples start
(E0) raises busy. col_in leaves sixteen flip-flops, takes bit 3 of every
activation at E1 and the next bit at each of the three edges after, and
returns low at E5. col_mac is captured in eight flip-flops at E2 to E5, one
edge after each bit was launched, and the accumulator adds each captured sum
one edge later (acc = 2 acc + sum). At E6 busy falls, done is high for one
cycle and result holds the sum. A new start may be sampled on the edge where
done is high.

::

    clk      _/~~\__/~~\__/~~\__/~~\__/~~\__/~~\__/~~\__
              E0    E1    E2    E3    E4    E5    E6
    start    /~~~~\__________________________________________
    busy     ___/~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~\______
    col_in   _________<bit 3 ><bit 2 ><bit 1 ><bit 0 >________
    col_mac  ____________<MAC3 ><MAC2 ><MAC1 ><MAC0 >_________
    done     _________________________________________/~~~~\_
    result   -----------------------------------------<sum >-
    WE       ___________________________________________________  low from E0 to E6

Each bit has one clk period less the sequencer's launch (clk to col_in
settled) and capture (col_mac before the capture edge) for the column to
settle. At the slow corner of the routed sequencer these are 0.668 ns and
-0.101 ns (the capture flip-flops' clock arrives after the clock port's
edge), so at 4.4 ns the column has 3.83 ns. The flow holds a launch budget
of 0.72 ns and 3.70 ns of MAC delay (the worst of ten mismatch samples of
the worst pair at ss and -40 C, with the footer) within the period, with a
derate of 0.95 early and 1.0782 late. The late derate carries 5 % and the
header's drop at a clock edge, which slows the sequencer by at most 2.82 %
(ss, -40 C).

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

Sleep
~~~~~

Standby is sleep. SLEEP high switches off the sequencer's supply (VDDS, through
a PMOS header) and the ground of the adder tree and the product drivers (VSST,
through an NMOS footer), and NMOS clamps hold IN0 to IN15, result, busy and
done low, so that no floating node of a switched domain reaches a gate that
stays powered. The bitcells, the precharge devices, the wordline drivers, the
input drivers and the SRAM port stay on VDD, so the wordlines stay low, the
bitlines stay precharged and every weight is kept.

The clamps are on while SLEEP is high or rst_n is low (clamp_control, on
VDD). With the order below they hold IN0 to IN15, result, busy and done low
from the entry into sleep until rst_n is released, including the wake time,
while the sequencer's supply is still rising. The order that holds the
outputs is: rst_n low before SLEEP rises, and rst_n high only after SLEEP has
fallen and the wake time has passed. The wake bench checks it at every
corner, with rst_n released 20.5 ns after SLEEP's fall: from SLEEP's fall to
rst_n's rise no clamped output rises above 10 % of VDD. An earlier release
of rst_n, right at the wake time, was not simulated.

The header is a 170 um PMOS whose gate is driven through its own driver on
VDD: an inverter, then a stage with a 0.3 um PMOS pull-up and a pull-down of
two minimum NMOS in series, which lowers the header's gate over a few ns
instead of at SLEEP's own edge. That bounds the current that refills the
40 pF on VDDS. The footer has a driver of its own, fed from VDD.

To enter sleep:

#. Wait for done, or for busy low.
#. Stop clk and CLK low.
#. Hold rst_n low.
#. Raise SLEEP.

To leave it:

#. Lower SLEEP, with rst_n still low and both clocks stopped.
#. Wait the wake time, 13.8 ns (ss) at the slowest corner (budget 20 ns).
#. Release rst_n. A MAC may start on the next clk edge, and an SRAM access on
   the next CLK edge.

.. list-table::
   :header-rows: 1

   * - State
     - Kept
     - Lost
   * - Sleep
     - every weight (the bitcell array and its wordlines stay on VDD)
     - the accumulator, result, busy and done (the sequencer is off and its
       outputs are clamped low), MAC0 to MAC7, Q0 to Q3

The wake time runs from SLEEP's fall until VDDS is above 95 % and VSST below
5 % of VDD. VSST settles in about 2 ns, and VDDS, which the header refills
into its 40 pF as its gate ramps down, sets the wake time: 6.9 ns at ff and
-40 C to 13.8 ns at ss. While waking, the IP draws at most 13.31 mA from VDD
(ff, 1.32 V, -40 C, where the header, its driver and the footer are
fastest; 11.38 mA at ff and 125 C), almost all of which returns through
VSS. The figure assumes SLEEP falling in 50 ps at a source behind 1 kOhm and
two bench inverters (wake bench). Two peaks of almost the same height set
it: the footer emptying VSST, about 0.75 ns after SLEEP falls at the pin,
and the header refilling VDDS, about 4.9 ns after (13.27 and 13.02 mA in the
CI run of 0311d9b). Other SLEEP edges were not simulated.

Entering sleep, VSST leaves its 5 % band 170 ns and VDDS 258 ns after
SLEEP's rise at ff and 125 C, where leakage is highest, and both keep
drifting over microseconds to the standby levels; the IP draws at most
0.14 mA on the way.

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
     - 2.25 / 2.36
     - 3.67 / 3.63
     - 1.53 / 1.68
     - 2.89 / 2.84
     - 2.98 / 2.96
     - extracted array
   * - MAC energy, all-ones after all-zeros (pJ)
     - 6
     - 3.49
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
     - 0.26
     - 0.35
     - 0.22
     - 0.32
     - 0.24
     - extracted cell, write driver enabled before the wordline
   * - Read access, CLK edge to Q latched, worst of 10 samples (ns)
     - 3
     - 1.38
     - 1.96
     - 1.10
     - 1.67
     - 1.80
     - extracted array
   * - Standby leakage of the IP asleep (uA)
     - 5
     - 
     - 
     - 3.20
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
   * - Wake from sleep, wrong bits (project row: clamps asleep, two read-backs, first partial sum)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - extracted array, routed sequencer
   * - Wake time, SLEEP low to VDDS and VSST within 5 % of their rails (ns, project row)
     - 20
     - 9.66
     - 13.79
     - 8.37 (6.88 at -40 C)
     - 12.17
     - 12.01
     - extracted array, routed sequencer
   * - Peak supply current while waking, SLEEP falling in 50 ps through 1 kOhm and two bench inverters (mA, project rows)
     - 16
     - 8.03
     - 5.07
     - 11.38 (13.31 at -40 C)
     - 6.13
     - 5.42
     - extracted array, routed sequencer
   * - Highest clamped output (IN0 to IN15, result, busy, done) from SLEEP's fall to rst_n's rise (% of VDD, project row)
     - 10
     - 1.09
     - 1.08
     - 0.83
     - 1.33
     - 0.87
     - extracted array, routed sequencer
   * - Entry into sleep from the settled awake IP, wrong bits (project row: switch gates turn, VDDS and VSST leave their 5 % bands, clamped outputs low, rows 3 and 14 kept)
     - 0
     - 
     - 
     - 0
     - 
     - 
     - extracted array, routed sequencer
   * - Model against transistors, worse of two samples (%)
     - 15
     - 17.9
     - 17.1
     - 3.0
     - 22.4
     - 6.6
     - model and extracted array
   * - Model MAC delay of its worst pair, two samples (ns)
     - 3 (fs only)
     - 2.13, 2.17
     - 3.41, 3.40
     - 1.62, 1.61
     - 2.11, 2.13
     - 2.77, 2.81
     - model

The rows that miss their limit are the MAC delay at ss and the model's
agreement at sf, tt and ss, in sample 1 each. They are listed in
``signoff/pending`` and in the design notes with their attempts. The stretch
rows (MAC delay of 2 ns at ss and -40 C, no timing error over 100,000 vectors
at 400 MHz) are missed (3.67 ns and 99,507 errors).

The write row comes from a cell bench that enables the write driver before
the wordline rises. In the port, WEN rises with the wordline, so a write
through the port flips later than that row gives.

Leakage
~~~~~~~

Leakage asleep at ff, 1.32 V and 125 C, with SLEEP high, both clocks stopped
low and rst_n low. "Low" and "high" are the levels at which A, WE, D, x and
start are held. VDDS and VSST start from the levels at which leakage settles
them (17.5 to 17.8 mV and 1.262 V). "VDD" is what stays powered (array, SRAM
port, input drivers, clamps, the clamp control and both switches' gate
drivers), "tree" the current through the footer and "sequencer" the current
through the header. The column
is the extracted array with the schematic periphery, tree and switches, the
sequencer its routed netlist on the kit's standard-cell transistor netlists
(the standby bench of the CI run named above, whose log gives each run).

.. list-table::
   :header-rows: 1

   * - Weights, inputs of the IP
     - VDD (uA)
     - Tree (uA)
     - Sequencer (uA)
     - Inputs (uA)
     - IP (uA)
   * - all 15, low
     - 2.10
     - 0.48
     - 0.54
     - 0
     - 3.12
   * - all 15, high
     - 2.17
     - 0.48
     - 0.54
     - 0.02
     - 3.20
   * - all 0, low
     - 1.43
     - 0.48
     - 0.54
     - 0
     - 2.45
   * - all 0, high
     - 1.49
     - 0.48
     - 0.54
     - 0.02
     - 2.53
   * - random, low
     - 1.77
     - 0.48
     - 0.54
     - 0
     - 2.79
   * - random, high
     - 1.83
     - 0.48
     - 0.54
     - 0.02
     - 2.87

Awake and idle, with SLEEP low, both clocks stopped, every weight 15 and the
inputs high, the IP leaks 19.8 uA in the same run. The registered sequencer
alone leaks 10.3 to 11.1 uA there, and the gate leakage of the 3600 um2 of
PMOS decoupling adds about 2 uA.

Sequencer timing
~~~~~~~~~~~~~~~~

The sequencer is synthesised and routed by the kit's stock OpenROAD flow
(``flow/run_flow.sh``) at a 4.4 ns clock, and timed in OpenSTA with the
routed parasitics, one corner at a time, with a derate of 0.95 early and
1.0782 late (5 %, and 2.82 % for the header's drop, the worst launch
slowdown of ``make header-drop``), a launch budget of 0.72 ns and a MAC
budget of 3.70 ns (the worst of ten mismatch samples of the worst pair at ss
and -40 C, ``make mac-mismatch``). Launch is the clk edge to the last col_in
bit settled, and capture is how long before the capture edge col_mac must be
stable. At 4.3 ns the flow misses setup at both corners (-0.007 and -0.008 ns,
a flow run outside CI).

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

The routed design has no violation and holds 310 cells, 41 of them
flip-flops. The testbench (200 MACs) and the reset test report no failure and
no unknown output. col_in leaves flip-flops, so it changes once a bit.

Against a transmission-gate tree
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A copy of the tree built from 14-transistor transmission-gate full adders,
whose sum and carry nodes have no path to a supply, was run on the same
compute path with ``make tg-compare`` (schematic trees, extracted array, runs
of commit c853e53). On the mac bench's pair at tt it settles in 4.44 ns
against 2.27 ns for this column's tree, 1.96 times as long, and at ss and
-40 C it ends on a wrong sum (95 in place of 63), with sums creeping at 0.3 to
0.6 V. Its slowest output edge (20 to 80 %) takes 2.1 to 5.1 ns against 0.2 to
0.6 ns here.

Timing model
~~~~~~~~~~~~

The timing model is characterised in its own bench at each corner, so its
figures follow the silicon corner. Each gate has an inertial delay: an output
edge stands only when the output then holds for longer than 0.75 times the
arc that made it. The model still predicts a MAC3 pulse for the 8/7/1 pair
(weights 8, 7 and 1, IN0 falling while IN1 and IN2 rise) that the transistors
do not show. The table gives the CI run named above (extracted array). The
agreement row is missed at sf, tt and ss in one sample each.

.. list-table::
   :header-rows: 1

   * - Corner, sample
     - Model (ns)
     - Transistors (ns)
     - Agreement (%)
   * - tt, 1 / 2
     - 2.135 / 2.168
     - 1.811 / 2.240
     - 17.9 / 3.2
   * - ss, 1 / 2
     - 3.409 / 3.400
     - 2.912 / 3.090
     - 17.1 / 10.0
   * - ff, 1 / 2
     - 1.619 / 1.607
     - 1.670 / 1.593
     - 3.0 / 0.9
   * - sf, 1 / 2
     - 2.111 / 2.133
     - 2.719 / 2.021
     - 22.4 / 5.5
   * - fs, 1 / 2
     - 2.768 / 2.808
     - 2.763 / 3.005
     - 0.2 / 6.6

At 400 MHz the clock less the launch (0.668 ns) and capture (-0.101 ns) at
slow leaves the column 1.93 ns, so the model counts 99,507 of 100,000 random
vectors as errors at ss. The column needs a period of at least 4.24 ns at ss
(3.67 ns of MAC delay with the footer, plus launch and capture) for the worst
vector pair, 4.27 ns with the worst mismatch sample's 3.70 ns, and the
sequencer is signed off at 4.4 ns.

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
     - 3.49
     - energy bench, CI run
   * - all-ones to all-zeros
     - 3.20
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
the step's energy, as if every transition cost the same. These figures were
taken before the model's gates had an inertial delay, when it passed every
pulse, so it counted more glitches than the transistors show and the
estimate is on the high side. They have not been taken again.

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
