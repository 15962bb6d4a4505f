* Whole column with its drivers and loads
.include $ROOT/top/bitcell_array.sp
.include $ROOT/top/adder4.sp
.include $ROOT/top/adder5.sp
.include $ROOT/top/adder6.sp
.include $ROOT/top/adder7.sp
.include $ROOT/top/adder_tree.sp
.include $ROOT/top/decoder.sp
.include $ROOT/top/periphery.sp
.include $ROOT/top/sram_port.sp
.include $ROOT/top/cim_column.sp
.include $ROOT/benches/bench_inv.sp

.func bit(w, b) {floor(w / pow(2, b)) - 2 * floor(w / pow(2, b + 1))}
.param weight0=15 weight1=15 weight2=15 weight3=15 weight4=15 weight5=15 weight6=15 weight7=15 weight8=15 weight9=15 weight10=15 weight11=15 weight12=15 weight13=15 weight14=15 weight15=15

vdd vdd 0 {vdd}
vss vss 0 0

* feed the bench's own drivers and loads apart, so that vdd carries only the column's current
vbench vbench 0 {vdd}

* drive every input pin through a source resistor and two inverters
rs_in0 s_in0 t_in0 1k
xs_in0 t_in0 u_in0 vbench vss bench_inv
xi_in0 u_in0 in0 vbench vss bench_inv
rs_in1 s_in1 t_in1 1k
xs_in1 t_in1 u_in1 vbench vss bench_inv
xi_in1 u_in1 in1 vbench vss bench_inv
rs_in2 s_in2 t_in2 1k
xs_in2 t_in2 u_in2 vbench vss bench_inv
xi_in2 u_in2 in2 vbench vss bench_inv
rs_in3 s_in3 t_in3 1k
xs_in3 t_in3 u_in3 vbench vss bench_inv
xi_in3 u_in3 in3 vbench vss bench_inv
rs_in4 s_in4 t_in4 1k
xs_in4 t_in4 u_in4 vbench vss bench_inv
xi_in4 u_in4 in4 vbench vss bench_inv
rs_in5 s_in5 t_in5 1k
xs_in5 t_in5 u_in5 vbench vss bench_inv
xi_in5 u_in5 in5 vbench vss bench_inv
rs_in6 s_in6 t_in6 1k
xs_in6 t_in6 u_in6 vbench vss bench_inv
xi_in6 u_in6 in6 vbench vss bench_inv
rs_in7 s_in7 t_in7 1k
xs_in7 t_in7 u_in7 vbench vss bench_inv
xi_in7 u_in7 in7 vbench vss bench_inv
rs_in8 s_in8 t_in8 1k
xs_in8 t_in8 u_in8 vbench vss bench_inv
xi_in8 u_in8 in8 vbench vss bench_inv
rs_in9 s_in9 t_in9 1k
xs_in9 t_in9 u_in9 vbench vss bench_inv
xi_in9 u_in9 in9 vbench vss bench_inv
rs_in10 s_in10 t_in10 1k
xs_in10 t_in10 u_in10 vbench vss bench_inv
xi_in10 u_in10 in10 vbench vss bench_inv
rs_in11 s_in11 t_in11 1k
xs_in11 t_in11 u_in11 vbench vss bench_inv
xi_in11 u_in11 in11 vbench vss bench_inv
rs_in12 s_in12 t_in12 1k
xs_in12 t_in12 u_in12 vbench vss bench_inv
xi_in12 u_in12 in12 vbench vss bench_inv
rs_in13 s_in13 t_in13 1k
xs_in13 t_in13 u_in13 vbench vss bench_inv
xi_in13 u_in13 in13 vbench vss bench_inv
rs_in14 s_in14 t_in14 1k
xs_in14 t_in14 u_in14 vbench vss bench_inv
xi_in14 u_in14 in14 vbench vss bench_inv
rs_in15 s_in15 t_in15 1k
xs_in15 t_in15 u_in15 vbench vss bench_inv
xi_in15 u_in15 in15 vbench vss bench_inv
rs_clk s_clk t_clk 1k
xs_clk t_clk u_clk vbench vss bench_inv
xi_clk u_clk clk vbench vss bench_inv
rs_a0 s_a0 t_a0 1k
xs_a0 t_a0 u_a0 vbench vss bench_inv
xi_a0 u_a0 a0 vbench vss bench_inv
rs_a1 s_a1 t_a1 1k
xs_a1 t_a1 u_a1 vbench vss bench_inv
xi_a1 u_a1 a1 vbench vss bench_inv
rs_a2 s_a2 t_a2 1k
xs_a2 t_a2 u_a2 vbench vss bench_inv
xi_a2 u_a2 a2 vbench vss bench_inv
rs_a3 s_a3 t_a3 1k
xs_a3 t_a3 u_a3 vbench vss bench_inv
xi_a3 u_a3 a3 vbench vss bench_inv
rs_we s_we t_we 1k
xs_we t_we u_we vbench vss bench_inv
xi_we u_we we vbench vss bench_inv
rs_d0 s_d0 t_d0 1k
xs_d0 t_d0 u_d0 vbench vss bench_inv
xi_d0 u_d0 d0 vbench vss bench_inv
rs_d1 s_d1 t_d1 1k
xs_d1 t_d1 u_d1 vbench vss bench_inv
xi_d1 u_d1 d1 vbench vss bench_inv
rs_d2 s_d2 t_d2 1k
xs_d2 t_d2 u_d2 vbench vss bench_inv
xi_d2 u_d2 d2 vbench vss bench_inv
rs_d3 s_d3 t_d3 1k
xs_d3 t_d3 u_d3 vbench vss bench_inv
xi_d3 u_d3 d3 vbench vss bench_inv

* hold SLEEP low, and the clamps' gate with it
vsleep s_sleep 0 0
rs_sleep s_sleep t_sleep 1k
xs_sleep t_sleep u_sleep vbench vss bench_inv
xi_sleep u_sleep sleep vbench vss bench_inv

* place the column
xcol vdd vss sleep sleep in0 in1 in2 in3 in4 in5 in6 in7 in8 in9 in10 in11 in12 in13 in14 in15 mac0 mac1 mac2 mac3 mac4 mac5 mac6 mac7 clk a0 a1 a2 a3 we d0 d1 d2 d3 q0 q1 q2 q3 cim_column

* load each output as a flip-flop input and its wire
xload_mac0 mac0 sink_mac0 vbench vss bench_inv
cwire_mac0 mac0 vss 3f
xload_mac1 mac1 sink_mac1 vbench vss bench_inv
cwire_mac1 mac1 vss 3f
xload_mac2 mac2 sink_mac2 vbench vss bench_inv
cwire_mac2 mac2 vss 3f
xload_mac3 mac3 sink_mac3 vbench vss bench_inv
cwire_mac3 mac3 vss 3f
xload_mac4 mac4 sink_mac4 vbench vss bench_inv
cwire_mac4 mac4 vss 3f
xload_mac5 mac5 sink_mac5 vbench vss bench_inv
cwire_mac5 mac5 vss 3f
xload_mac6 mac6 sink_mac6 vbench vss bench_inv
cwire_mac6 mac6 vss 3f
xload_mac7 mac7 sink_mac7 vbench vss bench_inv
cwire_mac7 mac7 vss 3f
xload_q0 q0 sink_q0 vbench vss bench_inv
cwire_q0 q0 vss 3f
xload_q1 q1 sink_q1 vbench vss bench_inv
cwire_q1 q1 vss 3f
xload_q2 q2 sink_q2 vbench vss bench_inv
cwire_q2 q2 vss 3f
xload_q3 q3 sink_q3 vbench vss bench_inv
cwire_q3 q3 vss 3f

* preload the weights
* The array is extracted flat, and a name below an assembly level is not renamed,
* so the preloads take the flat names (xr0b0_q for xr0b0.q).
.ic v(xcol.xarray.xr0b0_q)={vdd*bit(weight0,0)} v(xcol.xarray.xr0b0_qb)={vdd*(1-bit(weight0,0))}
.ic v(xcol.xarray.xr0b1_q)={vdd*bit(weight0,1)} v(xcol.xarray.xr0b1_qb)={vdd*(1-bit(weight0,1))}
.ic v(xcol.xarray.xr0b2_q)={vdd*bit(weight0,2)} v(xcol.xarray.xr0b2_qb)={vdd*(1-bit(weight0,2))}
.ic v(xcol.xarray.xr0b3_q)={vdd*bit(weight0,3)} v(xcol.xarray.xr0b3_qb)={vdd*(1-bit(weight0,3))}
.ic v(xcol.xarray.xr1b0_q)={vdd*bit(weight1,0)} v(xcol.xarray.xr1b0_qb)={vdd*(1-bit(weight1,0))}
.ic v(xcol.xarray.xr1b1_q)={vdd*bit(weight1,1)} v(xcol.xarray.xr1b1_qb)={vdd*(1-bit(weight1,1))}
.ic v(xcol.xarray.xr1b2_q)={vdd*bit(weight1,2)} v(xcol.xarray.xr1b2_qb)={vdd*(1-bit(weight1,2))}
.ic v(xcol.xarray.xr1b3_q)={vdd*bit(weight1,3)} v(xcol.xarray.xr1b3_qb)={vdd*(1-bit(weight1,3))}
.ic v(xcol.xarray.xr2b0_q)={vdd*bit(weight2,0)} v(xcol.xarray.xr2b0_qb)={vdd*(1-bit(weight2,0))}
.ic v(xcol.xarray.xr2b1_q)={vdd*bit(weight2,1)} v(xcol.xarray.xr2b1_qb)={vdd*(1-bit(weight2,1))}
.ic v(xcol.xarray.xr2b2_q)={vdd*bit(weight2,2)} v(xcol.xarray.xr2b2_qb)={vdd*(1-bit(weight2,2))}
.ic v(xcol.xarray.xr2b3_q)={vdd*bit(weight2,3)} v(xcol.xarray.xr2b3_qb)={vdd*(1-bit(weight2,3))}
.ic v(xcol.xarray.xr3b0_q)={vdd*bit(weight3,0)} v(xcol.xarray.xr3b0_qb)={vdd*(1-bit(weight3,0))}
.ic v(xcol.xarray.xr3b1_q)={vdd*bit(weight3,1)} v(xcol.xarray.xr3b1_qb)={vdd*(1-bit(weight3,1))}
.ic v(xcol.xarray.xr3b2_q)={vdd*bit(weight3,2)} v(xcol.xarray.xr3b2_qb)={vdd*(1-bit(weight3,2))}
.ic v(xcol.xarray.xr3b3_q)={vdd*bit(weight3,3)} v(xcol.xarray.xr3b3_qb)={vdd*(1-bit(weight3,3))}
.ic v(xcol.xarray.xr4b0_q)={vdd*bit(weight4,0)} v(xcol.xarray.xr4b0_qb)={vdd*(1-bit(weight4,0))}
.ic v(xcol.xarray.xr4b1_q)={vdd*bit(weight4,1)} v(xcol.xarray.xr4b1_qb)={vdd*(1-bit(weight4,1))}
.ic v(xcol.xarray.xr4b2_q)={vdd*bit(weight4,2)} v(xcol.xarray.xr4b2_qb)={vdd*(1-bit(weight4,2))}
.ic v(xcol.xarray.xr4b3_q)={vdd*bit(weight4,3)} v(xcol.xarray.xr4b3_qb)={vdd*(1-bit(weight4,3))}
.ic v(xcol.xarray.xr5b0_q)={vdd*bit(weight5,0)} v(xcol.xarray.xr5b0_qb)={vdd*(1-bit(weight5,0))}
.ic v(xcol.xarray.xr5b1_q)={vdd*bit(weight5,1)} v(xcol.xarray.xr5b1_qb)={vdd*(1-bit(weight5,1))}
.ic v(xcol.xarray.xr5b2_q)={vdd*bit(weight5,2)} v(xcol.xarray.xr5b2_qb)={vdd*(1-bit(weight5,2))}
.ic v(xcol.xarray.xr5b3_q)={vdd*bit(weight5,3)} v(xcol.xarray.xr5b3_qb)={vdd*(1-bit(weight5,3))}
.ic v(xcol.xarray.xr6b0_q)={vdd*bit(weight6,0)} v(xcol.xarray.xr6b0_qb)={vdd*(1-bit(weight6,0))}
.ic v(xcol.xarray.xr6b1_q)={vdd*bit(weight6,1)} v(xcol.xarray.xr6b1_qb)={vdd*(1-bit(weight6,1))}
.ic v(xcol.xarray.xr6b2_q)={vdd*bit(weight6,2)} v(xcol.xarray.xr6b2_qb)={vdd*(1-bit(weight6,2))}
.ic v(xcol.xarray.xr6b3_q)={vdd*bit(weight6,3)} v(xcol.xarray.xr6b3_qb)={vdd*(1-bit(weight6,3))}
.ic v(xcol.xarray.xr7b0_q)={vdd*bit(weight7,0)} v(xcol.xarray.xr7b0_qb)={vdd*(1-bit(weight7,0))}
.ic v(xcol.xarray.xr7b1_q)={vdd*bit(weight7,1)} v(xcol.xarray.xr7b1_qb)={vdd*(1-bit(weight7,1))}
.ic v(xcol.xarray.xr7b2_q)={vdd*bit(weight7,2)} v(xcol.xarray.xr7b2_qb)={vdd*(1-bit(weight7,2))}
.ic v(xcol.xarray.xr7b3_q)={vdd*bit(weight7,3)} v(xcol.xarray.xr7b3_qb)={vdd*(1-bit(weight7,3))}
.ic v(xcol.xarray.xr8b0_q)={vdd*bit(weight8,0)} v(xcol.xarray.xr8b0_qb)={vdd*(1-bit(weight8,0))}
.ic v(xcol.xarray.xr8b1_q)={vdd*bit(weight8,1)} v(xcol.xarray.xr8b1_qb)={vdd*(1-bit(weight8,1))}
.ic v(xcol.xarray.xr8b2_q)={vdd*bit(weight8,2)} v(xcol.xarray.xr8b2_qb)={vdd*(1-bit(weight8,2))}
.ic v(xcol.xarray.xr8b3_q)={vdd*bit(weight8,3)} v(xcol.xarray.xr8b3_qb)={vdd*(1-bit(weight8,3))}
.ic v(xcol.xarray.xr9b0_q)={vdd*bit(weight9,0)} v(xcol.xarray.xr9b0_qb)={vdd*(1-bit(weight9,0))}
.ic v(xcol.xarray.xr9b1_q)={vdd*bit(weight9,1)} v(xcol.xarray.xr9b1_qb)={vdd*(1-bit(weight9,1))}
.ic v(xcol.xarray.xr9b2_q)={vdd*bit(weight9,2)} v(xcol.xarray.xr9b2_qb)={vdd*(1-bit(weight9,2))}
.ic v(xcol.xarray.xr9b3_q)={vdd*bit(weight9,3)} v(xcol.xarray.xr9b3_qb)={vdd*(1-bit(weight9,3))}
.ic v(xcol.xarray.xr10b0_q)={vdd*bit(weight10,0)} v(xcol.xarray.xr10b0_qb)={vdd*(1-bit(weight10,0))}
.ic v(xcol.xarray.xr10b1_q)={vdd*bit(weight10,1)} v(xcol.xarray.xr10b1_qb)={vdd*(1-bit(weight10,1))}
.ic v(xcol.xarray.xr10b2_q)={vdd*bit(weight10,2)} v(xcol.xarray.xr10b2_qb)={vdd*(1-bit(weight10,2))}
.ic v(xcol.xarray.xr10b3_q)={vdd*bit(weight10,3)} v(xcol.xarray.xr10b3_qb)={vdd*(1-bit(weight10,3))}
.ic v(xcol.xarray.xr11b0_q)={vdd*bit(weight11,0)} v(xcol.xarray.xr11b0_qb)={vdd*(1-bit(weight11,0))}
.ic v(xcol.xarray.xr11b1_q)={vdd*bit(weight11,1)} v(xcol.xarray.xr11b1_qb)={vdd*(1-bit(weight11,1))}
.ic v(xcol.xarray.xr11b2_q)={vdd*bit(weight11,2)} v(xcol.xarray.xr11b2_qb)={vdd*(1-bit(weight11,2))}
.ic v(xcol.xarray.xr11b3_q)={vdd*bit(weight11,3)} v(xcol.xarray.xr11b3_qb)={vdd*(1-bit(weight11,3))}
.ic v(xcol.xarray.xr12b0_q)={vdd*bit(weight12,0)} v(xcol.xarray.xr12b0_qb)={vdd*(1-bit(weight12,0))}
.ic v(xcol.xarray.xr12b1_q)={vdd*bit(weight12,1)} v(xcol.xarray.xr12b1_qb)={vdd*(1-bit(weight12,1))}
.ic v(xcol.xarray.xr12b2_q)={vdd*bit(weight12,2)} v(xcol.xarray.xr12b2_qb)={vdd*(1-bit(weight12,2))}
.ic v(xcol.xarray.xr12b3_q)={vdd*bit(weight12,3)} v(xcol.xarray.xr12b3_qb)={vdd*(1-bit(weight12,3))}
.ic v(xcol.xarray.xr13b0_q)={vdd*bit(weight13,0)} v(xcol.xarray.xr13b0_qb)={vdd*(1-bit(weight13,0))}
.ic v(xcol.xarray.xr13b1_q)={vdd*bit(weight13,1)} v(xcol.xarray.xr13b1_qb)={vdd*(1-bit(weight13,1))}
.ic v(xcol.xarray.xr13b2_q)={vdd*bit(weight13,2)} v(xcol.xarray.xr13b2_qb)={vdd*(1-bit(weight13,2))}
.ic v(xcol.xarray.xr13b3_q)={vdd*bit(weight13,3)} v(xcol.xarray.xr13b3_qb)={vdd*(1-bit(weight13,3))}
.ic v(xcol.xarray.xr14b0_q)={vdd*bit(weight14,0)} v(xcol.xarray.xr14b0_qb)={vdd*(1-bit(weight14,0))}
.ic v(xcol.xarray.xr14b1_q)={vdd*bit(weight14,1)} v(xcol.xarray.xr14b1_qb)={vdd*(1-bit(weight14,1))}
.ic v(xcol.xarray.xr14b2_q)={vdd*bit(weight14,2)} v(xcol.xarray.xr14b2_qb)={vdd*(1-bit(weight14,2))}
.ic v(xcol.xarray.xr14b3_q)={vdd*bit(weight14,3)} v(xcol.xarray.xr14b3_qb)={vdd*(1-bit(weight14,3))}
.ic v(xcol.xarray.xr15b0_q)={vdd*bit(weight15,0)} v(xcol.xarray.xr15b0_qb)={vdd*(1-bit(weight15,0))}
.ic v(xcol.xarray.xr15b1_q)={vdd*bit(weight15,1)} v(xcol.xarray.xr15b1_qb)={vdd*(1-bit(weight15,1))}
.ic v(xcol.xarray.xr15b2_q)={vdd*bit(weight15,2)} v(xcol.xarray.xr15b2_qb)={vdd*(1-bit(weight15,2))}
.ic v(xcol.xarray.xr15b3_q)={vdd*bit(weight15,3)} v(xcol.xarray.xr15b3_qb)={vdd*(1-bit(weight15,3))}
