* SRAM port standby leakage by block
.include $ROOT/top/decoder.sp
.include $ROOT/top/periphery.sp
.include $ROOT/top/sram_port.sp
.csparam vsup={vdd}
.param qstate=0 rstate=0

* whole port on its own supply
VPORT vport 0 {vdd}

* the same blocks on separate supplies
VREG vreg 0 {vdd}
VCTL vctl 0 {vdd}
VDEC vdec 0 {vdd}
VPER vper 0 {vdd}
VBENCH vbench 0 {vdd}
VSS vss 0 0

* hold every input low through a source resistor
VIN s0 0 0
RCLK s0 clk 1k
RA0 s0 a0 1k
RA1 s0 a1 1k
RA2 s0 a2 1k
RA3 s0 a3 1k
RWE s0 we 1k
RD0 s0 d0 1k
RD1 s0 d1 1k
RD2 s0 d2 1k
RD3 s0 d3 1k

XPORT clk a0 a1 a2 a3 we d0 d1 d2 d3 q0 q1 q2 q3 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9
+ wl10 wl11 wl12 wl13 wl14 wl15 bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 vport vss sram_port

xra0 a0 clk ra0 vreg vss dff
xra1 a1 clk ra1 vreg vss dff
xra2 a2 clk ra2 vreg vss dff
xra3 a3 clk ra3 vreg vss dff
xrwe we clk rwe vreg vss dff
xrd0 d0 clk rd0 vreg vss dff
xrd1 d1 clk rd1 vreg vss dff
xrd2 d2 clk rd2 vreg vss dff
xrd3 d3 clk rd3 vreg vss dff
xctl clk rwe pchb wlen wen sae vctl vss control
xdec ra0 ra1 ra2 ra3 wlen wl0_ wl1_ wl2_ wl3_ wl4_ wl5_ wl6_ wl7_ wl8_ wl9_ wl10_ wl11_ wl12_
+ wl13_ wl14_ wl15_ vdec vss decoder
xper bl0_ blb0_ bl1_ blb1_ bl2_ blb2_ bl3_ blb3_ rd0 rd1 rd2 rd3 q0_ q1_ q2_ q3_ pchb wen sae
+ vper vss periphery

* load each output with one gate
XL0 q0 n0 vbench vss input_driver
XL1 q1 n1 vbench vss input_driver
XL2 q2 n2 vbench vss input_driver
XL3 q3 n3 vbench vss input_driver
XM0 q0_ m0 vbench vss input_driver
XM1 q1_ m1 vbench vss input_driver
XM2 q2_ m2 vbench vss input_driver
XM3 q3_ m3 vbench vss input_driver

* set the registers and the sense amplifier latches
.ic v(xport.xra0.s1)={vdd*(1-rstate)} v(xport.xra1.s1)={vdd*(1-rstate)} v(xport.xra2.s1)={vdd*(1-rstate)}
.ic v(xport.xra3.s1)={vdd*(1-rstate)} v(xport.xrwe.s1)={vdd*(1-rstate)} v(xport.xrd0.s1)={vdd*(1-rstate)}
.ic v(xport.xrd1.s1)={vdd*(1-rstate)} v(xport.xrd2.s1)={vdd*(1-rstate)} v(xport.xrd3.s1)={vdd*(1-rstate)}
.ic v(xra0.s1)={vdd*(1-rstate)} v(xra1.s1)={vdd*(1-rstate)} v(xra2.s1)={vdd*(1-rstate)}
.ic v(xra3.s1)={vdd*(1-rstate)} v(xrwe.s1)={vdd*(1-rstate)} v(xrd0.s1)={vdd*(1-rstate)}
.ic v(xrd1.s1)={vdd*(1-rstate)} v(xrd2.s1)={vdd*(1-rstate)} v(xrd3.s1)={vdd*(1-rstate)}
.ic v(xport.xper.xsa0.qn)={vdd*(1-qstate)} v(xport.xper.xsa0.qi)={vdd*qstate}
.ic v(xport.xper.xsa1.qn)={vdd*(1-qstate)} v(xport.xper.xsa1.qi)={vdd*qstate}
.ic v(xport.xper.xsa2.qn)={vdd*(1-qstate)} v(xport.xper.xsa2.qi)={vdd*qstate}
.ic v(xport.xper.xsa3.qn)={vdd*(1-qstate)} v(xport.xper.xsa3.qi)={vdd*qstate}
.ic v(xper.xsa0.qn)={vdd*(1-qstate)} v(xper.xsa0.qi)={vdd*qstate}
.ic v(xper.xsa1.qn)={vdd*(1-qstate)} v(xper.xsa1.qi)={vdd*qstate}
.ic v(xper.xsa2.qn)={vdd*(1-qstate)} v(xper.xsa2.qi)={vdd*qstate}
.ic v(xper.xsa3.qn)={vdd*(1-qstate)} v(xper.xsa3.qi)={vdd*qstate}

.control
save i(vport) i(vreg) i(vctl) i(vdec) i(vper) q0 q0_ ra0 rd0 bl0 pchb wl0 sae
let worst = 0
foreach rs 0 1
  foreach qs 0 1
    alterparam rstate=$rs
    alterparam qstate=$qs
    reset
    tran 50p 20n
    rusage time
    let port = 1
    let reg = 1
    let ctl = 1
    let dec = 1
    let per = 1
    meas tran port avg i(vport) from=15n to=20n
    meas tran reg avg i(vreg) from=15n to=20n
    meas tran ctl avg i(vctl) from=15n to=20n
    meas tran dec avg i(vdec) from=15n to=20n
    meas tran per avg i(vper) from=15n to=20n
    let qv = -1
    let rv = -1
    meas tran qv find v(q0) at=20n
    meas tran rv find v(ra0) at=20n
    let port_ua = -port*1e6
    let reg_ua = -reg*1e6
    let ctl_ua = -ctl*1e6
    let dec_ua = -dec*1e6
    let per_ua = -per*1e6
    let sum_ua = reg_ua + ctl_ua + dec_ua + per_ua
    echo "registers $rs, sense latches $qs: q0 = $&qv, ra0 = $&rv"
    echo "  port $&port_ua, dff $&reg_ua, control $&ctl_ua, decoder $&dec_ua, periphery $&per_ua, sum $&sum_ua"
    if port_ua > worst
      let worst = port_ua
    end
  end
end
echo "port_leak_ua = $&worst"
.endc
.end
