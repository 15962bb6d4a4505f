Wake of the IP from a settled sleep
.csparam vsup={vdd}
.include $ROOT/benches/ip_fixture.sp

* rails settled in sleep
* VDDS and VSST start where leakage leaves them after a long sleep at ff, 1.32 V,
* 125 C: 14.7 mV and 1.262 V in the operating point of the sleep_rails bench
* (signoff sim signoff/cim_column.toml sleep_rails --corner ff). Leakage at the
* other corners is too small to move them in a short run, so every corner starts
* from the same share of its supply.
.param vdds_sleep={0.0111*vdd} vsst_sleep={0.9559*vdd}

* host timing
* SLEEP falls at 2 ns, and rst_n rises once the 20 ns wake budget has passed.
* The first clock edge E0 samples start. The sequencer launches col_in from E1,
* so the MAC of bit 3 is captured on E2, and col_mac must be stable by the
* capture time at slow before that edge (-0.1 ns, after it).
.param sleep_fall=2n wake_budget=20n first_edge=24n
.param period=4.4n launch_edge=1 capture=-0.1n
.csparam sleep_fall={sleep_fall} first_edge={first_edge}
.csparam period={period} launch_edge={launch_edge} capture={capture}

* lower SLEEP and release the reset
v_sleep s_sleep 0 pwl(0 {vdd} {sleep_fall} {vdd} {sleep_fall+50p} 0)
v_rst s_rst_n 0 pwl(0 0 {sleep_fall+wake_budget+0.5n} 0 {sleep_fall+wake_budget+0.55n} {vdd})

* clock the sequencer and pulse start across E0
v_clk s_clk 0 pulse(0 {vdd} {first_edge} 50p 50p {0.5*period-50p} {period})
v_start s_start 0 pwl(0 0 {first_edge-0.5*period} 0 {first_edge-0.5*period+50p} {vdd} {first_edge+0.5*period} {vdd} {first_edge+0.5*period+50p} 0)

* hold x, one driver for its ones and one for its zeros
v_x_high s_x_high 0 {vdd}
v_x_low s_x_low 0 0

* read rows 3 and 14 on SRAM clock edges at 23 and 28 ns
* Their weights 7 and 8 are complements, so every Q bit moves. Each address moves
* in the low phase before its edge, and WE and D stay low.
v_clk_port s_clk_port 0 pwl(0 0 23n 0 23.05n {vdd} 25.5n {vdd} 25.55n 0 28n 0 28.05n {vdd} 30.5n {vdd} 30.55n 0)
v_a0 s_a0 0 pwl(0 0 20.5n 0 20.55n {vdd} 26.75n {vdd} 26.8n 0)
v_a1 s_a1 0 pwl(0 0 20.5n 0 20.55n {vdd})
v_a2 s_a2 0 pwl(0 0 26.75n 0 26.8n {vdd})
v_a3 s_a3 0 pwl(0 0 26.75n 0 26.8n {vdd})
v_we s_we 0 0
v_d s_d 0 0

* start asleep
* At ss, -40 C the operating point of a domain held at a partial level by leakage
* alone did not converge within 17 CPU minutes. A 100 MOhm shunt on every node
* (10 nA at 1 V, below 0.5 % of the wake current) gives each node a path. KLU solves
* the IP about twice as fast as the default solver.
.ic v(xip.vdds)={vdds_sleep} v(xip.xcol.vsst)={vsst_sleep}

.option klu rshunt=1e8

* hold the logic levels of the sleeping IP in the operating point
* Gmin stepping took 3,900 Newton iterations and 330 of the 490 CPU s of a run at sf,
* -40 C. The tree, the port and the drivers now start from their logic levels asleep
* (benches/ip_sleep_ic.sp: the tree at VDD above its collapsed ground, the port idle
* with every register and sense amplifier at 1), and plain Newton settles the
* sequencer behind VDDS in about 25 iterations. Gmin stepping had left the floating
* tree anywhere from 0 to VDD at sf (median 0.71 V), where the shunts outweigh its
* leakage, and nodesets from the logic levels did not converge there. At sf the run
* gave the same wake time and a peak current 0.06 mA lower, on the hump of the
* footer emptying VSST, which now also empties the tree's nodes from VDD.
.param asleep=1 level=0
.include $ROOT/benches/ip_sleep_ic.sp
.option noopiter=0

* relax reltol
* The bench samples logic levels and times 5 % bands of the rails. At 1e-3 the
* header's slow gate ramp stopped the run with a time step too small at ss and
* at ff, -40 C, and 5e-4 moved the wake and the peak current by under 0.5 %.
.option reltol=5e-4

.control
set wr_singlescale
set wr_vecnames
echo "vdd $&vsup" > checks.txt
save v(sleep) v(rst_n) v(xip.vdds) v(xip.xcol.vsst) i(vdd) i(vss)
+ v(xip.in0) v(xip.in1) v(xip.in2) v(xip.in3) v(xip.in4) v(xip.in5) v(xip.in6) v(xip.in7) v(xip.in8) v(xip.in9) v(xip.in10) v(xip.in11) v(xip.in12) v(xip.in13) v(xip.in14) v(xip.in15)
+ v(xip.mac0) v(xip.mac1) v(xip.mac2) v(xip.mac3) v(xip.mac4) v(xip.mac5) v(xip.mac6) v(xip.mac7)
+ v(result0) v(result1) v(result2) v(result3) v(result4) v(result5) v(result6) v(result7) v(result8) v(result9) v(result10) v(result11) v(busy) v(done) v(q0) v(q1) v(q2) v(q3)
let bit3 = first_edge + (launch_edge + 1) * period - capture
let stop = 33e-9
if bit3 > 32.8e-9
  let stop = bit3 + 0.2e-9
end
tran 100p $&stop 0 0.5n
rusage all

* name the probed nodes for the checks
let supply_ma = -1000 * i(vdd)
let ground_ma = 1000 * i(vss)
let vdds = v(xip.vdds)
let vsst = v(xip.xcol.vsst)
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
let mac0 = v(xip.mac0)
let mac1 = v(xip.mac1)
let mac2 = v(xip.mac2)
let mac3 = v(xip.mac3)
let mac4 = v(xip.mac4)
let mac5 = v(xip.mac5)
let mac6 = v(xip.mac6)
let mac7 = v(xip.mac7)
let flag0 = v(busy)
let flag1 = v(done)
wrdata wake.txt v(sleep) v(rst_n) vdds vsst supply_ma ground_ma
+ clamp_in0 clamp_in1 clamp_in2 clamp_in3 clamp_in4 clamp_in5 clamp_in6 clamp_in7 clamp_in8 clamp_in9 clamp_in10 clamp_in11 clamp_in12 clamp_in13 clamp_in14 clamp_in15
+ mac0 mac1 mac2 mac3 mac4 mac5 mac6 mac7
+ v(result0) v(result1) v(result2) v(result3) v(result4) v(result5) v(result6) v(result7) v(result8) v(result9) v(result10) v(result11) flag0 flag1 v(q0) v(q1) v(q2) v(q3)

* check every clamped output low in sleep
let asleep = sleep_fall - 0.2e-9
echo "low wake.txt clamp_in $&asleep 0.05" >> checks.txt
echo "low wake.txt result $&asleep 0.05" >> checks.txt
echo "low wake.txt flag $&asleep 0.05" >> checks.txt

* check every clamped output from SLEEP falling until rst_n rises
echo "window wake.txt sleep rst_n clamp_in result flag" >> checks.txt

* time the wake up to E0, and the peak currents of the IP
echo "wake wake.txt sleep vdds vsst $&first_edge" >> checks.txt
echo "peak wake.txt supply_ma $&sleep_fall $&first_edge peak_ma" >> checks.txt
echo "peak wake.txt ground_ma $&sleep_fall $&first_edge ground_peak_ma" >> checks.txt

* check the read-backs of rows 3 and 14
echo "sample wake.txt q 27.7e-9 7" >> checks.txt
echo "sample wake.txt q 32.7e-9 8" >> checks.txt

* check the idle MAC, the MAC of bit 3 before its capture and busy
let idle = first_edge + launch_edge * period - 0.1e-9
let running = first_edge + 0.5 * period
echo "sample wake.txt mac $&idle 0" >> checks.txt
echo "sample wake.txt mac $&bit3 60" >> checks.txt
echo "sample wake.txt flag $&running 1" >> checks.txt
.endc
.end
