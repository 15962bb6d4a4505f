* Whole IP with its drivers and loads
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
.include $ROOT/top/sequencer_netlist.sp
.include $ROOT/top/cim_ip.sp
.include $ROOT/benches/bench_inv.sp

.func bit(w, b) {floor(w / pow(2, b)) - 2 * floor(w / pow(2, b + 1))}

* pattern written before sleep
.param weight0=9 weight1=3 weight2=14 weight3=7 weight4=0 weight5=12 weight6=5 weight7=10 weight8=15 weight9=6 weight10=1 weight11=11 weight12=4 weight13=13 weight14=8 weight15=2

vdd vdd 0 {vdd}
vss vss 0 0

* feed the bench's drivers and loads apart, so that vdd and vss carry only the IP's current
vbench vbench 0 {vdd}

* drive every input through a source resistor and two inverters
rs_sleep s_sleep t_sleep 1k
xs_sleep t_sleep u_sleep vbench 0 bench_inv
xi_sleep u_sleep sleep vbench 0 bench_inv
rs_rst_n s_rst_n t_rst_n 1k
xs_rst_n t_rst_n u_rst_n vbench 0 bench_inv
xi_rst_n u_rst_n rst_n vbench 0 bench_inv
rs_clk s_clk t_clk 1k
xs_clk t_clk u_clk vbench 0 bench_inv
xi_clk u_clk clk vbench 0 bench_inv
rs_start s_start t_start 1k
xs_start t_start u_start vbench 0 bench_inv
xi_start u_start start vbench 0 bench_inv
rs_x_high s_x_high t_x_high 1k
xs_x_high t_x_high u_x_high vbench 0 bench_inv
xi_x_high u_x_high x_high vbench 0 bench_inv
rs_x_low s_x_low t_x_low 1k
xs_x_low t_x_low u_x_low vbench 0 bench_inv
xi_x_low u_x_low x_low vbench 0 bench_inv
rs_clk_port s_clk_port t_clk_port 1k
xs_clk_port t_clk_port u_clk_port vbench 0 bench_inv
xi_clk_port u_clk_port clk_port vbench 0 bench_inv
rs_a0 s_a0 t_a0 1k
xs_a0 t_a0 u_a0 vbench 0 bench_inv
xi_a0 u_a0 a0 vbench 0 bench_inv
rs_a1 s_a1 t_a1 1k
xs_a1 t_a1 u_a1 vbench 0 bench_inv
xi_a1 u_a1 a1 vbench 0 bench_inv
rs_a2 s_a2 t_a2 1k
xs_a2 t_a2 u_a2 vbench 0 bench_inv
xi_a2 u_a2 a2 vbench 0 bench_inv
rs_a3 s_a3 t_a3 1k
xs_a3 t_a3 u_a3 vbench 0 bench_inv
xi_a3 u_a3 a3 vbench 0 bench_inv
rs_we s_we t_we 1k
xs_we t_we u_we vbench 0 bench_inv
xi_we u_we we vbench 0 bench_inv
rs_d s_d t_d 1k
xs_d t_d u_d vbench 0 bench_inv
xi_d u_d d vbench 0 bench_inv

* place the IP
* The activations 5 12 9 3 15 0 10 6 1 14 7 8 2 11 13 4 of rows 0 to 15 are wired to
* the drivers of the ones and the zeros of x. Bit 3 of them gives a MAC of 60.
xip vdd vss sleep clk rst_n start x_high x_low x_high x_low x_low x_low x_high x_high x_high x_low
+ x_low x_high x_high x_high x_low x_low x_high x_high x_high x_high x_low x_low x_low x_low x_low
+ x_high x_low x_high x_low x_high x_high x_low x_high x_low x_low x_low x_low x_high x_high x_high
+ x_high x_high x_high x_low x_low x_low x_low x_high x_low x_high x_low x_low x_high x_high x_low
+ x_high x_high x_low x_high x_high x_low x_low x_high x_low result0 result1 result2 result3 result4
+ result5 result6 result7 result8 result9 result10 result11 busy done clk_port a0 a1 a2 a3 we d d d
+ d q0 q1 q2 q3 cim_ip

* load each output as a flip-flop input and its wire
xload_result0 result0 sink_result0 vbench 0 bench_inv
cwire_result0 result0 0 3f
xload_result1 result1 sink_result1 vbench 0 bench_inv
cwire_result1 result1 0 3f
xload_result2 result2 sink_result2 vbench 0 bench_inv
cwire_result2 result2 0 3f
xload_result3 result3 sink_result3 vbench 0 bench_inv
cwire_result3 result3 0 3f
xload_result4 result4 sink_result4 vbench 0 bench_inv
cwire_result4 result4 0 3f
xload_result5 result5 sink_result5 vbench 0 bench_inv
cwire_result5 result5 0 3f
xload_result6 result6 sink_result6 vbench 0 bench_inv
cwire_result6 result6 0 3f
xload_result7 result7 sink_result7 vbench 0 bench_inv
cwire_result7 result7 0 3f
xload_result8 result8 sink_result8 vbench 0 bench_inv
cwire_result8 result8 0 3f
xload_result9 result9 sink_result9 vbench 0 bench_inv
cwire_result9 result9 0 3f
xload_result10 result10 sink_result10 vbench 0 bench_inv
cwire_result10 result10 0 3f
xload_result11 result11 sink_result11 vbench 0 bench_inv
cwire_result11 result11 0 3f
xload_busy busy sink_busy vbench 0 bench_inv
cwire_busy busy 0 3f
xload_done done sink_done vbench 0 bench_inv
cwire_done done 0 3f
xload_q0 q0 sink_q0 vbench 0 bench_inv
cwire_q0 q0 0 3f
xload_q1 q1 sink_q1 vbench 0 bench_inv
cwire_q1 q1 0 3f
xload_q2 q2 sink_q2 vbench 0 bench_inv
cwire_q2 q2 0 3f
xload_q3 q3 sink_q3 vbench 0 bench_inv
cwire_q3 q3 0 3f
* preload the weights
* The array is extracted flat, so the preloads take its flat names (xr0b0_q for xr0b0.q).
.ic v(xip.xcol.xarray.xr0b0_q)={vdd*bit(weight0,0)} v(xip.xcol.xarray.xr0b0_qb)={vdd*(1-bit(weight0,0))}
.ic v(xip.xcol.xarray.xr0b1_q)={vdd*bit(weight0,1)} v(xip.xcol.xarray.xr0b1_qb)={vdd*(1-bit(weight0,1))}
.ic v(xip.xcol.xarray.xr0b2_q)={vdd*bit(weight0,2)} v(xip.xcol.xarray.xr0b2_qb)={vdd*(1-bit(weight0,2))}
.ic v(xip.xcol.xarray.xr0b3_q)={vdd*bit(weight0,3)} v(xip.xcol.xarray.xr0b3_qb)={vdd*(1-bit(weight0,3))}
.ic v(xip.xcol.xarray.xr1b0_q)={vdd*bit(weight1,0)} v(xip.xcol.xarray.xr1b0_qb)={vdd*(1-bit(weight1,0))}
.ic v(xip.xcol.xarray.xr1b1_q)={vdd*bit(weight1,1)} v(xip.xcol.xarray.xr1b1_qb)={vdd*(1-bit(weight1,1))}
.ic v(xip.xcol.xarray.xr1b2_q)={vdd*bit(weight1,2)} v(xip.xcol.xarray.xr1b2_qb)={vdd*(1-bit(weight1,2))}
.ic v(xip.xcol.xarray.xr1b3_q)={vdd*bit(weight1,3)} v(xip.xcol.xarray.xr1b3_qb)={vdd*(1-bit(weight1,3))}
.ic v(xip.xcol.xarray.xr2b0_q)={vdd*bit(weight2,0)} v(xip.xcol.xarray.xr2b0_qb)={vdd*(1-bit(weight2,0))}
.ic v(xip.xcol.xarray.xr2b1_q)={vdd*bit(weight2,1)} v(xip.xcol.xarray.xr2b1_qb)={vdd*(1-bit(weight2,1))}
.ic v(xip.xcol.xarray.xr2b2_q)={vdd*bit(weight2,2)} v(xip.xcol.xarray.xr2b2_qb)={vdd*(1-bit(weight2,2))}
.ic v(xip.xcol.xarray.xr2b3_q)={vdd*bit(weight2,3)} v(xip.xcol.xarray.xr2b3_qb)={vdd*(1-bit(weight2,3))}
.ic v(xip.xcol.xarray.xr3b0_q)={vdd*bit(weight3,0)} v(xip.xcol.xarray.xr3b0_qb)={vdd*(1-bit(weight3,0))}
.ic v(xip.xcol.xarray.xr3b1_q)={vdd*bit(weight3,1)} v(xip.xcol.xarray.xr3b1_qb)={vdd*(1-bit(weight3,1))}
.ic v(xip.xcol.xarray.xr3b2_q)={vdd*bit(weight3,2)} v(xip.xcol.xarray.xr3b2_qb)={vdd*(1-bit(weight3,2))}
.ic v(xip.xcol.xarray.xr3b3_q)={vdd*bit(weight3,3)} v(xip.xcol.xarray.xr3b3_qb)={vdd*(1-bit(weight3,3))}
.ic v(xip.xcol.xarray.xr4b0_q)={vdd*bit(weight4,0)} v(xip.xcol.xarray.xr4b0_qb)={vdd*(1-bit(weight4,0))}
.ic v(xip.xcol.xarray.xr4b1_q)={vdd*bit(weight4,1)} v(xip.xcol.xarray.xr4b1_qb)={vdd*(1-bit(weight4,1))}
.ic v(xip.xcol.xarray.xr4b2_q)={vdd*bit(weight4,2)} v(xip.xcol.xarray.xr4b2_qb)={vdd*(1-bit(weight4,2))}
.ic v(xip.xcol.xarray.xr4b3_q)={vdd*bit(weight4,3)} v(xip.xcol.xarray.xr4b3_qb)={vdd*(1-bit(weight4,3))}
.ic v(xip.xcol.xarray.xr5b0_q)={vdd*bit(weight5,0)} v(xip.xcol.xarray.xr5b0_qb)={vdd*(1-bit(weight5,0))}
.ic v(xip.xcol.xarray.xr5b1_q)={vdd*bit(weight5,1)} v(xip.xcol.xarray.xr5b1_qb)={vdd*(1-bit(weight5,1))}
.ic v(xip.xcol.xarray.xr5b2_q)={vdd*bit(weight5,2)} v(xip.xcol.xarray.xr5b2_qb)={vdd*(1-bit(weight5,2))}
.ic v(xip.xcol.xarray.xr5b3_q)={vdd*bit(weight5,3)} v(xip.xcol.xarray.xr5b3_qb)={vdd*(1-bit(weight5,3))}
.ic v(xip.xcol.xarray.xr6b0_q)={vdd*bit(weight6,0)} v(xip.xcol.xarray.xr6b0_qb)={vdd*(1-bit(weight6,0))}
.ic v(xip.xcol.xarray.xr6b1_q)={vdd*bit(weight6,1)} v(xip.xcol.xarray.xr6b1_qb)={vdd*(1-bit(weight6,1))}
.ic v(xip.xcol.xarray.xr6b2_q)={vdd*bit(weight6,2)} v(xip.xcol.xarray.xr6b2_qb)={vdd*(1-bit(weight6,2))}
.ic v(xip.xcol.xarray.xr6b3_q)={vdd*bit(weight6,3)} v(xip.xcol.xarray.xr6b3_qb)={vdd*(1-bit(weight6,3))}
.ic v(xip.xcol.xarray.xr7b0_q)={vdd*bit(weight7,0)} v(xip.xcol.xarray.xr7b0_qb)={vdd*(1-bit(weight7,0))}
.ic v(xip.xcol.xarray.xr7b1_q)={vdd*bit(weight7,1)} v(xip.xcol.xarray.xr7b1_qb)={vdd*(1-bit(weight7,1))}
.ic v(xip.xcol.xarray.xr7b2_q)={vdd*bit(weight7,2)} v(xip.xcol.xarray.xr7b2_qb)={vdd*(1-bit(weight7,2))}
.ic v(xip.xcol.xarray.xr7b3_q)={vdd*bit(weight7,3)} v(xip.xcol.xarray.xr7b3_qb)={vdd*(1-bit(weight7,3))}
.ic v(xip.xcol.xarray.xr8b0_q)={vdd*bit(weight8,0)} v(xip.xcol.xarray.xr8b0_qb)={vdd*(1-bit(weight8,0))}
.ic v(xip.xcol.xarray.xr8b1_q)={vdd*bit(weight8,1)} v(xip.xcol.xarray.xr8b1_qb)={vdd*(1-bit(weight8,1))}
.ic v(xip.xcol.xarray.xr8b2_q)={vdd*bit(weight8,2)} v(xip.xcol.xarray.xr8b2_qb)={vdd*(1-bit(weight8,2))}
.ic v(xip.xcol.xarray.xr8b3_q)={vdd*bit(weight8,3)} v(xip.xcol.xarray.xr8b3_qb)={vdd*(1-bit(weight8,3))}
.ic v(xip.xcol.xarray.xr9b0_q)={vdd*bit(weight9,0)} v(xip.xcol.xarray.xr9b0_qb)={vdd*(1-bit(weight9,0))}
.ic v(xip.xcol.xarray.xr9b1_q)={vdd*bit(weight9,1)} v(xip.xcol.xarray.xr9b1_qb)={vdd*(1-bit(weight9,1))}
.ic v(xip.xcol.xarray.xr9b2_q)={vdd*bit(weight9,2)} v(xip.xcol.xarray.xr9b2_qb)={vdd*(1-bit(weight9,2))}
.ic v(xip.xcol.xarray.xr9b3_q)={vdd*bit(weight9,3)} v(xip.xcol.xarray.xr9b3_qb)={vdd*(1-bit(weight9,3))}
.ic v(xip.xcol.xarray.xr10b0_q)={vdd*bit(weight10,0)} v(xip.xcol.xarray.xr10b0_qb)={vdd*(1-bit(weight10,0))}
.ic v(xip.xcol.xarray.xr10b1_q)={vdd*bit(weight10,1)} v(xip.xcol.xarray.xr10b1_qb)={vdd*(1-bit(weight10,1))}
.ic v(xip.xcol.xarray.xr10b2_q)={vdd*bit(weight10,2)} v(xip.xcol.xarray.xr10b2_qb)={vdd*(1-bit(weight10,2))}
.ic v(xip.xcol.xarray.xr10b3_q)={vdd*bit(weight10,3)} v(xip.xcol.xarray.xr10b3_qb)={vdd*(1-bit(weight10,3))}
.ic v(xip.xcol.xarray.xr11b0_q)={vdd*bit(weight11,0)} v(xip.xcol.xarray.xr11b0_qb)={vdd*(1-bit(weight11,0))}
.ic v(xip.xcol.xarray.xr11b1_q)={vdd*bit(weight11,1)} v(xip.xcol.xarray.xr11b1_qb)={vdd*(1-bit(weight11,1))}
.ic v(xip.xcol.xarray.xr11b2_q)={vdd*bit(weight11,2)} v(xip.xcol.xarray.xr11b2_qb)={vdd*(1-bit(weight11,2))}
.ic v(xip.xcol.xarray.xr11b3_q)={vdd*bit(weight11,3)} v(xip.xcol.xarray.xr11b3_qb)={vdd*(1-bit(weight11,3))}
.ic v(xip.xcol.xarray.xr12b0_q)={vdd*bit(weight12,0)} v(xip.xcol.xarray.xr12b0_qb)={vdd*(1-bit(weight12,0))}
.ic v(xip.xcol.xarray.xr12b1_q)={vdd*bit(weight12,1)} v(xip.xcol.xarray.xr12b1_qb)={vdd*(1-bit(weight12,1))}
.ic v(xip.xcol.xarray.xr12b2_q)={vdd*bit(weight12,2)} v(xip.xcol.xarray.xr12b2_qb)={vdd*(1-bit(weight12,2))}
.ic v(xip.xcol.xarray.xr12b3_q)={vdd*bit(weight12,3)} v(xip.xcol.xarray.xr12b3_qb)={vdd*(1-bit(weight12,3))}
.ic v(xip.xcol.xarray.xr13b0_q)={vdd*bit(weight13,0)} v(xip.xcol.xarray.xr13b0_qb)={vdd*(1-bit(weight13,0))}
.ic v(xip.xcol.xarray.xr13b1_q)={vdd*bit(weight13,1)} v(xip.xcol.xarray.xr13b1_qb)={vdd*(1-bit(weight13,1))}
.ic v(xip.xcol.xarray.xr13b2_q)={vdd*bit(weight13,2)} v(xip.xcol.xarray.xr13b2_qb)={vdd*(1-bit(weight13,2))}
.ic v(xip.xcol.xarray.xr13b3_q)={vdd*bit(weight13,3)} v(xip.xcol.xarray.xr13b3_qb)={vdd*(1-bit(weight13,3))}
.ic v(xip.xcol.xarray.xr14b0_q)={vdd*bit(weight14,0)} v(xip.xcol.xarray.xr14b0_qb)={vdd*(1-bit(weight14,0))}
.ic v(xip.xcol.xarray.xr14b1_q)={vdd*bit(weight14,1)} v(xip.xcol.xarray.xr14b1_qb)={vdd*(1-bit(weight14,1))}
.ic v(xip.xcol.xarray.xr14b2_q)={vdd*bit(weight14,2)} v(xip.xcol.xarray.xr14b2_qb)={vdd*(1-bit(weight14,2))}
.ic v(xip.xcol.xarray.xr14b3_q)={vdd*bit(weight14,3)} v(xip.xcol.xarray.xr14b3_qb)={vdd*(1-bit(weight14,3))}
.ic v(xip.xcol.xarray.xr15b0_q)={vdd*bit(weight15,0)} v(xip.xcol.xarray.xr15b0_qb)={vdd*(1-bit(weight15,0))}
.ic v(xip.xcol.xarray.xr15b1_q)={vdd*bit(weight15,1)} v(xip.xcol.xarray.xr15b1_qb)={vdd*(1-bit(weight15,1))}
.ic v(xip.xcol.xarray.xr15b2_q)={vdd*bit(weight15,2)} v(xip.xcol.xarray.xr15b2_qb)={vdd*(1-bit(weight15,2))}
.ic v(xip.xcol.xarray.xr15b3_q)={vdd*bit(weight15,3)} v(xip.xcol.xarray.xr15b3_qb)={vdd*(1-bit(weight15,3))}
