* SRAM port read access
.include $ROOT/top/decoder.sp
.include $ROOT/top/periphery.sp
.include $ROOT/top/sram_port.sp
.include $ROOT/top/bitcell_array.sp
.csparam vsup={vdd}

VDD vdda 0 {vdd}
VSS vssa 0 0

* clock the port, rising at 1 ns and 6 ns
* The clock stays high after the timed edge, so that a late sense enable still
* fires inside the window and no precharge after it is simulated.
VCLK clks 0 pwl(0 0 1n 0 1.05n {vdd} 3.5n {vdd} 3.55n 0 6n 0 6.05n {vdd})
RCLK clks clk 1k

* read row 1 so that every latch flips, then row 0, which is timed
* The address moves in the middle of the low phase. The write and data inputs stay low.
VA0 a0s 0 pwl(0 {vdd} 4.75n {vdd} 4.8n 0)
VA1 a1s 0 0
VA2 a2s 0 0
VA3 a3s 0 0
VWE wes 0 0
VD0 d0s 0 0
VD1 d1s 0 0
VD2 d2s 0 0
VD3 d3s 0 0
RA0 a0s a0 1k
RA1 a1s a1 1k
RA2 a2s a2 1k
RA3 a3s a3 1k
RWE wes we 1k
RD0 d0s d0 1k
RD1 d1s d1 1k
RD2 d2s d2 1k
RD3 d3s d3 1k

XPORT clk a0 a1 a2 a3 we d0 d1 d2 d3 q0 q1 q2 q3 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9
+ wl10 wl11 wl12 wl13 wl14 wl15 bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 vdda vssa sram_port
XARRAY vdda vssa bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10
+ wl11 wl12 wl13 wl14 wl15 inb0 inb1 inb2 inb3 inb4 inb5 inb6 inb7 inb8 inb9 inb10 inb11
+ inb12 inb13 inb14 inb15 p0_0 p0_1 p0_2 p0_3 p1_0 p1_1 p1_2 p1_3 p2_0 p2_1 p2_2 p2_3 p3_0
+ p3_1 p3_2 p3_3 p4_0 p4_1 p4_2 p4_3 p5_0 p5_1 p5_2 p5_3 p6_0 p6_1 p6_2 p6_3 p7_0 p7_1
+ p7_2 p7_3 p8_0 p8_1 p8_2 p8_3 p9_0 p9_1 p9_2 p9_3 p10_0 p10_1 p10_2 p10_3 p11_0 p11_1
+ p11_2 p11_3 p12_0 p12_1 p12_2 p12_3 p13_0 p13_1 p13_2 p13_3 p14_0 p14_1 p14_2 p14_3
+ p15_0 p15_1 p15_2 p15_3 bitcell_array

* hold the row inputs low, so every product stays at 0
XIN0 vssa inb0 vdda vssa input_driver
XIN1 vssa inb1 vdda vssa input_driver
XIN2 vssa inb2 vdda vssa input_driver
XIN3 vssa inb3 vdda vssa input_driver
XIN4 vssa inb4 vdda vssa input_driver
XIN5 vssa inb5 vdda vssa input_driver
XIN6 vssa inb6 vdda vssa input_driver
XIN7 vssa inb7 vdda vssa input_driver
XIN8 vssa inb8 vdda vssa input_driver
XIN9 vssa inb9 vdda vssa input_driver
XIN10 vssa inb10 vdda vssa input_driver
XIN11 vssa inb11 vdda vssa input_driver
XIN12 vssa inb12 vdda vssa input_driver
XIN13 vssa inb13 vdda vssa input_driver
XIN14 vssa inb14 vdda vssa input_driver
XIN15 vssa inb15 vdda vssa input_driver

* load each output with one gate
XLOAD0 q0 qn0 vdda vssa input_driver
XLOAD1 q1 qn1 vdda vssa input_driver
XLOAD2 q2 qn2 vdda vssa input_driver
XLOAD3 q3 qn3 vdda vssa input_driver

* preload 1010b into row 0 and 0101b into rows 1 to 15
.ic v(xarray.xr0b0.q)=0 v(xarray.xr0b0.qb)={vdd} v(xarray.xr0b1.q)={vdd} v(xarray.xr0b1.qb)=0 v(xarray.xr0b2.q)=0 v(xarray.xr0b2.qb)={vdd} v(xarray.xr0b3.q)={vdd} v(xarray.xr0b3.qb)=0
.ic v(xarray.xr1b0.q)={vdd} v(xarray.xr1b0.qb)=0 v(xarray.xr1b1.q)=0 v(xarray.xr1b1.qb)={vdd} v(xarray.xr1b2.q)={vdd} v(xarray.xr1b2.qb)=0 v(xarray.xr1b3.q)=0 v(xarray.xr1b3.qb)={vdd}
.ic v(xarray.xr2b0.q)={vdd} v(xarray.xr2b0.qb)=0 v(xarray.xr2b1.q)=0 v(xarray.xr2b1.qb)={vdd} v(xarray.xr2b2.q)={vdd} v(xarray.xr2b2.qb)=0 v(xarray.xr2b3.q)=0 v(xarray.xr2b3.qb)={vdd}
.ic v(xarray.xr3b0.q)={vdd} v(xarray.xr3b0.qb)=0 v(xarray.xr3b1.q)=0 v(xarray.xr3b1.qb)={vdd} v(xarray.xr3b2.q)={vdd} v(xarray.xr3b2.qb)=0 v(xarray.xr3b3.q)=0 v(xarray.xr3b3.qb)={vdd}
.ic v(xarray.xr4b0.q)={vdd} v(xarray.xr4b0.qb)=0 v(xarray.xr4b1.q)=0 v(xarray.xr4b1.qb)={vdd} v(xarray.xr4b2.q)={vdd} v(xarray.xr4b2.qb)=0 v(xarray.xr4b3.q)=0 v(xarray.xr4b3.qb)={vdd}
.ic v(xarray.xr5b0.q)={vdd} v(xarray.xr5b0.qb)=0 v(xarray.xr5b1.q)=0 v(xarray.xr5b1.qb)={vdd} v(xarray.xr5b2.q)={vdd} v(xarray.xr5b2.qb)=0 v(xarray.xr5b3.q)=0 v(xarray.xr5b3.qb)={vdd}
.ic v(xarray.xr6b0.q)={vdd} v(xarray.xr6b0.qb)=0 v(xarray.xr6b1.q)=0 v(xarray.xr6b1.qb)={vdd} v(xarray.xr6b2.q)={vdd} v(xarray.xr6b2.qb)=0 v(xarray.xr6b3.q)=0 v(xarray.xr6b3.qb)={vdd}
.ic v(xarray.xr7b0.q)={vdd} v(xarray.xr7b0.qb)=0 v(xarray.xr7b1.q)=0 v(xarray.xr7b1.qb)={vdd} v(xarray.xr7b2.q)={vdd} v(xarray.xr7b2.qb)=0 v(xarray.xr7b3.q)=0 v(xarray.xr7b3.qb)={vdd}
.ic v(xarray.xr8b0.q)={vdd} v(xarray.xr8b0.qb)=0 v(xarray.xr8b1.q)=0 v(xarray.xr8b1.qb)={vdd} v(xarray.xr8b2.q)={vdd} v(xarray.xr8b2.qb)=0 v(xarray.xr8b3.q)=0 v(xarray.xr8b3.qb)={vdd}
.ic v(xarray.xr9b0.q)={vdd} v(xarray.xr9b0.qb)=0 v(xarray.xr9b1.q)=0 v(xarray.xr9b1.qb)={vdd} v(xarray.xr9b2.q)={vdd} v(xarray.xr9b2.qb)=0 v(xarray.xr9b3.q)=0 v(xarray.xr9b3.qb)={vdd}
.ic v(xarray.xr10b0.q)={vdd} v(xarray.xr10b0.qb)=0 v(xarray.xr10b1.q)=0 v(xarray.xr10b1.qb)={vdd} v(xarray.xr10b2.q)={vdd} v(xarray.xr10b2.qb)=0 v(xarray.xr10b3.q)=0 v(xarray.xr10b3.qb)={vdd}
.ic v(xarray.xr11b0.q)={vdd} v(xarray.xr11b0.qb)=0 v(xarray.xr11b1.q)=0 v(xarray.xr11b1.qb)={vdd} v(xarray.xr11b2.q)={vdd} v(xarray.xr11b2.qb)=0 v(xarray.xr11b3.q)=0 v(xarray.xr11b3.qb)={vdd}
.ic v(xarray.xr12b0.q)={vdd} v(xarray.xr12b0.qb)=0 v(xarray.xr12b1.q)=0 v(xarray.xr12b1.qb)={vdd} v(xarray.xr12b2.q)={vdd} v(xarray.xr12b2.qb)=0 v(xarray.xr12b3.q)=0 v(xarray.xr12b3.qb)={vdd}
.ic v(xarray.xr13b0.q)={vdd} v(xarray.xr13b0.qb)=0 v(xarray.xr13b1.q)=0 v(xarray.xr13b1.qb)={vdd} v(xarray.xr13b2.q)={vdd} v(xarray.xr13b2.qb)=0 v(xarray.xr13b3.q)=0 v(xarray.xr13b3.qb)={vdd}
.ic v(xarray.xr14b0.q)={vdd} v(xarray.xr14b0.qb)=0 v(xarray.xr14b1.q)=0 v(xarray.xr14b1.qb)={vdd} v(xarray.xr14b2.q)={vdd} v(xarray.xr14b2.qb)=0 v(xarray.xr14b3.q)=0 v(xarray.xr14b3.qb)={vdd}
.ic v(xarray.xr15b0.q)={vdd} v(xarray.xr15b0.qb)=0 v(xarray.xr15b1.q)=0 v(xarray.xr15b1.qb)={vdd} v(xarray.xr15b2.q)={vdd} v(xarray.xr15b2.qb)=0 v(xarray.xr15b3.q)=0 v(xarray.xr15b3.qb)={vdd}

* stop 4.5 ns after the timed clock edge, so that a Q bit up to 1.5 times the
* 3 ns row late is still timed
* KLU and steps of up to 500 ps while the port is quiet took ten samples at ss
* from 299 to 220 analysis seconds, against the 9.9 ns deck on Sparse run beside
* it, and moved each access by at most 1.6 ps.
.option klu
.tran 100p 10.6n 0 500p

.control
save clk q0 q1 q2 q3
run
rusage time
set wr_singlescale
set wr_vecnames
wrdata read.txt v(clk) v(q0) v(q1) v(q2) v(q3)

let half = vsup/2
let high = 0.8*vsup
let low = 0.2*vsup
let errors = 0

* time the read of row 0, CLK edge of cycle 1 to the last Q bit
* A bit that does not move keeps the preset 99 ns and fails the read.
let last = 0
foreach b 0 1 2 3
  let tq = 99e-9
  meas tran tq trig v(clk) val=$&half rise=2 targ v(q{$b}) val=$&half cross=1 td=6n
  if tq > last
    let last = tq
  end
end
if last > 4.5e-9
  let errors = errors + 1
end

* check both reads 2.3 ns after their clock edge, where a 5 ns cycle's high phase ends
compose times values 3.3e-9 8.3e-9
compose words values 5 10
let i = 0
while i < 2
  let t = times[i]
  let w = words[i]
  foreach b 0 1 2 3
    let e = floor(w/2^$b) - 2*floor(w/2^($b+1))
    let v = -1
    meas tran v find v(q{$b}) at=$&t
    if e > 0.5
      if v < high
        let errors = errors + 1
      end
    else
      if v > low
        let errors = errors + 1
      end
    end
  end
  let i = i + 1
end

let access_ns = last*1e9
if errors > 0
  let access_ns = 99
end
echo "read_errors = $&errors"
echo "access_ns = $&access_ns"
.endc
.end
