Standby leakage of the IP: the column and its sequencer
.csparam vsup={vdd}
.include $ROOT/benches/column_fixture.sp
.include $ROOT/top/sequencer_netlist.sp

* Every clock is stopped low. The sequencer is reset at the start and then idle,
* so it holds col_in and with it every IN low. The other inputs of the IP (the
* SRAM port's A, WE and D and the activations x) are held all low until 6 ns
* and all high after. Each weight pattern (all 15, all 0, the column bench's
* random pattern) takes one run of 12 ns, and the mean supply current is taken
* over 4 to 6 ns and 10 to 12 ns, once the latches and the bitlines have
* settled. The operating point takes most of a run, so the two levels share one.

* hold the SRAM port
v_clk s_clk 0 0
v_a0 s_a0 0 pwl(0 0 6n 0 6.05n {vdd})
v_a1 s_a1 0 pwl(0 0 6n 0 6.05n {vdd})
v_a2 s_a2 0 pwl(0 0 6n 0 6.05n {vdd})
v_a3 s_a3 0 pwl(0 0 6n 0 6.05n {vdd})
v_we s_we 0 pwl(0 0 6n 0 6.05n {vdd})
v_d0 s_d0 0 pwl(0 0 6n 0 6.05n {vdd})
v_d1 s_d1 0 pwl(0 0 6n 0 6.05n {vdd})
v_d2 s_d2 0 pwl(0 0 6n 0 6.05n {vdd})
v_d3 s_d3 0 pwl(0 0 6n 0 6.05n {vdd})

* feed the sequencer from its own supply, to give its share
vseq vseq 0 {vdd}
v_seq_clk seq_clk 0 0
v_seq_rst seq_rst_n 0 pwl(0 0 1n 0 1.05n {vdd})
v_seq_start seq_start 0 0
v_seq_x seq_x 0 pwl(0 0 6n 0 6.05n {vdd})

* place the sequencer, its col_in into the row drivers and col_mac from the MAC outputs
xseq vseq vss seq_clk seq_rst_n seq_start seq_x seq_x seq_x seq_x seq_x seq_x seq_x seq_x seq_x
+ seq_x seq_x seq_x seq_x seq_x seq_x seq_x seq_x seq_x seq_x seq_x seq_x seq_x seq_x seq_x seq_x
+ seq_x seq_x seq_x seq_x seq_x seq_x seq_x seq_x seq_x seq_x seq_x seq_x seq_x seq_x seq_x seq_x
+ seq_x seq_x seq_x seq_x seq_x seq_x seq_x seq_x seq_x seq_x seq_x seq_x seq_x seq_x seq_x seq_x
+ seq_x seq_x seq_x seq_x seq_x seq_x seq_x s_in0 s_in1 s_in2 s_in3 s_in4 s_in5 s_in6 s_in7 s_in8
+ s_in9 s_in10 s_in11 s_in12 s_in13 s_in14 s_in15 mac0 mac1 mac2 mac3 mac4 mac5 mac6 mac7
+ seq_result0 seq_result1 seq_result2 seq_result3 seq_result4 seq_result5 seq_result6 seq_result7
+ seq_result8 seq_result9 seq_result10 seq_result11 seq_busy seq_done sequencer

.control
echo "vdd $&vsup" > checks.txt
save i(vdd) i(vseq)

* run 1: weight 15 in every row
tran 50p 12n
rusage time
meas tran column avg i(vdd) from=4n to=6n
meas tran sequencer avg i(vseq) from=4n to=6n
let column_ua = -column * 1e6
let sequencer_ua = -sequencer * 1e6
let leakage = column_ua + sequencer_ua
echo "max leakage_ua $&leakage" >> checks.txt
echo "max column_ua $&column_ua" >> checks.txt
echo "max sequencer_ua $&sequencer_ua" >> checks.txt
meas tran column avg i(vdd) from=10n to=12n
meas tran sequencer avg i(vseq) from=10n to=12n
let column_ua = -column * 1e6
let sequencer_ua = -sequencer * 1e6
let leakage = column_ua + sequencer_ua
echo "max leakage_ua $&leakage" >> checks.txt
echo "max column_ua $&column_ua" >> checks.txt
echo "max sequencer_ua $&sequencer_ua" >> checks.txt

* run 2: weight 0 in every row
alterparam weight0=0
alterparam weight1=0
alterparam weight2=0
alterparam weight3=0
alterparam weight4=0
alterparam weight5=0
alterparam weight6=0
alterparam weight7=0
alterparam weight8=0
alterparam weight9=0
alterparam weight10=0
alterparam weight11=0
alterparam weight12=0
alterparam weight13=0
alterparam weight14=0
alterparam weight15=0
reset
tran 50p 12n
rusage time
meas tran column avg i(vdd) from=4n to=6n
meas tran sequencer avg i(vseq) from=4n to=6n
let column_ua = -column * 1e6
let sequencer_ua = -sequencer * 1e6
let leakage = column_ua + sequencer_ua
echo "max leakage_ua $&leakage" >> checks.txt
echo "max column_ua $&column_ua" >> checks.txt
echo "max sequencer_ua $&sequencer_ua" >> checks.txt
meas tran column avg i(vdd) from=10n to=12n
meas tran sequencer avg i(vseq) from=10n to=12n
let column_ua = -column * 1e6
let sequencer_ua = -sequencer * 1e6
let leakage = column_ua + sequencer_ua
echo "max leakage_ua $&leakage" >> checks.txt
echo "max column_ua $&column_ua" >> checks.txt
echo "max sequencer_ua $&sequencer_ua" >> checks.txt

* run 3: the random pattern
alterparam weight0=9
alterparam weight1=3
alterparam weight2=14
alterparam weight3=7
alterparam weight4=0
alterparam weight5=12
alterparam weight6=5
alterparam weight7=10
alterparam weight8=15
alterparam weight9=6
alterparam weight10=1
alterparam weight11=11
alterparam weight12=4
alterparam weight13=13
alterparam weight14=8
alterparam weight15=2
reset
tran 50p 12n
rusage time
meas tran column avg i(vdd) from=4n to=6n
meas tran sequencer avg i(vseq) from=4n to=6n
let column_ua = -column * 1e6
let sequencer_ua = -sequencer * 1e6
let leakage = column_ua + sequencer_ua
echo "max leakage_ua $&leakage" >> checks.txt
echo "max column_ua $&column_ua" >> checks.txt
echo "max sequencer_ua $&sequencer_ua" >> checks.txt
meas tran column avg i(vdd) from=10n to=12n
meas tran sequencer avg i(vseq) from=10n to=12n
let column_ua = -column * 1e6
let sequencer_ua = -sequencer * 1e6
let leakage = column_ua + sequencer_ua
echo "max leakage_ua $&leakage" >> checks.txt
echo "max column_ua $&column_ua" >> checks.txt
echo "max sequencer_ua $&sequencer_ua" >> checks.txt
.endc
.end
