* SRAM port writes, read-backs and wordline glitches
.include $ROOT/top/decoder.sp
.include $ROOT/top/periphery.sp
.include $ROOT/top/sram_port.sp
.include $ROOT/top/bitcell_array.sp
.csparam vsup={vdd}

VDD vdda 0 {vdd}
VSS vssa 0 0

* clock the port, rising at 2.5 ns and every 5 ns after
VCLK clks 0 pulse(0 {vdd} 2.5n 50p 50p 2.45n 5n)
RCLK clks clk 1k

* Cycles 0 and 1 read rows 0 and 1, so the latches flip from 1010b to 0101b. Cycles 2 to 5
* write 1100b, 0110b, 1001b and 0011b into rows 1, 6, 11 and 12, and cycles 6 to 9 read
* those rows back. The address moves in the middle of the low phase before cycle 1. From
* cycle 2 on, every input moves exactly at the falling clock edge, so the registers must
* keep the old row and data while the wordline and write enable fall.
VA0 a0s 0 pwl(0 0 6.25n 0 6.3n {vdd} 15n {vdd} 15.05n 0 20n 0 20.05n {vdd} 25n {vdd} 25.05n 0
+ 30n 0 30.05n {vdd} 35n {vdd} 35.05n 0 40n 0 40.05n {vdd} 45n {vdd} 45.05n 0)
VA1 a1s 0 pwl(0 0 15n 0 15.05n {vdd} 25n {vdd} 25.05n 0 35n 0 35.05n {vdd} 45n {vdd} 45.05n 0)
VA2 a2s 0 pwl(0 0 15n 0 15.05n {vdd} 20n {vdd} 20.05n 0 25n 0 25.05n {vdd} 30n {vdd}
+ 30.05n 0 35n 0 35.05n {vdd} 40n {vdd} 40.05n 0 45n 0 45.05n {vdd})
VA3 a3s 0 pwl(0 0 20n 0 20.05n {vdd} 30n {vdd} 30.05n 0 40n 0 40.05n {vdd})
VWE wes 0 pwl(0 0 10n 0 10.05n {vdd} 30n {vdd} 30.05n 0)
VD0 d0s 0 pwl(0 0 20n 0 20.05n {vdd} 30n {vdd} 30.05n 0)
VD1 d1s 0 pwl(0 0 15n 0 15.05n {vdd} 20n {vdd} 20.05n 0 25n 0 25.05n {vdd} 30n {vdd} 30.05n 0)
VD2 d2s 0 pwl(0 0 10n 0 10.05n {vdd} 20n {vdd} 20.05n 0)
VD3 d3s 0 pwl(0 0 10n 0 10.05n {vdd} 15n {vdd} 15.05n 0 20n 0 20.05n {vdd} 25n {vdd} 25.05n 0)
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

* relax reltol to the simulator's default
* The bench checks sampled levels and a glitch peak, which moved by 0.5 mV at ss,
* for 40 % less CPU time. The read bench, which times the access, keeps 1e-4.
.option reltol=1e-3

* KLU took the run at ss from 48.2 to 34.4 s beside a Sparse run, with the
* same figures.
.option klu
.tran 100p 50.5n

.control
save q0 q1 q2 q3 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
* Names built here are not renamed for the extracted array, so they take its flat form.
foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach b 0 1 2 3
    save xarray.xr{$r}b{$b}_q
  end
end
run
rusage time

let high = 0.8*vsup
let low = 0.2*vsup
let errors = 0

* check each read at the end of its high phase
compose cycles values 0 1 6 7 8 9
compose words values 10 5 12 6 9 3
let i = 0
while i < 6
  let t = 5e-9*cycles[i] + 4.8e-9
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

* check every cell at the end: rows 1, 6, 11 and 12 written, the rest untouched
compose finals values 10 12 5 5 5 5 6 5 5 5 5 9 3 5 5 5
foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let w = finals[$r]
  foreach b 0 1 2 3
    let e = floor(w/2^$b) - 2*floor(w/2^($b+1))
    let v = -1
    meas tran v find v(xarray.xr{$r}b{$b}_q) at=50n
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
end

* fail any unselected wordline above 0.3 V in any cycle
compose rows values 0 1 1 6 11 12 1 6 11 12
let glitch = 0
let k = 0
while k < 10
  let t1 = 5e-9*k + 2.5e-9
  let t2 = t1 + 5e-9
  if t2 > 50.5e-9
    let t2 = 50.5e-9
  end
  let sel = rows[k]
  foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    if $r <> sel
      let m = 99
      meas tran m max v(wl{$r}) from=$&t1 to=$&t2
      if m > glitch
        let glitch = m
      end
    end
  end
  let k = k + 1
end
if glitch > 0.3
  let errors = errors + 1
end

echo "wl_glitch_v = $&glitch"
echo "errors = $&errors"
.endc
.end
