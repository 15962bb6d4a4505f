MAC delay of the column's compute path
.csparam vsup={vdd}
.include $ROOT/benches/compute_fixture.sp

* Run 1 holds weight 15 in every row and moves every input 0 -> 1 -> 0 at 2 ns
* and 8 ns.
* Run 2 holds the longest sensitised pair of tests/cases/mac_longest_pair.txt
* (unit-delay search of the tree), whose MAC goes from 64 to 111.

.tran 10p 14n
.save v(in0) v(in1) v(mac0) v(mac1) v(mac2) v(mac3) v(mac4) v(mac5) v(mac6) v(mac7)

.control
set wr_singlescale
set wr_vecnames
let half = vsup/2
echo "vdd $&vsup" > checks.txt

* run 1: 0 -> 240 -> 0 with weight 15 everywhere
run
rusage time
meas tran rise_edge when v(in0)=$&half rise=1 td=1.5n
meas tran fall_edge when v(in0)=$&half fall=1 td=1.5n
wrdata full.txt v(mac0) v(mac1) v(mac2) v(mac3) v(mac4) v(mac5) v(mac6) v(mac7)
echo "sample full.txt mac 1.9e-9 0" >> checks.txt
echo "settle full.txt mac $&rise_edge 7.9e-9 240" >> checks.txt
echo "settle full.txt mac $&fall_edge 14e-9 0" >> checks.txt

* run 2: the longest sensitised pair
alterparam weight0=14
alterparam weight1=13
alterparam weight2=1
alterparam weight3=5
alterparam weight4=10
alterparam weight5=4
alterparam weight6=11
alterparam weight7=0
alterparam weight8=5
alterparam weight9=11
alterparam weight10=9
alterparam weight11=8
alterparam weight12=9
alterparam weight13=15
alterparam weight14=13
alterparam weight15=8
alterparam in_start0=1
alterparam in_start1=0
alterparam in_start2=0
alterparam in_start3=1
alterparam in_start4=1
alterparam in_start5=0
alterparam in_start6=1
alterparam in_start7=0
alterparam in_start8=0
alterparam in_start9=0
alterparam in_start10=0
alterparam in_start11=0
alterparam in_start12=1
alterparam in_start13=1
alterparam in_start14=0
alterparam in_start15=0
alterparam in_mid0=1
alterparam in_mid1=1
alterparam in_mid2=1
alterparam in_mid3=1
alterparam in_mid4=0
alterparam in_mid5=1
alterparam in_mid6=1
alterparam in_mid7=0
alterparam in_mid8=1
alterparam in_mid9=1
alterparam in_mid10=1
alterparam in_mid11=1
alterparam in_mid12=1
alterparam in_mid13=0
alterparam in_mid14=1
alterparam in_mid15=1
alterparam in_end0=1
alterparam in_end1=1
alterparam in_end2=1
alterparam in_end3=1
alterparam in_end4=0
alterparam in_end5=1
alterparam in_end6=1
alterparam in_end7=0
alterparam in_end8=1
alterparam in_end9=1
alterparam in_end10=1
alterparam in_end11=1
alterparam in_end12=1
alterparam in_end13=0
alterparam in_end14=1
alterparam in_end15=1
reset

* stop once the pair's window has closed
tran 10p 8n
rusage time
* row 1 moves 0 -> 1 in this pair, so its pin marks the input edge
meas tran pair_edge when v(in1)=$&half rise=1 td=1.5n
wrdata pair.txt v(mac0) v(mac1) v(mac2) v(mac3) v(mac4) v(mac5) v(mac6) v(mac7)
echo "sample pair.txt mac 1.9e-9 64" >> checks.txt
echo "settle pair.txt mac $&pair_edge 7.9e-9 111" >> checks.txt
.endc
.end
