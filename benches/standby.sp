Standby leakage of the whole column
.csparam vsup={vdd}
.include $ROOT/benches/column_fixture.sp

* Clock stopped low, every input held low, bitlines precharged. Three weight
* patterns (all 0, all 15, the column bench's random pattern) each run 20 ns,
* and the mean supply current of the last 5 ns is taken, once the latches and
* the precharged bitlines have settled.

v_clk s_clk 0 0
v_a0 s_a0 0 0
v_a1 s_a1 0 0
v_a2 s_a2 0 0
v_a3 s_a3 0 0
v_we s_we 0 0
v_d0 s_d0 0 0
v_d1 s_d1 0 0
v_d2 s_d2 0 0
v_d3 s_d3 0 0
v_in0 s_in0 0 0
v_in1 s_in1 0 0
v_in2 s_in2 0 0
v_in3 s_in3 0 0
v_in4 s_in4 0 0
v_in5 s_in5 0 0
v_in6 s_in6 0 0
v_in7 s_in7 0 0
v_in8 s_in8 0 0
v_in9 s_in9 0 0
v_in10 s_in10 0 0
v_in11 s_in11 0 0
v_in12 s_in12 0 0
v_in13 s_in13 0 0
v_in14 s_in14 0 0
v_in15 s_in15 0 0

.control
echo "vdd $&vsup" > checks.txt
save i(vdd)

* run 1: weight 15 in every row (the fixture's default)
tran 50p 20n
rusage time
meas tran current avg i(vdd) from=15n to=20n
let leakage = -current * 1e6
echo "max leakage_ua $&leakage" >> checks.txt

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
tran 50p 20n
rusage time
meas tran current avg i(vdd) from=15n to=20n
let leakage = -current * 1e6
echo "max leakage_ua $&leakage" >> checks.txt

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
tran 50p 20n
rusage time
meas tran current avg i(vdd) from=15n to=20n
let leakage = -current * 1e6
echo "max leakage_ua $&leakage" >> checks.txt
.endc
.end
