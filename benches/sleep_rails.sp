Settled rails of the IP in sleep
.include $ROOT/benches/ip_fixture.sp

* hold the IP asleep with its clocks stopped and rst_n low
v_sleep s_sleep 0 {vdd}
v_rst s_rst_n 0 0
v_clk s_clk 0 0
v_start s_start 0 0
v_x_high s_x_high 0 {vdd}
v_x_low s_x_low 0 0
v_clk_port s_clk_port 0 0
v_a0 s_a0 0 0
v_a1 s_a1 0 0
v_a2 s_a2 0 0
v_a3 s_a3 0 0
v_we s_we 0 0
v_d s_d 0 0

.option klu

* The capacitors are open in the operating point, so VDDS and VSST take the
* levels that leakage sets after microseconds of sleep.
.control
op
let vdds_mv = 1000 * v(xip.vdds)
let vsst_v = v(xip.xcol.vsst)
let sleep_ua = -1e6 * i(vdd)
echo "vdds_sleep_mv = $&vdds_mv"
echo "vsst_sleep_v = $&vsst_v"
echo "sleep_ua = $&sleep_ua"
.endc
.end
