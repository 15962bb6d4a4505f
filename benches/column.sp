Whole column: weights, read back and MAC
.csparam vsup={vdd}
.include $ROOT/benches/column_fixture.sp

* Run 1 preloads a pattern with a different weight in every row by .ic and
* checks the all-zero MAC, then the MAC of eight active rows, then the all-ones
* MAC. The rows differ, so a permuted mapping of preloaded cells moves the sums.
* The all-ones MAC of weight 15 everywhere (240) is the mac bench's first run.
* Run 2 preloads a fixed random pattern with rows 1, 6, 11 and 12
* inverted, writes their true values, reads them back and checks a MAC in which
* those four rows are active. Their high and low address halves differ, so a
* swap of the predecoders sends the writes elsewhere and moves the sum.

.param sram_on=0 in_edge=2n in_rest=5.5n
.param in_level0=1 in_level1=1 in_level2=1 in_level3=1 in_level4=1 in_level5=1 in_level6=1 in_level7=1 in_level8=1 in_level9=1 in_level10=1 in_level11=1 in_level12=1 in_level13=1 in_level14=1 in_level15=1

* clock eight cycles of 5 ns in run 2 only
v_clk s_clk 0 pwl(0n 0 2n 0 2.05n {vdd*sram_on*1} 4.5n {vdd*sram_on*1} 4.55n 0 7n 0 7.05n {vdd*sram_on*1} 9.5n {vdd*sram_on*1} 9.55n 0 12n 0 12.05n {vdd*sram_on*1} 14.5n {vdd*sram_on*1} 14.55n 0 17n 0 17.05n {vdd*sram_on*1} 19.5n {vdd*sram_on*1} 19.55n 0 22n 0 22.05n {vdd*sram_on*1} 24.5n {vdd*sram_on*1} 24.55n 0 27n 0 27.05n {vdd*sram_on*1} 29.5n {vdd*sram_on*1} 29.55n 0 32n 0 32.05n {vdd*sram_on*1} 34.5n {vdd*sram_on*1} 34.55n 0 37n 0 37.05n {vdd*sram_on*1} 39.5n {vdd*sram_on*1} 39.55n 0)

* write rows 1, 6, 11 and 12, then read them back
v_a0 s_a0 0 pwl(0n {vdd*sram_on*1} 6n {vdd*sram_on*1} 6.05n 0 11n 0 11.05n {vdd*sram_on*1} 16n {vdd*sram_on*1} 16.05n 0 21n 0 21.05n {vdd*sram_on*1} 26n {vdd*sram_on*1} 26.05n 0 31n 0 31.05n {vdd*sram_on*1} 36n {vdd*sram_on*1} 36.05n 0)
v_a1 s_a1 0 pwl(0n 0 6n 0 6.05n {vdd*sram_on*1} 11n {vdd*sram_on*1} 11.05n {vdd*sram_on*1} 16n {vdd*sram_on*1} 16.05n 0 21n 0 21.05n 0 26n 0 26.05n {vdd*sram_on*1} 31n {vdd*sram_on*1} 31.05n {vdd*sram_on*1} 36n {vdd*sram_on*1} 36.05n 0)
v_a2 s_a2 0 pwl(0n 0 6n 0 6.05n {vdd*sram_on*1} 11n {vdd*sram_on*1} 11.05n 0 16n 0 16.05n {vdd*sram_on*1} 21n {vdd*sram_on*1} 21.05n 0 26n 0 26.05n {vdd*sram_on*1} 31n {vdd*sram_on*1} 31.05n 0 36n 0 36.05n {vdd*sram_on*1})
v_a3 s_a3 0 pwl(0n 0 6n 0 6.05n 0 11n 0 11.05n {vdd*sram_on*1} 16n {vdd*sram_on*1} 16.05n {vdd*sram_on*1} 21n {vdd*sram_on*1} 21.05n 0 26n 0 26.05n 0 31n 0 31.05n {vdd*sram_on*1} 36n {vdd*sram_on*1} 36.05n {vdd*sram_on*1})
v_we s_we 0 pwl(0n {vdd*sram_on*1} 6n {vdd*sram_on*1} 6.05n {vdd*sram_on*1} 11n {vdd*sram_on*1} 11.05n {vdd*sram_on*1} 16n {vdd*sram_on*1} 16.05n {vdd*sram_on*1} 21n {vdd*sram_on*1} 21.05n 0 26n 0 26.05n 0 31n 0 31.05n 0 36n 0 36.05n 0)
v_d0 s_d0 0 pwl(0n {vdd*sram_on*1} 6n {vdd*sram_on*1} 6.05n {vdd*sram_on*1} 11n {vdd*sram_on*1} 11.05n {vdd*sram_on*1} 16n {vdd*sram_on*1} 16.05n 0 21n 0 21.05n 0 26n 0 26.05n 0 31n 0 31.05n 0 36n 0 36.05n 0)
v_d1 s_d1 0 pwl(0n {vdd*sram_on*1} 6n {vdd*sram_on*1} 6.05n 0 11n 0 11.05n {vdd*sram_on*1} 16n {vdd*sram_on*1} 16.05n 0 21n 0 21.05n 0 26n 0 26.05n 0 31n 0 31.05n 0 36n 0 36.05n 0)
v_d2 s_d2 0 pwl(0n 0 6n 0 6.05n {vdd*sram_on*1} 11n {vdd*sram_on*1} 11.05n 0 16n 0 16.05n {vdd*sram_on*1} 21n {vdd*sram_on*1} 21.05n 0 26n 0 26.05n 0 31n 0 31.05n 0 36n 0 36.05n 0)
v_d3 s_d3 0 pwl(0n 0 6n 0 6.05n 0 11n 0 11.05n {vdd*sram_on*1} 16n {vdd*sram_on*1} 16.05n 0 21n 0 21.05n 0 26n 0 26.05n 0 31n 0 31.05n 0 36n 0 36.05n 0)

* raise the active rows at in_edge and every other row at in_rest
v_in0 s_in0 0 pwl(0 0 {in_edge} 0 {in_edge+50p} {vdd*in_level0} {in_rest} {vdd*in_level0} {in_rest+50p} {vdd})
v_in1 s_in1 0 pwl(0 0 {in_edge} 0 {in_edge+50p} {vdd*in_level1} {in_rest} {vdd*in_level1} {in_rest+50p} {vdd})
v_in2 s_in2 0 pwl(0 0 {in_edge} 0 {in_edge+50p} {vdd*in_level2} {in_rest} {vdd*in_level2} {in_rest+50p} {vdd})
v_in3 s_in3 0 pwl(0 0 {in_edge} 0 {in_edge+50p} {vdd*in_level3} {in_rest} {vdd*in_level3} {in_rest+50p} {vdd})
v_in4 s_in4 0 pwl(0 0 {in_edge} 0 {in_edge+50p} {vdd*in_level4} {in_rest} {vdd*in_level4} {in_rest+50p} {vdd})
v_in5 s_in5 0 pwl(0 0 {in_edge} 0 {in_edge+50p} {vdd*in_level5} {in_rest} {vdd*in_level5} {in_rest+50p} {vdd})
v_in6 s_in6 0 pwl(0 0 {in_edge} 0 {in_edge+50p} {vdd*in_level6} {in_rest} {vdd*in_level6} {in_rest+50p} {vdd})
v_in7 s_in7 0 pwl(0 0 {in_edge} 0 {in_edge+50p} {vdd*in_level7} {in_rest} {vdd*in_level7} {in_rest+50p} {vdd})
v_in8 s_in8 0 pwl(0 0 {in_edge} 0 {in_edge+50p} {vdd*in_level8} {in_rest} {vdd*in_level8} {in_rest+50p} {vdd})
v_in9 s_in9 0 pwl(0 0 {in_edge} 0 {in_edge+50p} {vdd*in_level9} {in_rest} {vdd*in_level9} {in_rest+50p} {vdd})
v_in10 s_in10 0 pwl(0 0 {in_edge} 0 {in_edge+50p} {vdd*in_level10} {in_rest} {vdd*in_level10} {in_rest+50p} {vdd})
v_in11 s_in11 0 pwl(0 0 {in_edge} 0 {in_edge+50p} {vdd*in_level11} {in_rest} {vdd*in_level11} {in_rest+50p} {vdd})
v_in12 s_in12 0 pwl(0 0 {in_edge} 0 {in_edge+50p} {vdd*in_level12} {in_rest} {vdd*in_level12} {in_rest+50p} {vdd})
v_in13 s_in13 0 pwl(0 0 {in_edge} 0 {in_edge+50p} {vdd*in_level13} {in_rest} {vdd*in_level13} {in_rest+50p} {vdd})
v_in14 s_in14 0 pwl(0 0 {in_edge} 0 {in_edge+50p} {vdd*in_level14} {in_rest} {vdd*in_level14} {in_rest+50p} {vdd})
v_in15 s_in15 0 pwl(0 0 {in_edge} 0 {in_edge+50p} {vdd*in_level15} {in_rest} {vdd*in_level15} {in_rest+50p} {vdd})

.control
set wr_singlescale
set wr_vecnames
echo "vdd $&vsup" > checks.txt

* run 1: all-zero, eight rows, then all-ones
alterparam weight0=3
alterparam weight1=12
alterparam weight2=5
alterparam weight3=10
alterparam weight4=6
alterparam weight5=9
alterparam weight6=14
alterparam weight7=1
alterparam weight8=7
alterparam weight9=8
alterparam weight10=13
alterparam weight11=2
alterparam weight12=11
alterparam weight13=4
alterparam weight14=0
alterparam weight15=15
alterparam in_level0=1
alterparam in_level1=0
alterparam in_level2=1
alterparam in_level3=1
alterparam in_level4=0
alterparam in_level5=1
alterparam in_level6=0
alterparam in_level7=0
alterparam in_level8=1
alterparam in_level9=1
alterparam in_level10=0
alterparam in_level11=0
alterparam in_level12=1
alterparam in_level13=0
alterparam in_level14=1
alterparam in_level15=0
reset
save v(mac0) v(mac1) v(mac2) v(mac3) v(mac4) v(mac5) v(mac6) v(mac7)
tran 100p 9n
rusage time
wrdata full.txt v(mac0) v(mac1) v(mac2) v(mac3) v(mac4) v(mac5) v(mac6) v(mac7)
echo "sample full.txt mac 1.9e-9 0" >> checks.txt
echo "sample full.txt mac 5.4e-9 53" >> checks.txt
echo "sample full.txt mac 8.9e-9 120" >> checks.txt

* run 2: the fixed random pattern
alterparam weight0=9
alterparam weight1=12
alterparam weight2=14
alterparam weight3=7
alterparam weight4=0
alterparam weight5=12
alterparam weight6=10
alterparam weight7=10
alterparam weight8=15
alterparam weight9=6
alterparam weight10=1
alterparam weight11=4
alterparam weight12=11
alterparam weight13=13
alterparam weight14=8
alterparam weight15=2
alterparam in_level0=1
alterparam in_level1=1
alterparam in_level2=0
alterparam in_level3=1
alterparam in_level4=0
alterparam in_level5=0
alterparam in_level6=1
alterparam in_level7=0
alterparam in_level8=1
alterparam in_level9=0
alterparam in_level10=0
alterparam in_level11=1
alterparam in_level12=1
alterparam in_level13=0
alterparam in_level14=1
alterparam in_level15=0
alterparam sram_on=1
alterparam in_edge=42n
alterparam in_rest=99n
reset
save v(mac0) v(mac1) v(mac2) v(mac3) v(mac4) v(mac5) v(mac6) v(mac7) v(q0) v(q1) v(q2) v(q3)
tran 100p 49n
rusage time
wrdata pattern.txt v(mac0) v(mac1) v(mac2) v(mac3) v(mac4) v(mac5) v(mac6) v(mac7) v(q0) v(q1) v(q2) v(q3)
echo "sample pattern.txt mac 1.9e-9 0" >> checks.txt
echo "sample pattern.txt q 2.67e-08 3" >> checks.txt
echo "sample pattern.txt q 3.17e-08 5" >> checks.txt
echo "sample pattern.txt q 3.67e-08 11" >> checks.txt
echo "sample pattern.txt q 4.17e-08 4" >> checks.txt
echo "sample pattern.txt mac 48.9e-9 62" >> checks.txt
.endc
.end
