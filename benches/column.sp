Whole column with its sequencer: weights, read back and a 4-bit MAC
.csparam vsup={vdd}
.include $ROOT/benches/column_fixture.sp

* The weights are preloaded by .ic as a fixed random pattern with rows 1, 6, 11
* and 12 inverted. The SRAM port writes their true values and reads them back.
* Their high and low address halves differ, so a swap of the predecoders sends
* the writes elsewhere and moves the sums. The sequencer's RTL runs in Icarus
* through d_cosim and drives IN0 to IN15 through bridges and real drivers. Its
* MAC starts once the writes are done and runs while the reads go on. The four
* partial sums are all rows (120), the written rows (23), no row (0) and eight
* rows (75), so the result is 1127.

.param weight0=9 weight1=12 weight2=14 weight3=7 weight4=0 weight5=12 weight6=10 weight7=10 weight8=15 weight9=6 weight10=1 weight11=4 weight12=11 weight13=13 weight14=8 weight15=2

* clock the SRAM port eight cycles of 5 ns: four writes, then four reads
v_clk s_clk 0 pwl(0n 0 2n 0 2.05n {vdd} 4.5n {vdd} 4.55n 0 7n 0 7.05n {vdd} 9.5n {vdd} 9.55n 0 12n 0 12.05n {vdd} 14.5n {vdd} 14.55n 0 17n 0 17.05n {vdd} 19.5n {vdd} 19.55n 0 22n 0 22.05n {vdd} 24.5n {vdd} 24.55n 0 27n 0 27.05n {vdd} 29.5n {vdd} 29.55n 0 32n 0 32.05n {vdd} 34.5n {vdd} 34.55n 0 37n 0 37.05n {vdd} 39.5n {vdd} 39.55n 0)
v_a0 s_a0 0 pwl(0n {vdd} 6n {vdd} 6.05n 0 11n 0 11.05n {vdd} 16n {vdd} 16.05n 0 21n 0 21.05n {vdd} 26n {vdd} 26.05n 0 31n 0 31.05n {vdd} 36n {vdd} 36.05n 0)
v_a1 s_a1 0 pwl(0n 0 6n 0 6.05n {vdd} 11n {vdd} 11.05n {vdd} 16n {vdd} 16.05n 0 21n 0 21.05n 0 26n 0 26.05n {vdd} 31n {vdd} 31.05n {vdd} 36n {vdd} 36.05n 0)
v_a2 s_a2 0 pwl(0n 0 6n 0 6.05n {vdd} 11n {vdd} 11.05n 0 16n 0 16.05n {vdd} 21n {vdd} 21.05n 0 26n 0 26.05n {vdd} 31n {vdd} 31.05n 0 36n 0 36.05n {vdd})
v_a3 s_a3 0 pwl(0n 0 6n 0 6.05n 0 11n 0 11.05n {vdd} 16n {vdd} 16.05n {vdd} 21n {vdd} 21.05n 0 26n 0 26.05n 0 31n 0 31.05n {vdd} 36n {vdd} 36.05n {vdd})
v_we s_we 0 pwl(0n {vdd} 6n {vdd} 6.05n {vdd} 11n {vdd} 11.05n {vdd} 16n {vdd} 16.05n {vdd} 21n {vdd} 21.05n 0 26n 0 26.05n 0 31n 0 31.05n 0 36n 0 36.05n 0)
v_d0 s_d0 0 pwl(0n {vdd} 6n {vdd} 6.05n {vdd} 11n {vdd} 11.05n {vdd} 16n {vdd} 16.05n 0 21n 0 21.05n 0 26n 0 26.05n 0 31n 0 31.05n 0 36n 0 36.05n 0)
v_d1 s_d1 0 pwl(0n {vdd} 6n {vdd} 6.05n 0 11n 0 11.05n {vdd} 16n {vdd} 16.05n 0 21n 0 21.05n 0 26n 0 26.05n 0 31n 0 31.05n 0 36n 0 36.05n 0)
v_d2 s_d2 0 pwl(0n 0 6n 0 6.05n {vdd} 11n {vdd} 11.05n 0 16n 0 16.05n {vdd} 21n {vdd} 21.05n 0 26n 0 26.05n 0 31n 0 31.05n 0 36n 0 36.05n 0)
v_d3 s_d3 0 pwl(0n 0 6n 0 6.05n 0 11n 0 11.05n {vdd} 16n {vdd} 16.05n 0 21n 0 21.05n 0 26n 0 26.05n 0 31n 0 31.05n 0 36n 0 36.05n 0)

* run the sequencer at 4.4 ns, start sampled at 23 ns, done at 49.4 ns
v_seq_clk seq_clk 0 pulse(0 {vdd} 18.6n 50p 50p 2.15n 4.4n)
v_seq_rst seq_rst_n 0 pwl(0 0 1n 0 1.05n {vdd})
v_seq_start seq_start 0 pwl(0 0 19.8n 0 19.85n {vdd} 26.3n {vdd} 26.35n 0)

* bridge the sequencer's pins
* Bridges and d_cosim default to 1 ns, so each delay is set. The RTL's clock
* edge stands for the time by which col_mac must be stable, the clock port's
* edge less the routed sequencer's capture time at slow (-0.101 ns, so the RTL
* edge comes 0.1 ns after the port's). col_in leaves through buffers of the
* launch time at slow (clock port to col_in, 0.668 ns) plus the capture time.
* Each MAC so has exactly the period less launch and capture to settle. No
* delay sits inside the RTL, because d_cosim cannot take back a Verilog event
* when ngspice rejects a time step. Activation r is nibble r of x.
.model to_digital adc_bridge(in_low={0.5*vdd-1m} in_high={0.5*vdd} rise_delay=1p fall_delay=1p)
.model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)
.model sequencer_rtl d_cosim simulation="ivlng" delay=1p sim_args=["$ROOT/build/cosim/column_cosim.vvp"
+ "+x=898dc8998c9899c9"]
a_inputs [seq_clk seq_rst_n seq_start mac7 mac6 mac5 mac4 mac3 mac2 mac1 mac0] [d_clk d_rst_n d_start d_mac7 d_mac6 d_mac5 d_mac4 d_mac3 d_mac2 d_mac1 d_mac0] to_digital
a_sequencer [d_clk d_rst_n d_start d_mac7 d_mac6 d_mac5 d_mac4 d_mac3 d_mac2 d_mac1 d_mac0] [d_in15 d_in14 d_in13 d_in12 d_in11 d_in10 d_in9 d_in8 d_in7 d_in6 d_in5 d_in4 d_in3 d_in2 d_in1 d_in0 d_result11 d_result10 d_result9 d_result8 d_result7 d_result6 d_result5 d_result4 d_result3 d_result2 d_result1 d_result0 d_busy d_done] sequencer_rtl
.model launch_capture d_buffer(rise_delay=0.567n fall_delay=0.567n)
a_launch0 d_in0 d_late0 launch_capture
a_launch1 d_in1 d_late1 launch_capture
a_launch2 d_in2 d_late2 launch_capture
a_launch3 d_in3 d_late3 launch_capture
a_launch4 d_in4 d_late4 launch_capture
a_launch5 d_in5 d_late5 launch_capture
a_launch6 d_in6 d_late6 launch_capture
a_launch7 d_in7 d_late7 launch_capture
a_launch8 d_in8 d_late8 launch_capture
a_launch9 d_in9 d_late9 launch_capture
a_launch10 d_in10 d_late10 launch_capture
a_launch11 d_in11 d_late11 launch_capture
a_launch12 d_in12 d_late12 launch_capture
a_launch13 d_in13 d_late13 launch_capture
a_launch14 d_in14 d_late14 launch_capture
a_launch15 d_in15 d_late15 launch_capture
a_col_in [d_late0 d_late1 d_late2 d_late3 d_late4 d_late5 d_late6 d_late7 d_late8 d_late9 d_late10 d_late11 d_late12 d_late13 d_late14 d_late15] [s_in0 s_in1 s_in2 s_in3 s_in4 s_in5 s_in6 s_in7 s_in8 s_in9 s_in10 s_in11 s_in12 s_in13 s_in14 s_in15] to_analog
a_result [d_result0 d_result1 d_result2 d_result3 d_result4 d_result5 d_result6 d_result7 d_result8 d_result9 d_result10 d_result11] [result0 result1 result2 result3 result4 result5 result6 result7 result8 result9 result10 result11] to_analog

* Run at the simulator's default reltol and trtol. The bridges lower trtol to 1
* for the whole circuit, and with reltol at 1e-4 the run took three times as
* long for the same sampled levels, which are all that this deck checks.
.option reltol=1e-3

* KLU took the run at ss from 544 to 172 s beside a Sparse run, with the same
* points and samples. Most of the time had gone into factoring the extracted
* array with Sparse.
.option klu

.control
set xtrtol=7
set wr_singlescale
set wr_vecnames
echo "vdd $&vsup" > checks.txt
save v(mac0) v(mac1) v(mac2) v(mac3) v(mac4) v(mac5) v(mac6) v(mac7) v(q0) v(q1) v(q2) v(q3)
+ v(result0) v(result1) v(result2) v(result3) v(result4) v(result5) v(result6) v(result7) v(result8) v(result9) v(result10) v(result11)
tran 100p 50n
rusage time
wrdata column.txt v(mac0) v(mac1) v(mac2) v(mac3) v(mac4) v(mac5) v(mac6) v(mac7) v(q0) v(q1) v(q2) v(q3)
+ v(result0) v(result1) v(result2) v(result3) v(result4) v(result5) v(result6) v(result7) v(result8) v(result9) v(result10) v(result11)

* check the idle column, the read-backs and each partial sum just before its capture
echo "sample column.txt mac 1.9e-9 0" >> checks.txt
echo "sample column.txt mac 25.5e-9 0" >> checks.txt
echo "sample column.txt q 2.67e-08 3" >> checks.txt
echo "sample column.txt q 3.17e-08 5" >> checks.txt
echo "sample column.txt q 3.67e-08 11" >> checks.txt
echo "sample column.txt q 4.17e-08 4" >> checks.txt
echo "sample column.txt mac 31.75e-9 120" >> checks.txt
echo "sample column.txt mac 36.15e-9 23" >> checks.txt
echo "sample column.txt mac 40.55e-9 0" >> checks.txt
echo "sample column.txt mac 44.95e-9 75" >> checks.txt
echo "sample column.txt result 49.9e-9 1127" >> checks.txt
.endc
.end
