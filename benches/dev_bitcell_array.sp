* Array connectivity check
.csparam vsup={vdd}
VDD vpwr 0 {vdd}
VSS vss 0 0
.include $ROOT/top/bitcell_array.sp
RBL0 vpwr bl0 1k
RBLB0 vpwr blb0 1k
RBL1 vpwr bl1 1k
RBLB1 vpwr blb1 1k
RBL2 vpwr bl2 1k
RBLB2 vpwr blb2 1k
RBL3 vpwr bl3 1k
RBLB3 vpwr blb3 1k
RWL0 wl0 0 1k
RINB0 inb0 0 1k
RWL1 wl1 0 1k
RINB1 inb1 0 1k
RWL2 wl2 0 1k
RINB2 inb2 0 1k
RWL3 wl3 0 1k
RINB3 inb3 0 1k
RWL4 wl4 0 1k
RINB4 inb4 0 1k
RWL5 wl5 0 1k
RINB5 inb5 0 1k
RWL6 wl6 0 1k
RINB6 inb6 0 1k
RWL7 wl7 0 1k
RINB7 inb7 0 1k
RWL8 wl8 0 1k
RINB8 inb8 0 1k
RWL9 wl9 0 1k
RINB9 inb9 0 1k
RWL10 wl10 0 1k
RINB10 inb10 0 1k
RWL11 wl11 0 1k
RINB11 inb11 0 1k
RWL12 wl12 0 1k
RINB12 inb12 0 1k
RWL13 wl13 0 1k
RINB13 inb13 0 1k
RWL14 wl14 0 1k
RINB14 inb14 0 1k
RWL15 wl15 0 1k
RINB15 inb15 0 1k
XARR bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 inb0 inb1 inb2 inb3 inb4 inb5 inb6 inb7 inb8 inb9 inb10 inb11 inb12 inb13 inb14 inb15 p0_0 p0_1 p0_2 p0_3 p1_0 p1_1 p1_2 p1_3 p2_0 p2_1 p2_2 p2_3 p3_0 p3_1 p3_2 p3_3 p4_0 p4_1 p4_2 p4_3 p5_0 p5_1 p5_2 p5_3 p6_0 p6_1 p6_2 p6_3 p7_0 p7_1 p7_2 p7_3 p8_0 p8_1 p8_2 p8_3 p9_0 p9_1 p9_2 p9_3 p10_0 p10_1 p10_2 p10_3 p11_0 p11_1 p11_2 p11_3 p12_0 p12_1 p12_2 p12_3 p13_0 p13_1 p13_2 p13_3 p14_0 p14_1 p14_2 p14_3 p15_0 p15_1 p15_2 p15_3 vpwr vss bitcell_array
.ic v(xarr.xr5b2.q)=1.2 v(xarr.xr5b2.qb)=0
.control
tran 10p 2n
print v(vpwr)[length(v(vpwr))-1]
let bad = 0
let qq = v(xarr.xr0b0.q)[length(v(xarr.xr0b0.q))-1]
let qbb = v(xarr.xr0b0.qb)[length(v(xarr.xr0b0.q))-1]
let pp = v(p0_0)[length(v(xarr.xr0b0.q))-1]
echo r0b0 $&qq $&qbb $&pp
let qq = v(xarr.xr0b1.q)[length(v(xarr.xr0b1.q))-1]
let qbb = v(xarr.xr0b1.qb)[length(v(xarr.xr0b1.q))-1]
let pp = v(p0_1)[length(v(xarr.xr0b1.q))-1]
echo r0b1 $&qq $&qbb $&pp
let qq = v(xarr.xr0b2.q)[length(v(xarr.xr0b2.q))-1]
let qbb = v(xarr.xr0b2.qb)[length(v(xarr.xr0b2.q))-1]
let pp = v(p0_2)[length(v(xarr.xr0b2.q))-1]
echo r0b2 $&qq $&qbb $&pp
let qq = v(xarr.xr0b3.q)[length(v(xarr.xr0b3.q))-1]
let qbb = v(xarr.xr0b3.qb)[length(v(xarr.xr0b3.q))-1]
let pp = v(p0_3)[length(v(xarr.xr0b3.q))-1]
echo r0b3 $&qq $&qbb $&pp
let qq = v(xarr.xr1b0.q)[length(v(xarr.xr1b0.q))-1]
let qbb = v(xarr.xr1b0.qb)[length(v(xarr.xr1b0.q))-1]
let pp = v(p1_0)[length(v(xarr.xr1b0.q))-1]
echo r1b0 $&qq $&qbb $&pp
let qq = v(xarr.xr1b1.q)[length(v(xarr.xr1b1.q))-1]
let qbb = v(xarr.xr1b1.qb)[length(v(xarr.xr1b1.q))-1]
let pp = v(p1_1)[length(v(xarr.xr1b1.q))-1]
echo r1b1 $&qq $&qbb $&pp
let qq = v(xarr.xr1b2.q)[length(v(xarr.xr1b2.q))-1]
let qbb = v(xarr.xr1b2.qb)[length(v(xarr.xr1b2.q))-1]
let pp = v(p1_2)[length(v(xarr.xr1b2.q))-1]
echo r1b2 $&qq $&qbb $&pp
let qq = v(xarr.xr1b3.q)[length(v(xarr.xr1b3.q))-1]
let qbb = v(xarr.xr1b3.qb)[length(v(xarr.xr1b3.q))-1]
let pp = v(p1_3)[length(v(xarr.xr1b3.q))-1]
echo r1b3 $&qq $&qbb $&pp
let qq = v(xarr.xr2b0.q)[length(v(xarr.xr2b0.q))-1]
let qbb = v(xarr.xr2b0.qb)[length(v(xarr.xr2b0.q))-1]
let pp = v(p2_0)[length(v(xarr.xr2b0.q))-1]
echo r2b0 $&qq $&qbb $&pp
let qq = v(xarr.xr2b1.q)[length(v(xarr.xr2b1.q))-1]
let qbb = v(xarr.xr2b1.qb)[length(v(xarr.xr2b1.q))-1]
let pp = v(p2_1)[length(v(xarr.xr2b1.q))-1]
echo r2b1 $&qq $&qbb $&pp
let qq = v(xarr.xr2b2.q)[length(v(xarr.xr2b2.q))-1]
let qbb = v(xarr.xr2b2.qb)[length(v(xarr.xr2b2.q))-1]
let pp = v(p2_2)[length(v(xarr.xr2b2.q))-1]
echo r2b2 $&qq $&qbb $&pp
let qq = v(xarr.xr2b3.q)[length(v(xarr.xr2b3.q))-1]
let qbb = v(xarr.xr2b3.qb)[length(v(xarr.xr2b3.q))-1]
let pp = v(p2_3)[length(v(xarr.xr2b3.q))-1]
echo r2b3 $&qq $&qbb $&pp
let qq = v(xarr.xr3b0.q)[length(v(xarr.xr3b0.q))-1]
let qbb = v(xarr.xr3b0.qb)[length(v(xarr.xr3b0.q))-1]
let pp = v(p3_0)[length(v(xarr.xr3b0.q))-1]
echo r3b0 $&qq $&qbb $&pp
let qq = v(xarr.xr3b1.q)[length(v(xarr.xr3b1.q))-1]
let qbb = v(xarr.xr3b1.qb)[length(v(xarr.xr3b1.q))-1]
let pp = v(p3_1)[length(v(xarr.xr3b1.q))-1]
echo r3b1 $&qq $&qbb $&pp
let qq = v(xarr.xr3b2.q)[length(v(xarr.xr3b2.q))-1]
let qbb = v(xarr.xr3b2.qb)[length(v(xarr.xr3b2.q))-1]
let pp = v(p3_2)[length(v(xarr.xr3b2.q))-1]
echo r3b2 $&qq $&qbb $&pp
let qq = v(xarr.xr3b3.q)[length(v(xarr.xr3b3.q))-1]
let qbb = v(xarr.xr3b3.qb)[length(v(xarr.xr3b3.q))-1]
let pp = v(p3_3)[length(v(xarr.xr3b3.q))-1]
echo r3b3 $&qq $&qbb $&pp
let qq = v(xarr.xr4b0.q)[length(v(xarr.xr4b0.q))-1]
let qbb = v(xarr.xr4b0.qb)[length(v(xarr.xr4b0.q))-1]
let pp = v(p4_0)[length(v(xarr.xr4b0.q))-1]
echo r4b0 $&qq $&qbb $&pp
let qq = v(xarr.xr4b1.q)[length(v(xarr.xr4b1.q))-1]
let qbb = v(xarr.xr4b1.qb)[length(v(xarr.xr4b1.q))-1]
let pp = v(p4_1)[length(v(xarr.xr4b1.q))-1]
echo r4b1 $&qq $&qbb $&pp
let qq = v(xarr.xr4b2.q)[length(v(xarr.xr4b2.q))-1]
let qbb = v(xarr.xr4b2.qb)[length(v(xarr.xr4b2.q))-1]
let pp = v(p4_2)[length(v(xarr.xr4b2.q))-1]
echo r4b2 $&qq $&qbb $&pp
let qq = v(xarr.xr4b3.q)[length(v(xarr.xr4b3.q))-1]
let qbb = v(xarr.xr4b3.qb)[length(v(xarr.xr4b3.q))-1]
let pp = v(p4_3)[length(v(xarr.xr4b3.q))-1]
echo r4b3 $&qq $&qbb $&pp
let qq = v(xarr.xr5b0.q)[length(v(xarr.xr5b0.q))-1]
let qbb = v(xarr.xr5b0.qb)[length(v(xarr.xr5b0.q))-1]
let pp = v(p5_0)[length(v(xarr.xr5b0.q))-1]
echo r5b0 $&qq $&qbb $&pp
let qq = v(xarr.xr5b1.q)[length(v(xarr.xr5b1.q))-1]
let qbb = v(xarr.xr5b1.qb)[length(v(xarr.xr5b1.q))-1]
let pp = v(p5_1)[length(v(xarr.xr5b1.q))-1]
echo r5b1 $&qq $&qbb $&pp
let qq = v(xarr.xr5b2.q)[length(v(xarr.xr5b2.q))-1]
let qbb = v(xarr.xr5b2.qb)[length(v(xarr.xr5b2.q))-1]
let pp = v(p5_2)[length(v(xarr.xr5b2.q))-1]
echo r5b2 $&qq $&qbb $&pp
let qq = v(xarr.xr5b3.q)[length(v(xarr.xr5b3.q))-1]
let qbb = v(xarr.xr5b3.qb)[length(v(xarr.xr5b3.q))-1]
let pp = v(p5_3)[length(v(xarr.xr5b3.q))-1]
echo r5b3 $&qq $&qbb $&pp
let qq = v(xarr.xr6b0.q)[length(v(xarr.xr6b0.q))-1]
let qbb = v(xarr.xr6b0.qb)[length(v(xarr.xr6b0.q))-1]
let pp = v(p6_0)[length(v(xarr.xr6b0.q))-1]
echo r6b0 $&qq $&qbb $&pp
let qq = v(xarr.xr6b1.q)[length(v(xarr.xr6b1.q))-1]
let qbb = v(xarr.xr6b1.qb)[length(v(xarr.xr6b1.q))-1]
let pp = v(p6_1)[length(v(xarr.xr6b1.q))-1]
echo r6b1 $&qq $&qbb $&pp
let qq = v(xarr.xr6b2.q)[length(v(xarr.xr6b2.q))-1]
let qbb = v(xarr.xr6b2.qb)[length(v(xarr.xr6b2.q))-1]
let pp = v(p6_2)[length(v(xarr.xr6b2.q))-1]
echo r6b2 $&qq $&qbb $&pp
let qq = v(xarr.xr6b3.q)[length(v(xarr.xr6b3.q))-1]
let qbb = v(xarr.xr6b3.qb)[length(v(xarr.xr6b3.q))-1]
let pp = v(p6_3)[length(v(xarr.xr6b3.q))-1]
echo r6b3 $&qq $&qbb $&pp
let qq = v(xarr.xr7b0.q)[length(v(xarr.xr7b0.q))-1]
let qbb = v(xarr.xr7b0.qb)[length(v(xarr.xr7b0.q))-1]
let pp = v(p7_0)[length(v(xarr.xr7b0.q))-1]
echo r7b0 $&qq $&qbb $&pp
let qq = v(xarr.xr7b1.q)[length(v(xarr.xr7b1.q))-1]
let qbb = v(xarr.xr7b1.qb)[length(v(xarr.xr7b1.q))-1]
let pp = v(p7_1)[length(v(xarr.xr7b1.q))-1]
echo r7b1 $&qq $&qbb $&pp
let qq = v(xarr.xr7b2.q)[length(v(xarr.xr7b2.q))-1]
let qbb = v(xarr.xr7b2.qb)[length(v(xarr.xr7b2.q))-1]
let pp = v(p7_2)[length(v(xarr.xr7b2.q))-1]
echo r7b2 $&qq $&qbb $&pp
let qq = v(xarr.xr7b3.q)[length(v(xarr.xr7b3.q))-1]
let qbb = v(xarr.xr7b3.qb)[length(v(xarr.xr7b3.q))-1]
let pp = v(p7_3)[length(v(xarr.xr7b3.q))-1]
echo r7b3 $&qq $&qbb $&pp
let qq = v(xarr.xr8b0.q)[length(v(xarr.xr8b0.q))-1]
let qbb = v(xarr.xr8b0.qb)[length(v(xarr.xr8b0.q))-1]
let pp = v(p8_0)[length(v(xarr.xr8b0.q))-1]
echo r8b0 $&qq $&qbb $&pp
let qq = v(xarr.xr8b1.q)[length(v(xarr.xr8b1.q))-1]
let qbb = v(xarr.xr8b1.qb)[length(v(xarr.xr8b1.q))-1]
let pp = v(p8_1)[length(v(xarr.xr8b1.q))-1]
echo r8b1 $&qq $&qbb $&pp
let qq = v(xarr.xr8b2.q)[length(v(xarr.xr8b2.q))-1]
let qbb = v(xarr.xr8b2.qb)[length(v(xarr.xr8b2.q))-1]
let pp = v(p8_2)[length(v(xarr.xr8b2.q))-1]
echo r8b2 $&qq $&qbb $&pp
let qq = v(xarr.xr8b3.q)[length(v(xarr.xr8b3.q))-1]
let qbb = v(xarr.xr8b3.qb)[length(v(xarr.xr8b3.q))-1]
let pp = v(p8_3)[length(v(xarr.xr8b3.q))-1]
echo r8b3 $&qq $&qbb $&pp
let qq = v(xarr.xr9b0.q)[length(v(xarr.xr9b0.q))-1]
let qbb = v(xarr.xr9b0.qb)[length(v(xarr.xr9b0.q))-1]
let pp = v(p9_0)[length(v(xarr.xr9b0.q))-1]
echo r9b0 $&qq $&qbb $&pp
let qq = v(xarr.xr9b1.q)[length(v(xarr.xr9b1.q))-1]
let qbb = v(xarr.xr9b1.qb)[length(v(xarr.xr9b1.q))-1]
let pp = v(p9_1)[length(v(xarr.xr9b1.q))-1]
echo r9b1 $&qq $&qbb $&pp
let qq = v(xarr.xr9b2.q)[length(v(xarr.xr9b2.q))-1]
let qbb = v(xarr.xr9b2.qb)[length(v(xarr.xr9b2.q))-1]
let pp = v(p9_2)[length(v(xarr.xr9b2.q))-1]
echo r9b2 $&qq $&qbb $&pp
let qq = v(xarr.xr9b3.q)[length(v(xarr.xr9b3.q))-1]
let qbb = v(xarr.xr9b3.qb)[length(v(xarr.xr9b3.q))-1]
let pp = v(p9_3)[length(v(xarr.xr9b3.q))-1]
echo r9b3 $&qq $&qbb $&pp
let qq = v(xarr.xr10b0.q)[length(v(xarr.xr10b0.q))-1]
let qbb = v(xarr.xr10b0.qb)[length(v(xarr.xr10b0.q))-1]
let pp = v(p10_0)[length(v(xarr.xr10b0.q))-1]
echo r10b0 $&qq $&qbb $&pp
let qq = v(xarr.xr10b1.q)[length(v(xarr.xr10b1.q))-1]
let qbb = v(xarr.xr10b1.qb)[length(v(xarr.xr10b1.q))-1]
let pp = v(p10_1)[length(v(xarr.xr10b1.q))-1]
echo r10b1 $&qq $&qbb $&pp
let qq = v(xarr.xr10b2.q)[length(v(xarr.xr10b2.q))-1]
let qbb = v(xarr.xr10b2.qb)[length(v(xarr.xr10b2.q))-1]
let pp = v(p10_2)[length(v(xarr.xr10b2.q))-1]
echo r10b2 $&qq $&qbb $&pp
let qq = v(xarr.xr10b3.q)[length(v(xarr.xr10b3.q))-1]
let qbb = v(xarr.xr10b3.qb)[length(v(xarr.xr10b3.q))-1]
let pp = v(p10_3)[length(v(xarr.xr10b3.q))-1]
echo r10b3 $&qq $&qbb $&pp
let qq = v(xarr.xr11b0.q)[length(v(xarr.xr11b0.q))-1]
let qbb = v(xarr.xr11b0.qb)[length(v(xarr.xr11b0.q))-1]
let pp = v(p11_0)[length(v(xarr.xr11b0.q))-1]
echo r11b0 $&qq $&qbb $&pp
let qq = v(xarr.xr11b1.q)[length(v(xarr.xr11b1.q))-1]
let qbb = v(xarr.xr11b1.qb)[length(v(xarr.xr11b1.q))-1]
let pp = v(p11_1)[length(v(xarr.xr11b1.q))-1]
echo r11b1 $&qq $&qbb $&pp
let qq = v(xarr.xr11b2.q)[length(v(xarr.xr11b2.q))-1]
let qbb = v(xarr.xr11b2.qb)[length(v(xarr.xr11b2.q))-1]
let pp = v(p11_2)[length(v(xarr.xr11b2.q))-1]
echo r11b2 $&qq $&qbb $&pp
let qq = v(xarr.xr11b3.q)[length(v(xarr.xr11b3.q))-1]
let qbb = v(xarr.xr11b3.qb)[length(v(xarr.xr11b3.q))-1]
let pp = v(p11_3)[length(v(xarr.xr11b3.q))-1]
echo r11b3 $&qq $&qbb $&pp
let qq = v(xarr.xr12b0.q)[length(v(xarr.xr12b0.q))-1]
let qbb = v(xarr.xr12b0.qb)[length(v(xarr.xr12b0.q))-1]
let pp = v(p12_0)[length(v(xarr.xr12b0.q))-1]
echo r12b0 $&qq $&qbb $&pp
let qq = v(xarr.xr12b1.q)[length(v(xarr.xr12b1.q))-1]
let qbb = v(xarr.xr12b1.qb)[length(v(xarr.xr12b1.q))-1]
let pp = v(p12_1)[length(v(xarr.xr12b1.q))-1]
echo r12b1 $&qq $&qbb $&pp
let qq = v(xarr.xr12b2.q)[length(v(xarr.xr12b2.q))-1]
let qbb = v(xarr.xr12b2.qb)[length(v(xarr.xr12b2.q))-1]
let pp = v(p12_2)[length(v(xarr.xr12b2.q))-1]
echo r12b2 $&qq $&qbb $&pp
let qq = v(xarr.xr12b3.q)[length(v(xarr.xr12b3.q))-1]
let qbb = v(xarr.xr12b3.qb)[length(v(xarr.xr12b3.q))-1]
let pp = v(p12_3)[length(v(xarr.xr12b3.q))-1]
echo r12b3 $&qq $&qbb $&pp
let qq = v(xarr.xr13b0.q)[length(v(xarr.xr13b0.q))-1]
let qbb = v(xarr.xr13b0.qb)[length(v(xarr.xr13b0.q))-1]
let pp = v(p13_0)[length(v(xarr.xr13b0.q))-1]
echo r13b0 $&qq $&qbb $&pp
let qq = v(xarr.xr13b1.q)[length(v(xarr.xr13b1.q))-1]
let qbb = v(xarr.xr13b1.qb)[length(v(xarr.xr13b1.q))-1]
let pp = v(p13_1)[length(v(xarr.xr13b1.q))-1]
echo r13b1 $&qq $&qbb $&pp
let qq = v(xarr.xr13b2.q)[length(v(xarr.xr13b2.q))-1]
let qbb = v(xarr.xr13b2.qb)[length(v(xarr.xr13b2.q))-1]
let pp = v(p13_2)[length(v(xarr.xr13b2.q))-1]
echo r13b2 $&qq $&qbb $&pp
let qq = v(xarr.xr13b3.q)[length(v(xarr.xr13b3.q))-1]
let qbb = v(xarr.xr13b3.qb)[length(v(xarr.xr13b3.q))-1]
let pp = v(p13_3)[length(v(xarr.xr13b3.q))-1]
echo r13b3 $&qq $&qbb $&pp
let qq = v(xarr.xr14b0.q)[length(v(xarr.xr14b0.q))-1]
let qbb = v(xarr.xr14b0.qb)[length(v(xarr.xr14b0.q))-1]
let pp = v(p14_0)[length(v(xarr.xr14b0.q))-1]
echo r14b0 $&qq $&qbb $&pp
let qq = v(xarr.xr14b1.q)[length(v(xarr.xr14b1.q))-1]
let qbb = v(xarr.xr14b1.qb)[length(v(xarr.xr14b1.q))-1]
let pp = v(p14_1)[length(v(xarr.xr14b1.q))-1]
echo r14b1 $&qq $&qbb $&pp
let qq = v(xarr.xr14b2.q)[length(v(xarr.xr14b2.q))-1]
let qbb = v(xarr.xr14b2.qb)[length(v(xarr.xr14b2.q))-1]
let pp = v(p14_2)[length(v(xarr.xr14b2.q))-1]
echo r14b2 $&qq $&qbb $&pp
let qq = v(xarr.xr14b3.q)[length(v(xarr.xr14b3.q))-1]
let qbb = v(xarr.xr14b3.qb)[length(v(xarr.xr14b3.q))-1]
let pp = v(p14_3)[length(v(xarr.xr14b3.q))-1]
echo r14b3 $&qq $&qbb $&pp
let qq = v(xarr.xr15b0.q)[length(v(xarr.xr15b0.q))-1]
let qbb = v(xarr.xr15b0.qb)[length(v(xarr.xr15b0.q))-1]
let pp = v(p15_0)[length(v(xarr.xr15b0.q))-1]
echo r15b0 $&qq $&qbb $&pp
let qq = v(xarr.xr15b1.q)[length(v(xarr.xr15b1.q))-1]
let qbb = v(xarr.xr15b1.qb)[length(v(xarr.xr15b1.q))-1]
let pp = v(p15_1)[length(v(xarr.xr15b1.q))-1]
echo r15b1 $&qq $&qbb $&pp
let qq = v(xarr.xr15b2.q)[length(v(xarr.xr15b2.q))-1]
let qbb = v(xarr.xr15b2.qb)[length(v(xarr.xr15b2.q))-1]
let pp = v(p15_2)[length(v(xarr.xr15b2.q))-1]
echo r15b2 $&qq $&qbb $&pp
let qq = v(xarr.xr15b3.q)[length(v(xarr.xr15b3.q))-1]
let qbb = v(xarr.xr15b3.qb)[length(v(xarr.xr15b3.q))-1]
let pp = v(p15_3)[length(v(xarr.xr15b3.q))-1]
echo r15b3 $&qq $&qbb $&pp
echo "p5_1 = 1"
.endc
.end
