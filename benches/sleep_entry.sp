Entry of the IP into sleep from a settled awake state
.csparam vsup={vdd}
.include $ROOT/benches/ip_fixture.sp

* The IP starts awake and idle from its operating point: both clocks low,
* rst_n low, SLEEP low. SLEEP rises at 2 ns. Once the switches are off the
* rails drift by leakage alone, which at ff takes VDDS and VSST out of their
* 5 % bands within a few hundred ns, so the run takes long steps once the
* switches have turned.
v_sleep s_sleep 0 pwl(0 0 2n 0 2.05n {vdd})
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

* relax reltol to the simulator's default, since the bench checks levels and 5 % bands
.option reltol=1e-3

.control
set wr_singlescale
set wr_vecnames
echo "vdd $&vsup" > checks.txt
save v(sleep) v(xip.vdds) v(xip.xcol.vsst) i(vdd) v(xip.xcol.xfooter.gate) v(xip.xheader.gate)
+ v(xip.in0) v(xip.in1) v(xip.in2) v(xip.in3) v(xip.in4) v(xip.in5) v(xip.in6) v(xip.in7) v(xip.in8) v(xip.in9) v(xip.in10) v(xip.in11) v(xip.in12) v(xip.in13) v(xip.in14) v(xip.in15)
+ v(result0) v(result1) v(result2) v(result3) v(result4) v(result5) v(result6) v(result7) v(result8) v(result9) v(result10) v(result11) v(busy) v(done)
+ v(xip.xcol.xarray.xr3b0_q) v(xip.xcol.xarray.xr3b1_q) v(xip.xcol.xarray.xr3b2_q) v(xip.xcol.xarray.xr3b3_q)
+ v(xip.xcol.xarray.xr14b0_q) v(xip.xcol.xarray.xr14b1_q) v(xip.xcol.xarray.xr14b2_q) v(xip.xcol.xarray.xr14b3_q)
tran 100p 400n 0 10n
rusage time

* name the probed nodes for the checks
let supply_ma = -1000 * i(vdd)
let vdds = v(xip.vdds)
let vsst = v(xip.xcol.vsst)
let footer0 = v(xip.xcol.xfooter.gate)
let header0 = v(xip.xheader.gate)
let clamp_in0 = v(xip.in0)
let clamp_in1 = v(xip.in1)
let clamp_in2 = v(xip.in2)
let clamp_in3 = v(xip.in3)
let clamp_in4 = v(xip.in4)
let clamp_in5 = v(xip.in5)
let clamp_in6 = v(xip.in6)
let clamp_in7 = v(xip.in7)
let clamp_in8 = v(xip.in8)
let clamp_in9 = v(xip.in9)
let clamp_in10 = v(xip.in10)
let clamp_in11 = v(xip.in11)
let clamp_in12 = v(xip.in12)
let clamp_in13 = v(xip.in13)
let clamp_in14 = v(xip.in14)
let clamp_in15 = v(xip.in15)
let flag0 = v(busy)
let flag1 = v(done)
let rowa0 = v(xip.xcol.xarray.xr3b0_q)
let rowa1 = v(xip.xcol.xarray.xr3b1_q)
let rowa2 = v(xip.xcol.xarray.xr3b2_q)
let rowa3 = v(xip.xcol.xarray.xr3b3_q)
let rowb0 = v(xip.xcol.xarray.xr14b0_q)
let rowb1 = v(xip.xcol.xarray.xr14b1_q)
let rowb2 = v(xip.xcol.xarray.xr14b2_q)
let rowb3 = v(xip.xcol.xarray.xr14b3_q)
wrdata entry.txt v(sleep) vdds vsst supply_ma footer0 header0
+ clamp_in0 clamp_in1 clamp_in2 clamp_in3 clamp_in4 clamp_in5 clamp_in6 clamp_in7 clamp_in8 clamp_in9 clamp_in10 clamp_in11 clamp_in12 clamp_in13 clamp_in14 clamp_in15
+ v(result0) v(result1) v(result2) v(result3) v(result4) v(result5) v(result6) v(result7) v(result8) v(result9) v(result10) v(result11) flag0 flag1
+ rowa0 rowa1 rowa2 rowa3 rowb0 rowb1 rowb2 rowb3

* check both switches on and the outputs and weights before SLEEP rises
echo "sample entry.txt footer 1.9e-9 1" >> checks.txt
echo "sample entry.txt header 1.9e-9 0" >> checks.txt
echo "low entry.txt clamp_in 1.9e-9 0.05" >> checks.txt
echo "sample entry.txt rowa 1.9e-9 7" >> checks.txt
echo "sample entry.txt rowb 1.9e-9 8" >> checks.txt

* check both switches off, the outputs low and the weights kept once the switches have turned and at the end
echo "low entry.txt footer 12e-9 0.05" >> checks.txt
echo "sample entry.txt header 12e-9 1" >> checks.txt
echo "low entry.txt clamp_in 12e-9 0.05" >> checks.txt
echo "low entry.txt result 12e-9 0.05" >> checks.txt
echo "low entry.txt flag 12e-9 0.05" >> checks.txt
echo "low entry.txt clamp_in 399e-9 0.05" >> checks.txt
echo "low entry.txt result 399e-9 0.05" >> checks.txt
echo "low entry.txt flag 399e-9 0.05" >> checks.txt
echo "sample entry.txt rowa 399e-9 7" >> checks.txt
echo "sample entry.txt rowb 399e-9 8" >> checks.txt

* check that VDDS and VSST leave their rails, and give the peak current
echo "entry entry.txt sleep vdds vsst 399e-9" >> checks.txt
echo "peak entry.txt supply_ma 2e-9 399e-9 entry_peak_ma" >> checks.txt
.endc
.end
