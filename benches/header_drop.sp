Drop of the sequencer's switched supply at a clock edge
.csparam vsup={vdd}
.include $ROOT/top/sequencer_netlist.sp
.include $ROOT/benches/bench_inv.sp

* One MAC of the routed sequencer, clocked at 6.5 ns, runs through the sleep header and, in a
* second copy with the same inputs and loads, straight from VDD. Reset is released at 2 ns,
* start is sampled at the edge at 11.5 ns, and col_in then moves at the next four edges.
* The activations are fixed random values (Python random, seed 1): 4 2 8 3 15 14 15 12 6 3 15 0 12 13 0 14.

vdd vdd 0 {vdd}
vss vss 0 0

* feed the direct copy apart, to give its charge per edge
vdirect vdirect 0 {vdd}

* feed the bench's own drivers and loads apart
vbench vbench 0 {vdd}

* hold SLEEP low through a driver
vsleep s_sleep 0 0
rs_sleep s_sleep t_sleep 1k
xs_sleep t_sleep u_sleep vbench vss bench_inv
xi_sleep u_sleep sleep vbench vss bench_inv

* switch the sequencer's supply
xheader sleep vdd vdds vss sleep_header

* clock, reset and start through source resistors and two inverters
vclk s_clk 0 pwl( 0 0 4.975n 0 5.025n {vdd} 8.225n {vdd} 8.275n 0 11.475n 0 11.525n {vdd}
+ 14.725n {vdd} 14.775n 0 17.975n 0 18.025n {vdd} 21.225n {vdd} 21.275n 0 24.475n 0 24.525n {vdd}
+ 27.725n {vdd} 27.775n 0 30.975n 0 31.025n {vdd} 34.225n {vdd} 34.275n 0 37.475n 0 37.525n {vdd}
+ 40.725n {vdd} 40.775n 0 43.975n 0 44.025n {vdd} 47.225n {vdd} 47.275n 0)
rs_clk s_clk t_clk 1k
xs_clk t_clk u_clk vbench vss bench_inv
xi_clk u_clk clk vbench vss bench_inv
vrst s_rst 0 pwl(0 0 2n 0 2.05n {vdd})
rs_rst s_rst t_rst 1k
xs_rst t_rst u_rst vbench vss bench_inv
xi_rst u_rst rst_n vbench vss bench_inv
vstart s_start 0 pwl(0 0 8.25n 0 8.3n {vdd} 14.75n {vdd} 14.8n 0)
rs_start s_start t_start 1k
xs_start t_start u_start vbench vss bench_inv
xi_start u_start start vbench vss bench_inv

* hold the activations and col_mac
* x_{4r+k} is bit k of activation r. col_mac is held at 0, since only the launch is timed.

* sequencer behind the header
xswitched vdds vss clk rst_n start vss vss vbench vss vss vbench vss vss vss vss vss vbench vbench
+ vbench vss vss vbench vbench vbench vbench vss vbench vbench vbench vbench vbench vbench vbench
+ vss vss vbench vbench vss vbench vbench vss vbench vbench vss vss vbench vbench vbench vbench vss
+ vss vss vss vss vss vbench vbench vbench vss vbench vbench vss vss vss vss vss vbench vbench
+ vbench s_in0 s_in1 s_in2 s_in3 s_in4 s_in5 s_in6 s_in7 s_in8 s_in9 s_in10 s_in11 s_in12 s_in13
+ s_in14 s_in15 vss vss vss vss vss vss vss vss s_result0 s_result1 s_result2 s_result3 s_result4
+ s_result5 s_result6 s_result7 s_result8 s_result9 s_result10 s_result11 s_busy s_done sequencer

* load col_in with the column's row drivers and clamps, the outputs with a clamp and a host input
xdriver_s0 s_in0 s_inb0 vdd vss input_driver
xclamp_s0 sleep s_in0 vss clamp
cwire_s0 s_in0 vss 3f
xdriver_s1 s_in1 s_inb1 vdd vss input_driver
xclamp_s1 sleep s_in1 vss clamp
cwire_s1 s_in1 vss 3f
xdriver_s2 s_in2 s_inb2 vdd vss input_driver
xclamp_s2 sleep s_in2 vss clamp
cwire_s2 s_in2 vss 3f
xdriver_s3 s_in3 s_inb3 vdd vss input_driver
xclamp_s3 sleep s_in3 vss clamp
cwire_s3 s_in3 vss 3f
xdriver_s4 s_in4 s_inb4 vdd vss input_driver
xclamp_s4 sleep s_in4 vss clamp
cwire_s4 s_in4 vss 3f
xdriver_s5 s_in5 s_inb5 vdd vss input_driver
xclamp_s5 sleep s_in5 vss clamp
cwire_s5 s_in5 vss 3f
xdriver_s6 s_in6 s_inb6 vdd vss input_driver
xclamp_s6 sleep s_in6 vss clamp
cwire_s6 s_in6 vss 3f
xdriver_s7 s_in7 s_inb7 vdd vss input_driver
xclamp_s7 sleep s_in7 vss clamp
cwire_s7 s_in7 vss 3f
xdriver_s8 s_in8 s_inb8 vdd vss input_driver
xclamp_s8 sleep s_in8 vss clamp
cwire_s8 s_in8 vss 3f
xdriver_s9 s_in9 s_inb9 vdd vss input_driver
xclamp_s9 sleep s_in9 vss clamp
cwire_s9 s_in9 vss 3f
xdriver_s10 s_in10 s_inb10 vdd vss input_driver
xclamp_s10 sleep s_in10 vss clamp
cwire_s10 s_in10 vss 3f
xdriver_s11 s_in11 s_inb11 vdd vss input_driver
xclamp_s11 sleep s_in11 vss clamp
cwire_s11 s_in11 vss 3f
xdriver_s12 s_in12 s_inb12 vdd vss input_driver
xclamp_s12 sleep s_in12 vss clamp
cwire_s12 s_in12 vss 3f
xdriver_s13 s_in13 s_inb13 vdd vss input_driver
xclamp_s13 sleep s_in13 vss clamp
cwire_s13 s_in13 vss 3f
xdriver_s14 s_in14 s_inb14 vdd vss input_driver
xclamp_s14 sleep s_in14 vss clamp
cwire_s14 s_in14 vss 3f
xdriver_s15 s_in15 s_inb15 vdd vss input_driver
xclamp_s15 sleep s_in15 vss clamp
cwire_s15 s_in15 vss 3f
xclamp_s_result0 sleep s_result0 vss clamp
xhost_s_result0 s_result0 sink_s_result0 vbench vss bench_inv
cwire_s_result0 s_result0 vss 3f
xclamp_s_result1 sleep s_result1 vss clamp
xhost_s_result1 s_result1 sink_s_result1 vbench vss bench_inv
cwire_s_result1 s_result1 vss 3f
xclamp_s_result2 sleep s_result2 vss clamp
xhost_s_result2 s_result2 sink_s_result2 vbench vss bench_inv
cwire_s_result2 s_result2 vss 3f
xclamp_s_result3 sleep s_result3 vss clamp
xhost_s_result3 s_result3 sink_s_result3 vbench vss bench_inv
cwire_s_result3 s_result3 vss 3f
xclamp_s_result4 sleep s_result4 vss clamp
xhost_s_result4 s_result4 sink_s_result4 vbench vss bench_inv
cwire_s_result4 s_result4 vss 3f
xclamp_s_result5 sleep s_result5 vss clamp
xhost_s_result5 s_result5 sink_s_result5 vbench vss bench_inv
cwire_s_result5 s_result5 vss 3f
xclamp_s_result6 sleep s_result6 vss clamp
xhost_s_result6 s_result6 sink_s_result6 vbench vss bench_inv
cwire_s_result6 s_result6 vss 3f
xclamp_s_result7 sleep s_result7 vss clamp
xhost_s_result7 s_result7 sink_s_result7 vbench vss bench_inv
cwire_s_result7 s_result7 vss 3f
xclamp_s_result8 sleep s_result8 vss clamp
xhost_s_result8 s_result8 sink_s_result8 vbench vss bench_inv
cwire_s_result8 s_result8 vss 3f
xclamp_s_result9 sleep s_result9 vss clamp
xhost_s_result9 s_result9 sink_s_result9 vbench vss bench_inv
cwire_s_result9 s_result9 vss 3f
xclamp_s_result10 sleep s_result10 vss clamp
xhost_s_result10 s_result10 sink_s_result10 vbench vss bench_inv
cwire_s_result10 s_result10 vss 3f
xclamp_s_result11 sleep s_result11 vss clamp
xhost_s_result11 s_result11 sink_s_result11 vbench vss bench_inv
cwire_s_result11 s_result11 vss 3f
xclamp_s_busy sleep s_busy vss clamp
xhost_s_busy s_busy sink_s_busy vbench vss bench_inv
cwire_s_busy s_busy vss 3f
xclamp_s_done sleep s_done vss clamp
xhost_s_done s_done sink_s_done vbench vss bench_inv
cwire_s_done s_done vss 3f

* sequencer on its own direct supply
xdirect vdirect vss clk rst_n start vss vss vbench vss vss vbench vss vss vss vss vss vbench vbench
+ vbench vss vss vbench vbench vbench vbench vss vbench vbench vbench vbench vbench vbench vbench
+ vss vss vbench vbench vss vbench vbench vss vbench vbench vss vss vbench vbench vbench vbench vss
+ vss vss vss vss vss vbench vbench vbench vss vbench vbench vss vss vss vss vss vbench vbench
+ vbench d_in0 d_in1 d_in2 d_in3 d_in4 d_in5 d_in6 d_in7 d_in8 d_in9 d_in10 d_in11 d_in12 d_in13
+ d_in14 d_in15 vss vss vss vss vss vss vss vss d_result0 d_result1 d_result2 d_result3 d_result4
+ d_result5 d_result6 d_result7 d_result8 d_result9 d_result10 d_result11 d_busy d_done sequencer

* load col_in with the column's row drivers and clamps, the outputs with a clamp and a host input
xdriver_d0 d_in0 d_inb0 vdd vss input_driver
xclamp_d0 sleep d_in0 vss clamp
cwire_d0 d_in0 vss 3f
xdriver_d1 d_in1 d_inb1 vdd vss input_driver
xclamp_d1 sleep d_in1 vss clamp
cwire_d1 d_in1 vss 3f
xdriver_d2 d_in2 d_inb2 vdd vss input_driver
xclamp_d2 sleep d_in2 vss clamp
cwire_d2 d_in2 vss 3f
xdriver_d3 d_in3 d_inb3 vdd vss input_driver
xclamp_d3 sleep d_in3 vss clamp
cwire_d3 d_in3 vss 3f
xdriver_d4 d_in4 d_inb4 vdd vss input_driver
xclamp_d4 sleep d_in4 vss clamp
cwire_d4 d_in4 vss 3f
xdriver_d5 d_in5 d_inb5 vdd vss input_driver
xclamp_d5 sleep d_in5 vss clamp
cwire_d5 d_in5 vss 3f
xdriver_d6 d_in6 d_inb6 vdd vss input_driver
xclamp_d6 sleep d_in6 vss clamp
cwire_d6 d_in6 vss 3f
xdriver_d7 d_in7 d_inb7 vdd vss input_driver
xclamp_d7 sleep d_in7 vss clamp
cwire_d7 d_in7 vss 3f
xdriver_d8 d_in8 d_inb8 vdd vss input_driver
xclamp_d8 sleep d_in8 vss clamp
cwire_d8 d_in8 vss 3f
xdriver_d9 d_in9 d_inb9 vdd vss input_driver
xclamp_d9 sleep d_in9 vss clamp
cwire_d9 d_in9 vss 3f
xdriver_d10 d_in10 d_inb10 vdd vss input_driver
xclamp_d10 sleep d_in10 vss clamp
cwire_d10 d_in10 vss 3f
xdriver_d11 d_in11 d_inb11 vdd vss input_driver
xclamp_d11 sleep d_in11 vss clamp
cwire_d11 d_in11 vss 3f
xdriver_d12 d_in12 d_inb12 vdd vss input_driver
xclamp_d12 sleep d_in12 vss clamp
cwire_d12 d_in12 vss 3f
xdriver_d13 d_in13 d_inb13 vdd vss input_driver
xclamp_d13 sleep d_in13 vss clamp
cwire_d13 d_in13 vss 3f
xdriver_d14 d_in14 d_inb14 vdd vss input_driver
xclamp_d14 sleep d_in14 vss clamp
cwire_d14 d_in14 vss 3f
xdriver_d15 d_in15 d_inb15 vdd vss input_driver
xclamp_d15 sleep d_in15 vss clamp
cwire_d15 d_in15 vss 3f
xclamp_d_result0 sleep d_result0 vss clamp
xhost_d_result0 d_result0 sink_d_result0 vbench vss bench_inv
cwire_d_result0 d_result0 vss 3f
xclamp_d_result1 sleep d_result1 vss clamp
xhost_d_result1 d_result1 sink_d_result1 vbench vss bench_inv
cwire_d_result1 d_result1 vss 3f
xclamp_d_result2 sleep d_result2 vss clamp
xhost_d_result2 d_result2 sink_d_result2 vbench vss bench_inv
cwire_d_result2 d_result2 vss 3f
xclamp_d_result3 sleep d_result3 vss clamp
xhost_d_result3 d_result3 sink_d_result3 vbench vss bench_inv
cwire_d_result3 d_result3 vss 3f
xclamp_d_result4 sleep d_result4 vss clamp
xhost_d_result4 d_result4 sink_d_result4 vbench vss bench_inv
cwire_d_result4 d_result4 vss 3f
xclamp_d_result5 sleep d_result5 vss clamp
xhost_d_result5 d_result5 sink_d_result5 vbench vss bench_inv
cwire_d_result5 d_result5 vss 3f
xclamp_d_result6 sleep d_result6 vss clamp
xhost_d_result6 d_result6 sink_d_result6 vbench vss bench_inv
cwire_d_result6 d_result6 vss 3f
xclamp_d_result7 sleep d_result7 vss clamp
xhost_d_result7 d_result7 sink_d_result7 vbench vss bench_inv
cwire_d_result7 d_result7 vss 3f
xclamp_d_result8 sleep d_result8 vss clamp
xhost_d_result8 d_result8 sink_d_result8 vbench vss bench_inv
cwire_d_result8 d_result8 vss 3f
xclamp_d_result9 sleep d_result9 vss clamp
xhost_d_result9 d_result9 sink_d_result9 vbench vss bench_inv
cwire_d_result9 d_result9 vss 3f
xclamp_d_result10 sleep d_result10 vss clamp
xhost_d_result10 d_result10 sink_d_result10 vbench vss bench_inv
cwire_d_result10 d_result10 vss 3f
xclamp_d_result11 sleep d_result11 vss clamp
xhost_d_result11 d_result11 sink_d_result11 vbench vss bench_inv
cwire_d_result11 d_result11 vss 3f
xclamp_d_busy sleep d_busy vss clamp
xhost_d_busy d_busy sink_d_busy vbench vss bench_inv
cwire_d_busy d_busy vss 3f
xclamp_d_done sleep d_done vss clamp
xhost_d_done d_done sink_d_done vbench vss bench_inv
cwire_d_done d_done vss 3f

.tran 10p 47n
.save v(clk) v(vdds) v(s_in0) v(s_in1) v(s_in2) v(s_in3) v(s_in4) v(s_in5) v(s_in6) v(s_in7)
+ v(s_in8) v(s_in9) v(s_in10) v(s_in11) v(s_in12) v(s_in13) v(s_in14) v(s_in15) v(d_in0) v(d_in1)
+ v(d_in2) v(d_in3) v(d_in4) v(d_in5) v(d_in6) v(d_in7) v(d_in8) v(d_in9) v(d_in10) v(d_in11)
+ v(d_in12) v(d_in13) v(d_in14) v(d_in15) i(vdirect)

.control
set wr_singlescale
set wr_vecnames
run
rusage time
echo "vdd $&vsup" > checks.txt

* worst drop of VDDS once the clock runs
meas tran vdds_min min v(vdds) from=4n to=47n
let drop_mv = (vsup - vdds_min) * 1e3
echo "drop_mv = $&drop_mv"

* peak current and charge of the direct copy over the MAC's cycles
meas tran peak min i(vdirect) from=10.5n to=43n
meas tran charge integ i(vdirect) from=10.5n to=43n
let peak_ma = -peak * 1e3
let cycle_pc = -charge * 1e12 / 5
echo "peak_ma = $&peak_ma"
echo "cycle_pc = $&cycle_pc"

* time the launch of col_in at the start edge and the four edges that follow
wrdata launch.txt v(clk) v(vdds) v(s_in0) v(s_in1) v(s_in2) v(s_in3) v(s_in4) v(s_in5) v(s_in6)
+ v(s_in7) v(s_in8) v(s_in9) v(s_in10) v(s_in11) v(s_in12) v(s_in13) v(s_in14) v(s_in15) v(d_in0)
+ v(d_in1) v(d_in2) v(d_in3) v(d_in4) v(d_in5) v(d_in6) v(d_in7) v(d_in8) v(d_in9) v(d_in10)
+ v(d_in11) v(d_in12) v(d_in13) v(d_in14) v(d_in15)
echo "launch launch.txt clk s_in 1.05e-08 1.45e-08 switched_launch_ns" >> checks.txt
echo "launch launch.txt clk d_in 1.05e-08 1.45e-08 direct_launch_ns" >> checks.txt
echo "launch launch.txt clk s_in 1.7e-08 2.1e-08 switched_launch_ns" >> checks.txt
echo "launch launch.txt clk d_in 1.7e-08 2.1e-08 direct_launch_ns" >> checks.txt
echo "launch launch.txt clk s_in 2.35e-08 2.75e-08 switched_launch_ns" >> checks.txt
echo "launch launch.txt clk d_in 2.35e-08 2.75e-08 direct_launch_ns" >> checks.txt
echo "launch launch.txt clk s_in 3e-08 3.4e-08 switched_launch_ns" >> checks.txt
echo "launch launch.txt clk d_in 3e-08 3.4e-08 direct_launch_ns" >> checks.txt
echo "launch launch.txt clk s_in 3.65e-08 4.05e-08 switched_launch_ns" >> checks.txt
echo "launch launch.txt clk d_in 3.65e-08 4.05e-08 direct_launch_ns" >> checks.txt
echo "slowdown switched_launch_ns direct_launch_ns slowdown_pct" >> checks.txt
.endc
.end
