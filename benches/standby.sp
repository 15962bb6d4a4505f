Standby leakage of the IP in sleep
.csparam vsup={vdd}

* KLU takes the operating point with both switched domains afloat in about a fifth of the
* time of the default solver, to the same figures.
.option klu

* start Newton from the logic levels
* The project's noopiter sends every operating point straight to gmin stepping, which took
* 560 to 660 iterations a run here. From the levels of benches/ip_nodesets.sp plain Newton
* converged in 37 iterations at ff to the same VDDS, VSST and supply current. A run whose
* Newton fails still falls back to gmin stepping.
.option noopiter=0
.include $ROOT/benches/ip_nodesets.sp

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
.include $ROOT/top/cim_ip.sp
.include $ROOT/top/sequencer_netlist.sp
.include $ROOT/benches/bench_inv.sp

.func bit(w, b) {floor(w / pow(2, b)) - 2 * floor(w / pow(2, b + 1))}
.param weight0=15 weight1=15 weight2=15 weight3=15 weight4=15 weight5=15 weight6=15 weight7=15
+ weight8=15 weight9=15 weight10=15 weight11=15 weight12=15 weight13=15 weight14=15 weight15=15
.param asleep=1 release=0 level=0

* Each run starts from its operating point, where the capacitors are open, so VDDS and VSST
* begin at the levels that leakage alone sets after microseconds of sleep. The short transient
* checks that they stay there, and the mean currents are taken over 4 to 6 ns. Both clocks
* are stopped low. The host inputs are held at one level in each run, because an input that
* moves in sleep drives displacement current into the sequencer's domain for many ns.
* The currents asleep are flat, so those runs take steps of up to 0.5 ns; the run awake
* keeps 50 ps, since its mean moved from 19.75 to 17.88 uA at 0.5 ns.

vdd vdd 0 {vdd}
vss vss 0 0

* feed the loads on the outputs apart
vbench vbench 0 {vdd}

* hold SLEEP, both clocks and reset
* The host's sources sit on the pins, so that any current that a pin draws is counted.
vsleep sleep 0 {vdd*asleep}
vclk clk 0 0
vsram_clk sram_clk 0 0
vrst rst_n 0 pwl(0 0 1n 0 1.05n {vdd*release})

* hold the activations, start and the SRAM port's inputs
vx x 0 {vdd*level}
vstart start 0 {vdd*level}
vport port 0 {vdd*level}

* place the IP
xip vdd vss sleep clk rst_n start x x x x x x x x x x x x x x x x x x x x x x x x x x x x x x x x x
+ x x x x x x x x x x x x x x x x x x x x x x x x x x x x x x x result0 result1 result2 result3
+ result4 result5 result6 result7 result8 result9 result10 result11 busy done sram_clk port port
+ port port port port port port port q0 q1 q2 q3 cim_ip

* load each output as a host input and its wire
xload_result0 result0 sink_result0 vbench vss bench_inv
cwire_result0 result0 vss 3f
xload_result1 result1 sink_result1 vbench vss bench_inv
cwire_result1 result1 vss 3f
xload_result2 result2 sink_result2 vbench vss bench_inv
cwire_result2 result2 vss 3f
xload_result3 result3 sink_result3 vbench vss bench_inv
cwire_result3 result3 vss 3f
xload_result4 result4 sink_result4 vbench vss bench_inv
cwire_result4 result4 vss 3f
xload_result5 result5 sink_result5 vbench vss bench_inv
cwire_result5 result5 vss 3f
xload_result6 result6 sink_result6 vbench vss bench_inv
cwire_result6 result6 vss 3f
xload_result7 result7 sink_result7 vbench vss bench_inv
cwire_result7 result7 vss 3f
xload_result8 result8 sink_result8 vbench vss bench_inv
cwire_result8 result8 vss 3f
xload_result9 result9 sink_result9 vbench vss bench_inv
cwire_result9 result9 vss 3f
xload_result10 result10 sink_result10 vbench vss bench_inv
cwire_result10 result10 vss 3f
xload_result11 result11 sink_result11 vbench vss bench_inv
cwire_result11 result11 vss 3f
xload_busy busy sink_busy vbench vss bench_inv
cwire_busy busy vss 3f
xload_done done sink_done vbench vss bench_inv
cwire_done done vss 3f
xload_q0 q0 sink_q0 vbench vss bench_inv
cwire_q0 q0 vss 3f
xload_q1 q1 sink_q1 vbench vss bench_inv
cwire_q1 q1 vss 3f
xload_q2 q2 sink_q2 vbench vss bench_inv
cwire_q2 q2 vss 3f
xload_q3 q3 sink_q3 vbench vss bench_inv
cwire_q3 q3 vss 3f

* preload the weights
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

.control
echo "vdd $&vsup" > checks.txt
save i(vdd) i(vsleep) i(vclk) i(vsram_clk) i(vrst) i(vx) i(vstart) i(vport) v(xip.vdds) v(xip.xcol.vsst) @n.xip.xheader.xmh.nsg13_lv_pmos[ids] @n.xip.xcol.xfooter.xmf.nsg13_lv_nmos[ids]

* run 1: asleep, weight 15 in every row, inputs low
tran 50p 6n 0 0.5n
rusage time
meas tran supply avg i(vdd) from=4n to=6n
let pin_current = i(vsleep) + i(vclk) + i(vsram_clk) + i(vrst) + i(vx) + i(vstart) + i(vport)
meas tran pins avg pin_current from=4n to=6n
let supply_ua = -supply * 1e6
let inputs_ua = -pins * 1e6
if inputs_ua < 0
let inputs_ua = 0
end
let leakage = supply_ua + inputs_ua
meas tran header avg @n.xip.xheader.xmh.nsg13_lv_pmos[ids] from=4n to=6n
meas tran footer avg @n.xip.xcol.xfooter.xmf.nsg13_lv_nmos[ids] from=4n to=6n
let sequencer_ua = abs(header) * 1e6
let tree_ua = abs(footer) * 1e6
let array_port_ua = supply_ua - sequencer_ua - tree_ua
echo "max leakage_ua $&leakage" >> checks.txt
echo "max array_port_ua $&array_port_ua" >> checks.txt
echo "max tree_ua $&tree_ua" >> checks.txt
echo "max sequencer_ua $&sequencer_ua" >> checks.txt
echo "max inputs_ua $&inputs_ua" >> checks.txt
let vdds_v = v(xip.vdds)[0]
let vsst_v = v(xip.xcol.vsst)[0]
meas tran vdds_end find v(xip.vdds) at=6n
meas tran vsst_end find v(xip.xcol.vsst) at=6n
let vdds_drift_mv = (vdds_end - vdds_v) * 1e3
let vsst_drift_mv = (vsst_end - vsst_v) * 1e3
echo "vdds_v = $&vdds_v"
echo "vsst_v = $&vsst_v"
echo "vdds_drift_mv = $&vdds_drift_mv"
echo "vsst_drift_mv = $&vsst_drift_mv"

* run 2: asleep, weight 15 in every row, inputs high
alterparam level=1
reset
* reset drops the saved device currents, so save them again
save i(vdd) i(vsleep) i(vclk) i(vsram_clk) i(vrst) i(vx) i(vstart) i(vport) v(xip.vdds) v(xip.xcol.vsst) @n.xip.xheader.xmh.nsg13_lv_pmos[ids] @n.xip.xcol.xfooter.xmf.nsg13_lv_nmos[ids]
tran 50p 6n 0 0.5n
rusage time
meas tran supply avg i(vdd) from=4n to=6n
let pin_current = i(vsleep) + i(vclk) + i(vsram_clk) + i(vrst) + i(vx) + i(vstart) + i(vport)
meas tran pins avg pin_current from=4n to=6n
let supply_ua = -supply * 1e6
let inputs_ua = -pins * 1e6
if inputs_ua < 0
let inputs_ua = 0
end
let leakage = supply_ua + inputs_ua
meas tran header avg @n.xip.xheader.xmh.nsg13_lv_pmos[ids] from=4n to=6n
meas tran footer avg @n.xip.xcol.xfooter.xmf.nsg13_lv_nmos[ids] from=4n to=6n
let sequencer_ua = abs(header) * 1e6
let tree_ua = abs(footer) * 1e6
let array_port_ua = supply_ua - sequencer_ua - tree_ua
echo "max leakage_ua $&leakage" >> checks.txt
echo "max array_port_ua $&array_port_ua" >> checks.txt
echo "max tree_ua $&tree_ua" >> checks.txt
echo "max sequencer_ua $&sequencer_ua" >> checks.txt
echo "max inputs_ua $&inputs_ua" >> checks.txt
let vdds_v = v(xip.vdds)[0]
let vsst_v = v(xip.xcol.vsst)[0]
meas tran vdds_end find v(xip.vdds) at=6n
meas tran vsst_end find v(xip.xcol.vsst) at=6n
let vdds_drift_mv = (vdds_end - vdds_v) * 1e3
let vsst_drift_mv = (vsst_end - vsst_v) * 1e3
echo "vdds_v = $&vdds_v"
echo "vsst_v = $&vsst_v"
echo "vdds_drift_mv = $&vdds_drift_mv"
echo "vsst_drift_mv = $&vsst_drift_mv"

* run 3: asleep, weight 0 in every row, inputs high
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
* reset drops the saved device currents, so save them again
save i(vdd) i(vsleep) i(vclk) i(vsram_clk) i(vrst) i(vx) i(vstart) i(vport) v(xip.vdds) v(xip.xcol.vsst) @n.xip.xheader.xmh.nsg13_lv_pmos[ids] @n.xip.xcol.xfooter.xmf.nsg13_lv_nmos[ids]
tran 50p 6n 0 0.5n
rusage time
meas tran supply avg i(vdd) from=4n to=6n
let pin_current = i(vsleep) + i(vclk) + i(vsram_clk) + i(vrst) + i(vx) + i(vstart) + i(vport)
meas tran pins avg pin_current from=4n to=6n
let supply_ua = -supply * 1e6
let inputs_ua = -pins * 1e6
if inputs_ua < 0
let inputs_ua = 0
end
let leakage = supply_ua + inputs_ua
meas tran header avg @n.xip.xheader.xmh.nsg13_lv_pmos[ids] from=4n to=6n
meas tran footer avg @n.xip.xcol.xfooter.xmf.nsg13_lv_nmos[ids] from=4n to=6n
let sequencer_ua = abs(header) * 1e6
let tree_ua = abs(footer) * 1e6
let array_port_ua = supply_ua - sequencer_ua - tree_ua
echo "max leakage_ua $&leakage" >> checks.txt
echo "max array_port_ua $&array_port_ua" >> checks.txt
echo "max tree_ua $&tree_ua" >> checks.txt
echo "max sequencer_ua $&sequencer_ua" >> checks.txt
echo "max inputs_ua $&inputs_ua" >> checks.txt
let vdds_v = v(xip.vdds)[0]
let vsst_v = v(xip.xcol.vsst)[0]
meas tran vdds_end find v(xip.vdds) at=6n
meas tran vsst_end find v(xip.xcol.vsst) at=6n
let vdds_drift_mv = (vdds_end - vdds_v) * 1e3
let vsst_drift_mv = (vsst_end - vsst_v) * 1e3
echo "vdds_v = $&vdds_v"
echo "vsst_v = $&vsst_v"
echo "vdds_drift_mv = $&vdds_drift_mv"
echo "vsst_drift_mv = $&vsst_drift_mv"

* run 4: asleep, weight 0 in every row, inputs low
alterparam level=0
reset
* reset drops the saved device currents, so save them again
save i(vdd) i(vsleep) i(vclk) i(vsram_clk) i(vrst) i(vx) i(vstart) i(vport) v(xip.vdds) v(xip.xcol.vsst) @n.xip.xheader.xmh.nsg13_lv_pmos[ids] @n.xip.xcol.xfooter.xmf.nsg13_lv_nmos[ids]
tran 50p 6n 0 0.5n
rusage time
meas tran supply avg i(vdd) from=4n to=6n
let pin_current = i(vsleep) + i(vclk) + i(vsram_clk) + i(vrst) + i(vx) + i(vstart) + i(vport)
meas tran pins avg pin_current from=4n to=6n
let supply_ua = -supply * 1e6
let inputs_ua = -pins * 1e6
if inputs_ua < 0
let inputs_ua = 0
end
let leakage = supply_ua + inputs_ua
meas tran header avg @n.xip.xheader.xmh.nsg13_lv_pmos[ids] from=4n to=6n
meas tran footer avg @n.xip.xcol.xfooter.xmf.nsg13_lv_nmos[ids] from=4n to=6n
let sequencer_ua = abs(header) * 1e6
let tree_ua = abs(footer) * 1e6
let array_port_ua = supply_ua - sequencer_ua - tree_ua
echo "max leakage_ua $&leakage" >> checks.txt
echo "max array_port_ua $&array_port_ua" >> checks.txt
echo "max tree_ua $&tree_ua" >> checks.txt
echo "max sequencer_ua $&sequencer_ua" >> checks.txt
echo "max inputs_ua $&inputs_ua" >> checks.txt
let vdds_v = v(xip.vdds)[0]
let vsst_v = v(xip.xcol.vsst)[0]
meas tran vdds_end find v(xip.vdds) at=6n
meas tran vsst_end find v(xip.xcol.vsst) at=6n
let vdds_drift_mv = (vdds_end - vdds_v) * 1e3
let vsst_drift_mv = (vsst_end - vsst_v) * 1e3
echo "vdds_v = $&vdds_v"
echo "vsst_v = $&vsst_v"
echo "vdds_drift_mv = $&vdds_drift_mv"
echo "vsst_drift_mv = $&vsst_drift_mv"

* run 5: asleep, the column bench's random pattern, inputs low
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
* reset drops the saved device currents, so save them again
save i(vdd) i(vsleep) i(vclk) i(vsram_clk) i(vrst) i(vx) i(vstart) i(vport) v(xip.vdds) v(xip.xcol.vsst) @n.xip.xheader.xmh.nsg13_lv_pmos[ids] @n.xip.xcol.xfooter.xmf.nsg13_lv_nmos[ids]
tran 50p 6n 0 0.5n
rusage time
meas tran supply avg i(vdd) from=4n to=6n
let pin_current = i(vsleep) + i(vclk) + i(vsram_clk) + i(vrst) + i(vx) + i(vstart) + i(vport)
meas tran pins avg pin_current from=4n to=6n
let supply_ua = -supply * 1e6
let inputs_ua = -pins * 1e6
if inputs_ua < 0
let inputs_ua = 0
end
let leakage = supply_ua + inputs_ua
meas tran header avg @n.xip.xheader.xmh.nsg13_lv_pmos[ids] from=4n to=6n
meas tran footer avg @n.xip.xcol.xfooter.xmf.nsg13_lv_nmos[ids] from=4n to=6n
let sequencer_ua = abs(header) * 1e6
let tree_ua = abs(footer) * 1e6
let array_port_ua = supply_ua - sequencer_ua - tree_ua
echo "max leakage_ua $&leakage" >> checks.txt
echo "max array_port_ua $&array_port_ua" >> checks.txt
echo "max tree_ua $&tree_ua" >> checks.txt
echo "max sequencer_ua $&sequencer_ua" >> checks.txt
echo "max inputs_ua $&inputs_ua" >> checks.txt
let vdds_v = v(xip.vdds)[0]
let vsst_v = v(xip.xcol.vsst)[0]
meas tran vdds_end find v(xip.vdds) at=6n
meas tran vsst_end find v(xip.xcol.vsst) at=6n
let vdds_drift_mv = (vdds_end - vdds_v) * 1e3
let vsst_drift_mv = (vsst_end - vsst_v) * 1e3
echo "vdds_v = $&vdds_v"
echo "vsst_v = $&vsst_v"
echo "vdds_drift_mv = $&vdds_drift_mv"
echo "vsst_drift_mv = $&vsst_drift_mv"

* run 6: asleep, the column bench's random pattern, inputs high
alterparam level=1
reset
* reset drops the saved device currents, so save them again
save i(vdd) i(vsleep) i(vclk) i(vsram_clk) i(vrst) i(vx) i(vstart) i(vport) v(xip.vdds) v(xip.xcol.vsst) @n.xip.xheader.xmh.nsg13_lv_pmos[ids] @n.xip.xcol.xfooter.xmf.nsg13_lv_nmos[ids]
tran 50p 6n 0 0.5n
rusage time
meas tran supply avg i(vdd) from=4n to=6n
let pin_current = i(vsleep) + i(vclk) + i(vsram_clk) + i(vrst) + i(vx) + i(vstart) + i(vport)
meas tran pins avg pin_current from=4n to=6n
let supply_ua = -supply * 1e6
let inputs_ua = -pins * 1e6
if inputs_ua < 0
let inputs_ua = 0
end
let leakage = supply_ua + inputs_ua
meas tran header avg @n.xip.xheader.xmh.nsg13_lv_pmos[ids] from=4n to=6n
meas tran footer avg @n.xip.xcol.xfooter.xmf.nsg13_lv_nmos[ids] from=4n to=6n
let sequencer_ua = abs(header) * 1e6
let tree_ua = abs(footer) * 1e6
let array_port_ua = supply_ua - sequencer_ua - tree_ua
echo "max leakage_ua $&leakage" >> checks.txt
echo "max array_port_ua $&array_port_ua" >> checks.txt
echo "max tree_ua $&tree_ua" >> checks.txt
echo "max sequencer_ua $&sequencer_ua" >> checks.txt
echo "max inputs_ua $&inputs_ua" >> checks.txt
let vdds_v = v(xip.vdds)[0]
let vsst_v = v(xip.xcol.vsst)[0]
meas tran vdds_end find v(xip.vdds) at=6n
meas tran vsst_end find v(xip.xcol.vsst) at=6n
let vdds_drift_mv = (vdds_end - vdds_v) * 1e3
let vsst_drift_mv = (vsst_end - vsst_v) * 1e3
echo "vdds_v = $&vdds_v"
echo "vsst_v = $&vsst_v"
echo "vdds_drift_mv = $&vdds_drift_mv"
echo "vsst_drift_mv = $&vsst_drift_mv"

* run 7: awake and idle, weight 15 in every row, inputs high, reset released at 1 ns
alterparam weight0=15
alterparam weight1=15
alterparam weight2=15
alterparam weight3=15
alterparam weight4=15
alterparam weight5=15
alterparam weight6=15
alterparam weight7=15
alterparam weight8=15
alterparam weight9=15
alterparam weight10=15
alterparam weight11=15
alterparam weight12=15
alterparam weight13=15
alterparam weight14=15
alterparam weight15=15
alterparam asleep=0
alterparam release=1
reset
* The nodesets leave the sequencer out, and from them Newton failed on the awake IP
* before falling back to gmin stepping, so this run goes straight to gmin stepping.
option noopiter
* reset drops the saved device currents, so save them again
save i(vdd) i(vsleep) i(vclk) i(vsram_clk) i(vrst) i(vx) i(vstart) i(vport) v(xip.vdds) v(xip.xcol.vsst) @n.xip.xheader.xmh.nsg13_lv_pmos[ids] @n.xip.xcol.xfooter.xmf.nsg13_lv_nmos[ids]
tran 50p 6n
rusage time
meas tran supply avg i(vdd) from=4n to=6n
let pin_current = i(vsleep) + i(vclk) + i(vsram_clk) + i(vrst) + i(vx) + i(vstart) + i(vport)
meas tran pins avg pin_current from=4n to=6n
let supply_ua = -supply * 1e6
let inputs_ua = -pins * 1e6
if inputs_ua < 0
let inputs_ua = 0
end
let leakage = supply_ua + inputs_ua
echo "max awake_ua $&leakage" >> checks.txt
.endc
.end
