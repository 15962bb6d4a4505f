* Step and worst pair on either adder tree
.csparam vsup={vdd}
.tran 10p 14n

.control
set wr_singlescale
set wr_vecnames
echo "vdd $&vsup" > tree_checks.txt
save v(in0) v(mac0) v(mac1) v(mac2) v(mac3) v(mac4) v(mac5) v(mac6) v(mac7) $sums

* run 1: 0 -> 240 with weight 15 everywhere
* Every input stays high to the end, so a slow tree still settles inside the window.
alterparam in_end0=1
alterparam in_end1=1
alterparam in_end2=1
alterparam in_end3=1
alterparam in_end4=1
alterparam in_end5=1
alterparam in_end6=1
alterparam in_end7=1
alterparam in_end8=1
alterparam in_end9=1
alterparam in_end10=1
alterparam in_end11=1
alterparam in_end12=1
alterparam in_end13=1
alterparam in_end14=1
alterparam in_end15=1
reset
run
rusage time
wrdata step.txt v(in0) v(mac0) v(mac1) v(mac2) v(mac3) v(mac4) v(mac5) v(mac6) v(mac7)
wrdata step_sums.txt $sums
echo "run step step.txt step_sums.txt 1.9e-9 0 13.9e-9 240" >> tree_checks.txt

* run 2: the mac bench's worst pair, 97 -> 63
* The pair's first vector is applied at 2 ns from all inputs low, and the pair's edge
* comes at 8 ns. The transmission-gate tree finds no operating point in the first
* vector (gmin and source stepping fail at ss and tt), so both trees start from the
* all-low operating point of run 1.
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
alterparam in_start1=0
alterparam in_start2=0
alterparam in_start3=0
alterparam in_start4=0
alterparam in_start5=0
alterparam in_start6=0
alterparam in_start7=0
alterparam in_start8=0
alterparam in_start9=0
alterparam in_start10=0
alterparam in_start11=0
alterparam in_start12=0
alterparam in_start13=0
alterparam in_start14=0
alterparam in_start15=0
alterparam in_mid0=0
alterparam in_mid1=1
alterparam in_mid2=0
alterparam in_mid3=1
alterparam in_mid4=1
alterparam in_mid5=1
alterparam in_mid6=1
alterparam in_mid7=0
alterparam in_mid8=0
alterparam in_mid9=1
alterparam in_mid10=1
alterparam in_mid11=1
alterparam in_mid12=1
alterparam in_mid13=0
alterparam in_mid14=0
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
tran 10p 20n
rusage time
wrdata pair.txt v(in0) v(mac0) v(mac1) v(mac2) v(mac3) v(mac4) v(mac5) v(mac6) v(mac7)
wrdata pair_sums.txt $sums
echo "run pair pair.txt pair_sums.txt 7.9e-9 97 19.9e-9 63" >> tree_checks.txt
.endc
