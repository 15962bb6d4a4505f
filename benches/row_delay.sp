Product delay of the array's farthest cell
.csparam vsup={vdd}
.include $ROOT/top/bitcell_array.sp
.include $ROOT/benches/bench_inv.sp
.param run=1f

* Row 0 holds weight 8 (only bit 3 set), and IN0 rises at 1 ns and falls at 4 ns.
* Bit 3 sits at the west end of the array, farthest from the tree, and its P
* drives a product driver. The other P wires of the row stay low, so their
* coupling loads P0_3 as it would in the column.
* The configuration of the array alone may simulate only drawn cells, so kit
* cells stand in for the column's own: sg13g2_inv_1 (0.74/1.12 um) for the input
* and product drivers (0.6/1.2 um), and sg13g2_inv_4 (7.4 um of gate) for a full
* adder's A input (about 8 um).

vdd vcc 0 {vdd}
vss vss 0 0

* feed the bench's own drivers and loads apart
vbench vbench 0 {vdd}

* hold the bitlines precharged, the wordlines low and the other rows' inputs low
vbl bl vcc 0
vwl wl vss 0

* drive IN0 through a source resistor and two inverters, then the row's input driver
vs s 0 pwl(0 0 1n 0 1.05n {vdd} 4n {vdd} 4.05n 0)
rs s t 1k
xs t u vbench vss bench_inv
xi u in vbench vss bench_inv
xin inb0 in vcc vss sg13g2_inv_1

xarray vcc vss bl bl bl bl bl bl bl bl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl inb0 vcc vcc vcc vcc vcc vcc vcc vcc vcc vcc vcc vcc vcc vcc vcc p0_0 p0_1 p0_2 p0_3 p1_0 p1_1 p1_2 p1_3 p2_0 p2_1 p2_2 p2_3 p3_0 p3_1 p3_2 p3_3 p4_0 p4_1 p4_2 p4_3 p5_0 p5_1 p5_2 p5_3 p6_0 p6_1 p6_2 p6_3 p7_0 p7_1 p7_2 p7_3 p8_0 p8_1 p8_2 p8_3 p9_0 p9_1 p9_2 p9_3 p10_0 p10_1 p10_2 p10_3 p11_0 p11_1 p11_2 p11_3 p12_0 p12_1 p12_2 p12_3 p13_0 p13_1 p13_2 p13_3 p14_0 p14_1 p14_2 p14_3 p15_0 p15_1 p15_2 p15_3 bitcell_array

* load row 0's products as the tree does, with the run from the array's east edge to the
* level-1 adders beside it (about 5 um at the tree's 0.2 fF/um)
xfa0 a0 p0_0 vcc vss sg13g2_inv_4
xpd1 pn1 p0_1 vcc vss sg13g2_inv_1
xfa1 a1 pn1 vcc vss sg13g2_inv_4
xfa2 a2 p0_2 vcc vss sg13g2_inv_4
xpd3 pn3 p0_3 vcc vss sg13g2_inv_1
xfa3 a3 pn3 vcc vss sg13g2_inv_4
crun0 p0_0 vss {run}
crun1 p0_1 vss {run}
crun2 p0_2 vss {run}
crun3 p0_3 vss {run}
cpn1 pn1 vss 0.5f
cpn3 pn3 vss 0.5f

* preload the weights
.ic v(xarray.xr0b0.q)=0 v(xarray.xr0b0.qb)={vdd} v(xarray.xr0b1.q)=0 v(xarray.xr0b1.qb)={vdd} v(xarray.xr0b2.q)=0 v(xarray.xr0b2.qb)={vdd} v(xarray.xr0b3.q)={vdd} v(xarray.xr0b3.qb)=0
.ic v(xarray.xr1b0.q)=0 v(xarray.xr1b0.qb)={vdd} v(xarray.xr1b1.q)=0 v(xarray.xr1b1.qb)={vdd} v(xarray.xr1b2.q)=0 v(xarray.xr1b2.qb)={vdd} v(xarray.xr1b3.q)=0 v(xarray.xr1b3.qb)={vdd}
.ic v(xarray.xr2b0.q)=0 v(xarray.xr2b0.qb)={vdd} v(xarray.xr2b1.q)=0 v(xarray.xr2b1.qb)={vdd} v(xarray.xr2b2.q)=0 v(xarray.xr2b2.qb)={vdd} v(xarray.xr2b3.q)=0 v(xarray.xr2b3.qb)={vdd}
.ic v(xarray.xr3b0.q)=0 v(xarray.xr3b0.qb)={vdd} v(xarray.xr3b1.q)=0 v(xarray.xr3b1.qb)={vdd} v(xarray.xr3b2.q)=0 v(xarray.xr3b2.qb)={vdd} v(xarray.xr3b3.q)=0 v(xarray.xr3b3.qb)={vdd}
.ic v(xarray.xr4b0.q)=0 v(xarray.xr4b0.qb)={vdd} v(xarray.xr4b1.q)=0 v(xarray.xr4b1.qb)={vdd} v(xarray.xr4b2.q)=0 v(xarray.xr4b2.qb)={vdd} v(xarray.xr4b3.q)=0 v(xarray.xr4b3.qb)={vdd}
.ic v(xarray.xr5b0.q)=0 v(xarray.xr5b0.qb)={vdd} v(xarray.xr5b1.q)=0 v(xarray.xr5b1.qb)={vdd} v(xarray.xr5b2.q)=0 v(xarray.xr5b2.qb)={vdd} v(xarray.xr5b3.q)=0 v(xarray.xr5b3.qb)={vdd}
.ic v(xarray.xr6b0.q)=0 v(xarray.xr6b0.qb)={vdd} v(xarray.xr6b1.q)=0 v(xarray.xr6b1.qb)={vdd} v(xarray.xr6b2.q)=0 v(xarray.xr6b2.qb)={vdd} v(xarray.xr6b3.q)=0 v(xarray.xr6b3.qb)={vdd}
.ic v(xarray.xr7b0.q)=0 v(xarray.xr7b0.qb)={vdd} v(xarray.xr7b1.q)=0 v(xarray.xr7b1.qb)={vdd} v(xarray.xr7b2.q)=0 v(xarray.xr7b2.qb)={vdd} v(xarray.xr7b3.q)=0 v(xarray.xr7b3.qb)={vdd}
.ic v(xarray.xr8b0.q)=0 v(xarray.xr8b0.qb)={vdd} v(xarray.xr8b1.q)=0 v(xarray.xr8b1.qb)={vdd} v(xarray.xr8b2.q)=0 v(xarray.xr8b2.qb)={vdd} v(xarray.xr8b3.q)=0 v(xarray.xr8b3.qb)={vdd}
.ic v(xarray.xr9b0.q)=0 v(xarray.xr9b0.qb)={vdd} v(xarray.xr9b1.q)=0 v(xarray.xr9b1.qb)={vdd} v(xarray.xr9b2.q)=0 v(xarray.xr9b2.qb)={vdd} v(xarray.xr9b3.q)=0 v(xarray.xr9b3.qb)={vdd}
.ic v(xarray.xr10b0.q)=0 v(xarray.xr10b0.qb)={vdd} v(xarray.xr10b1.q)=0 v(xarray.xr10b1.qb)={vdd} v(xarray.xr10b2.q)=0 v(xarray.xr10b2.qb)={vdd} v(xarray.xr10b3.q)=0 v(xarray.xr10b3.qb)={vdd}
.ic v(xarray.xr11b0.q)=0 v(xarray.xr11b0.qb)={vdd} v(xarray.xr11b1.q)=0 v(xarray.xr11b1.qb)={vdd} v(xarray.xr11b2.q)=0 v(xarray.xr11b2.qb)={vdd} v(xarray.xr11b3.q)=0 v(xarray.xr11b3.qb)={vdd}
.ic v(xarray.xr12b0.q)=0 v(xarray.xr12b0.qb)={vdd} v(xarray.xr12b1.q)=0 v(xarray.xr12b1.qb)={vdd} v(xarray.xr12b2.q)=0 v(xarray.xr12b2.qb)={vdd} v(xarray.xr12b3.q)=0 v(xarray.xr12b3.qb)={vdd}
.ic v(xarray.xr13b0.q)=0 v(xarray.xr13b0.qb)={vdd} v(xarray.xr13b1.q)=0 v(xarray.xr13b1.qb)={vdd} v(xarray.xr13b2.q)=0 v(xarray.xr13b2.qb)={vdd} v(xarray.xr13b3.q)=0 v(xarray.xr13b3.qb)={vdd}
.ic v(xarray.xr14b0.q)=0 v(xarray.xr14b0.qb)={vdd} v(xarray.xr14b1.q)=0 v(xarray.xr14b1.qb)={vdd} v(xarray.xr14b2.q)=0 v(xarray.xr14b2.qb)={vdd} v(xarray.xr14b3.q)=0 v(xarray.xr14b3.qb)={vdd}
.ic v(xarray.xr15b0.q)=0 v(xarray.xr15b0.qb)={vdd} v(xarray.xr15b1.q)=0 v(xarray.xr15b1.qb)={vdd} v(xarray.xr15b2.q)=0 v(xarray.xr15b2.qb)={vdd} v(xarray.xr15b3.q)=0 v(xarray.xr15b3.qb)={vdd}

.tran 10p 7n
.save v(in) v(p0_3) v(xarray.xr0b3.q)

.control
run
rusage time
let half = vsup/2
let high = 0.9*vsup
let low = 0.1*vsup

* preset failing values, then time both edges of P0_3 from IN
let rise = 99e-9
let fall = 99e-9
let stored = 0
let p_high = 0
let p_low = vsup
meas tran stored find v(xarray.xr0b3.q) at=0.5n
meas tran rise trig v(in) val=$&half rise=1 targ v(p0_3) val=$&half rise=1
meas tran fall trig v(in) val=$&half fall=1 targ v(p0_3) val=$&half fall=1
meas tran p_high find v(p0_3) at=3.9n
meas tran p_low find v(p0_3) at=6.9n

* fail a run whose weight was not preloaded or whose P did not settle
if stored < high
  let rise = 99e-9
end
if p_high < high
  let rise = 99e-9
end
if p_low > low
  let fall = 99e-9
end

let worst = rise
if fall > rise
  let worst = fall
end
let rise_ns = rise*1e9
let fall_ns = fall*1e9
let delay_ns = worst*1e9
echo "rise_ns = $&rise_ns"
echo "fall_ns = $&fall_ns"
echo "delay_ns = $&delay_ns"
.endc
.end
