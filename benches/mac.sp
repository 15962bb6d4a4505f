MAC delay of the column's compute path
.csparam vsup={vdd}
.include $ROOT/benches/compute_fixture.sp
.include $ROOT/benches/compute_levels.sp

* Run 1 holds weight 15 in every row and moves every input 0 -> 1 -> 0 at
* 0.5 ns and 5.3 ns.
* Run 2 holds the worst pair that the timing model's own search found at ss
* and -40 C (signoff sim signoff/cim_column.toml model --corner ss, once the
* carry-out inverter was resized), whose MAC goes from 97 to 63. It took the
* place of the unit-delay search's pair (64 to 111), which sees no hazard.

* The operating point starts from the held logic levels, so the first edge
* needs only a short lead. Each settle window closes at least 4.5 ns (1.5 times
* the 3 ns row) after the IN0 crossing, so that a late edge still lands inside
* it and fails. IN0 crosses 0.11 ns after its source at ss and -40 C, the
* slowest point (signoff sim signoff/cim_column.toml mac --corner ss --at temp=-40).
.param mid_at=0.5n end_at=5.3n

* limit the step to 20 ps
* At ss, -40 C steps of 20 ps in place of 10 ps made the three settle times 4, 13
* and 5 ps longer (2.941, 2.163 and 3.669 ns) for 35 % less CPU time, and at ff,
* 125 C the figure 8 ps longer (signoff sim signoff/cim_column.toml mac --corner ss
* --at temp=-40, and the same at ff with 125 C). 50 ps had moved it by 20 ps.
.tran 10p 10n 0 20p
.save v(in0) v(in1) v(mac0) v(mac1) v(mac2) v(mac3) v(mac4) v(mac5) v(mac6) v(mac7) v(vsst)

.control
set wr_singlescale
set wr_vecnames
let half = vsup/2
echo "vdd $&vsup" > checks.txt

* run 1: 0 -> 240 -> 0 with weight 15 everywhere
run
rusage all
meas tran rise_edge when v(in0)=$&half rise=1 td=0.3n
meas tran fall_edge when v(in0)=$&half fall=1 td=0.3n
wrdata full.txt v(mac0) v(mac1) v(mac2) v(mac3) v(mac4) v(mac5) v(mac6) v(mac7)
echo "sample full.txt mac 0.4e-9 0" >> checks.txt
echo "settle full.txt mac $&rise_edge 5.2e-9 240" >> checks.txt
echo "settle full.txt mac $&fall_edge 9.95e-9 0" >> checks.txt

* peak bounce of the tree's switched ground
meas tran vsst_peak max v(vsst) from=0.3n to=10n
let vsst_mv = vsst_peak * 1e3
echo "vsst_mv = $&vsst_mv"

* run 2: the longest sensitised pair
alterparam weight0=7
alterparam weight1=11
alterparam weight2=8
alterparam weight3=5
alterparam weight4=3
alterparam weight5=15
alterparam weight6=7
alterparam weight7=6
alterparam weight8=6
alterparam weight9=6
alterparam weight10=13
alterparam weight11=13
alterparam weight12=11
alterparam weight13=9
alterparam weight14=7
alterparam weight15=13
alterparam in_start0=0
alterparam in_start1=1
alterparam in_start2=0
alterparam in_start3=1
alterparam in_start4=1
alterparam in_start5=1
alterparam in_start6=1
alterparam in_start7=0
alterparam in_start8=0
alterparam in_start9=1
alterparam in_start10=1
alterparam in_start11=1
alterparam in_start12=1
alterparam in_start13=0
alterparam in_start14=0
alterparam in_start15=1
alterparam in_mid0=1
alterparam in_mid1=1
alterparam in_mid2=0
alterparam in_mid3=1
alterparam in_mid4=1
alterparam in_mid5=0
alterparam in_mid6=0
alterparam in_mid7=1
alterparam in_mid8=0
alterparam in_mid9=0
alterparam in_mid10=0
alterparam in_mid11=0
alterparam in_mid12=1
alterparam in_mid13=0
alterparam in_mid14=1
alterparam in_mid15=1
alterparam in_end0=1
alterparam in_end1=1
alterparam in_end2=0
alterparam in_end3=1
alterparam in_end4=1
alterparam in_end5=0
alterparam in_end6=0
alterparam in_end7=1
alterparam in_end8=0
alterparam in_end9=0
alterparam in_end10=0
alterparam in_end11=0
alterparam in_end12=1
alterparam in_end13=0
alterparam in_end14=1
alterparam in_end15=1
reset

* stop once the pair's window has closed
tran 10p 5.2n 0 20p
rusage all
* row 0 moves 0 -> 1 in this pair, so its pin marks the input edge
meas tran pair_edge when v(in0)=$&half rise=1 td=0.3n
wrdata pair.txt v(mac0) v(mac1) v(mac2) v(mac3) v(mac4) v(mac5) v(mac6) v(mac7)
echo "sample pair.txt mac 0.4e-9 97" >> checks.txt
echo "settle pair.txt mac $&pair_edge 5.15e-9 63" >> checks.txt
meas tran vsst_peak max v(vsst) from=0.3n to=5.2n
let vsst_mv = vsst_peak * 1e3
echo "vsst_mv = $&vsst_mv"
.endc
.end
