MAC delay of the column's compute path
.csparam vsup={vdd}
.include $ROOT/top/bitcell_array.sp
.include $ROOT/top/adder4.sp
.include $ROOT/top/adder5.sp
.include $ROOT/top/adder6.sp
.include $ROOT/top/adder7.sp
.include $ROOT/top/adder_tree.sp

* Run 1 holds weight 15 in every row and moves every input 0 -> 1 -> 0.
* Run 2 holds the longest sensitised pair of tests/cases/mac_longest_pair.txt
* (unit-delay search of the tree), whose MAC goes from 64 to 111.

.func bit(w, b) {floor(w / pow(2, b)) - 2 * floor(w / pow(2, b + 1))}

.param w0=15 w1=15 w2=15 w3=15 w4=15 w5=15 w6=15 w7=15 w8=15 w9=15 w10=15 w11=15 w12=15 w13=15 w14=15 w15=15
.param a0=0 a1=0 a2=0 a3=0 a4=0 a5=0 a6=0 a7=0 a8=0 a9=0 a10=0 a11=0 a12=0 a13=0 a14=0 a15=0
.param b0=1 b1=1 b2=1 b3=1 b4=1 b5=1 b6=1 b7=1 b8=1 b9=1 b10=1 b11=1 b12=1 b13=1 b14=1 b15=1
.param c0=0 c1=0 c2=0 c3=0 c4=0 c5=0 c6=0 c7=0 c8=0 c9=0 c10=0 c11=0 c12=0 c13=0 c14=0 c15=0

* name the supply node vcc, because a node named vdd on the long array call
* is taken for the parameter vdd and left floating
vdd vcc 0 {vdd}
vss vss 0 0

* hold the bitlines precharged and the wordlines low
vbl bl vcc 0
vwl wl vss 0

* drive each row through a source resistor and two inverters
vs0 s0 0 pwl(0 {vdd*a0} 1n {vdd*a0} 1.05n {vdd*b0} 7n {vdd*b0} 7.05n {vdd*c0})
rs0 s0 t0 1k
xs0 t0 u0 vcc vss bench_inv
xi0 u0 in0 vcc vss bench_inv
vs1 s1 0 pwl(0 {vdd*a1} 1n {vdd*a1} 1.05n {vdd*b1} 7n {vdd*b1} 7.05n {vdd*c1})
rs1 s1 t1 1k
xs1 t1 u1 vcc vss bench_inv
xi1 u1 in1 vcc vss bench_inv
vs2 s2 0 pwl(0 {vdd*a2} 1n {vdd*a2} 1.05n {vdd*b2} 7n {vdd*b2} 7.05n {vdd*c2})
rs2 s2 t2 1k
xs2 t2 u2 vcc vss bench_inv
xi2 u2 in2 vcc vss bench_inv
vs3 s3 0 pwl(0 {vdd*a3} 1n {vdd*a3} 1.05n {vdd*b3} 7n {vdd*b3} 7.05n {vdd*c3})
rs3 s3 t3 1k
xs3 t3 u3 vcc vss bench_inv
xi3 u3 in3 vcc vss bench_inv
vs4 s4 0 pwl(0 {vdd*a4} 1n {vdd*a4} 1.05n {vdd*b4} 7n {vdd*b4} 7.05n {vdd*c4})
rs4 s4 t4 1k
xs4 t4 u4 vcc vss bench_inv
xi4 u4 in4 vcc vss bench_inv
vs5 s5 0 pwl(0 {vdd*a5} 1n {vdd*a5} 1.05n {vdd*b5} 7n {vdd*b5} 7.05n {vdd*c5})
rs5 s5 t5 1k
xs5 t5 u5 vcc vss bench_inv
xi5 u5 in5 vcc vss bench_inv
vs6 s6 0 pwl(0 {vdd*a6} 1n {vdd*a6} 1.05n {vdd*b6} 7n {vdd*b6} 7.05n {vdd*c6})
rs6 s6 t6 1k
xs6 t6 u6 vcc vss bench_inv
xi6 u6 in6 vcc vss bench_inv
vs7 s7 0 pwl(0 {vdd*a7} 1n {vdd*a7} 1.05n {vdd*b7} 7n {vdd*b7} 7.05n {vdd*c7})
rs7 s7 t7 1k
xs7 t7 u7 vcc vss bench_inv
xi7 u7 in7 vcc vss bench_inv
vs8 s8 0 pwl(0 {vdd*a8} 1n {vdd*a8} 1.05n {vdd*b8} 7n {vdd*b8} 7.05n {vdd*c8})
rs8 s8 t8 1k
xs8 t8 u8 vcc vss bench_inv
xi8 u8 in8 vcc vss bench_inv
vs9 s9 0 pwl(0 {vdd*a9} 1n {vdd*a9} 1.05n {vdd*b9} 7n {vdd*b9} 7.05n {vdd*c9})
rs9 s9 t9 1k
xs9 t9 u9 vcc vss bench_inv
xi9 u9 in9 vcc vss bench_inv
vs10 s10 0 pwl(0 {vdd*a10} 1n {vdd*a10} 1.05n {vdd*b10} 7n {vdd*b10} 7.05n {vdd*c10})
rs10 s10 t10 1k
xs10 t10 u10 vcc vss bench_inv
xi10 u10 in10 vcc vss bench_inv
vs11 s11 0 pwl(0 {vdd*a11} 1n {vdd*a11} 1.05n {vdd*b11} 7n {vdd*b11} 7.05n {vdd*c11})
rs11 s11 t11 1k
xs11 t11 u11 vcc vss bench_inv
xi11 u11 in11 vcc vss bench_inv
vs12 s12 0 pwl(0 {vdd*a12} 1n {vdd*a12} 1.05n {vdd*b12} 7n {vdd*b12} 7.05n {vdd*c12})
rs12 s12 t12 1k
xs12 t12 u12 vcc vss bench_inv
xi12 u12 in12 vcc vss bench_inv
vs13 s13 0 pwl(0 {vdd*a13} 1n {vdd*a13} 1.05n {vdd*b13} 7n {vdd*b13} 7.05n {vdd*c13})
rs13 s13 t13 1k
xs13 t13 u13 vcc vss bench_inv
xi13 u13 in13 vcc vss bench_inv
vs14 s14 0 pwl(0 {vdd*a14} 1n {vdd*a14} 1.05n {vdd*b14} 7n {vdd*b14} 7.05n {vdd*c14})
rs14 s14 t14 1k
xs14 t14 u14 vcc vss bench_inv
xi14 u14 in14 vcc vss bench_inv
vs15 s15 0 pwl(0 {vdd*a15} 1n {vdd*a15} 1.05n {vdd*b15} 7n {vdd*b15} 7.05n {vdd*c15})
rs15 s15 t15 1k
xs15 t15 u15 vcc vss bench_inv
xi15 u15 in15 vcc vss bench_inv

* drive the activation rows
xin0 in0 inb0 vcc vss input_driver
xin1 in1 inb1 vcc vss input_driver
xin2 in2 inb2 vcc vss input_driver
xin3 in3 inb3 vcc vss input_driver
xin4 in4 inb4 vcc vss input_driver
xin5 in5 inb5 vcc vss input_driver
xin6 in6 inb6 vcc vss input_driver
xin7 in7 inb7 vcc vss input_driver
xin8 in8 inb8 vcc vss input_driver
xin9 in9 inb9 vcc vss input_driver
xin10 in10 inb10 vcc vss input_driver
xin11 in11 inb11 vcc vss input_driver
xin12 in12 inb12 vcc vss input_driver
xin13 in13 inb13 vcc vss input_driver
xin14 in14 inb14 vcc vss input_driver
xin15 in15 inb15 vcc vss input_driver

* store the weights and form the products
xarray bl bl bl bl bl bl bl bl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl inb0 inb1 inb2 inb3 inb4 inb5 inb6 inb7 inb8 inb9 inb10 inb11 inb12 inb13 inb14 inb15 p0_0 p0_1 p0_2 p0_3 p1_0 p1_1 p1_2 p1_3 p2_0 p2_1 p2_2 p2_3 p3_0 p3_1 p3_2 p3_3 p4_0 p4_1 p4_2 p4_3 p5_0 p5_1 p5_2 p5_3 p6_0 p6_1 p6_2 p6_3 p7_0 p7_1 p7_2 p7_3 p8_0 p8_1 p8_2 p8_3 p9_0 p9_1 p9_2 p9_3 p10_0 p10_1 p10_2 p10_3 p11_0 p11_1 p11_2 p11_3 p12_0 p12_1 p12_2 p12_3 p13_0 p13_1 p13_2 p13_3 p14_0 p14_1 p14_2 p14_3 p15_0 p15_1 p15_2 p15_3 vcc vss bitcell_array

* sum the products
xtree p0_0 p0_1 p0_2 p0_3 p1_0 p1_1 p1_2 p1_3 p2_0 p2_1 p2_2 p2_3 p3_0 p3_1 p3_2 p3_3 p4_0 p4_1 p4_2 p4_3 p5_0 p5_1 p5_2 p5_3 p6_0 p6_1 p6_2 p6_3 p7_0 p7_1 p7_2 p7_3 p8_0 p8_1 p8_2 p8_3 p9_0 p9_1 p9_2 p9_3 p10_0 p10_1 p10_2 p10_3 p11_0 p11_1 p11_2 p11_3 p12_0 p12_1 p12_2 p12_3 p13_0 p13_1 p13_2 p13_3 p14_0 p14_1 p14_2 p14_3 p15_0 p15_1 p15_2 p15_3 mac0 mac1 mac2 mac3 mac4 mac5 mac6 mac7 vcc vss adder_tree

* load each output as the sequencer's flip-flop input and its wire
xload0 mac0 sink0 vcc vss bench_inv
cmac0 mac0 vss 3f
xload1 mac1 sink1 vcc vss bench_inv
cmac1 mac1 vss 3f
xload2 mac2 sink2 vcc vss bench_inv
cmac2 mac2 vss 3f
xload3 mac3 sink3 vcc vss bench_inv
cmac3 mac3 vss 3f
xload4 mac4 sink4 vcc vss bench_inv
cmac4 mac4 vss 3f
xload5 mac5 sink5 vcc vss bench_inv
cmac5 mac5 vss 3f
xload6 mac6 sink6 vcc vss bench_inv
cmac6 mac6 vss 3f
xload7 mac7 sink7 vcc vss bench_inv
cmac7 mac7 vss 3f

* preload the weights
.ic v(xarray.xr0b0.q)={vdd*bit(w0,0)} v(xarray.xr0b0.qb)={vdd*(1-bit(w0,0))}
.ic v(xarray.xr0b1.q)={vdd*bit(w0,1)} v(xarray.xr0b1.qb)={vdd*(1-bit(w0,1))}
.ic v(xarray.xr0b2.q)={vdd*bit(w0,2)} v(xarray.xr0b2.qb)={vdd*(1-bit(w0,2))}
.ic v(xarray.xr0b3.q)={vdd*bit(w0,3)} v(xarray.xr0b3.qb)={vdd*(1-bit(w0,3))}
.ic v(xarray.xr1b0.q)={vdd*bit(w1,0)} v(xarray.xr1b0.qb)={vdd*(1-bit(w1,0))}
.ic v(xarray.xr1b1.q)={vdd*bit(w1,1)} v(xarray.xr1b1.qb)={vdd*(1-bit(w1,1))}
.ic v(xarray.xr1b2.q)={vdd*bit(w1,2)} v(xarray.xr1b2.qb)={vdd*(1-bit(w1,2))}
.ic v(xarray.xr1b3.q)={vdd*bit(w1,3)} v(xarray.xr1b3.qb)={vdd*(1-bit(w1,3))}
.ic v(xarray.xr2b0.q)={vdd*bit(w2,0)} v(xarray.xr2b0.qb)={vdd*(1-bit(w2,0))}
.ic v(xarray.xr2b1.q)={vdd*bit(w2,1)} v(xarray.xr2b1.qb)={vdd*(1-bit(w2,1))}
.ic v(xarray.xr2b2.q)={vdd*bit(w2,2)} v(xarray.xr2b2.qb)={vdd*(1-bit(w2,2))}
.ic v(xarray.xr2b3.q)={vdd*bit(w2,3)} v(xarray.xr2b3.qb)={vdd*(1-bit(w2,3))}
.ic v(xarray.xr3b0.q)={vdd*bit(w3,0)} v(xarray.xr3b0.qb)={vdd*(1-bit(w3,0))}
.ic v(xarray.xr3b1.q)={vdd*bit(w3,1)} v(xarray.xr3b1.qb)={vdd*(1-bit(w3,1))}
.ic v(xarray.xr3b2.q)={vdd*bit(w3,2)} v(xarray.xr3b2.qb)={vdd*(1-bit(w3,2))}
.ic v(xarray.xr3b3.q)={vdd*bit(w3,3)} v(xarray.xr3b3.qb)={vdd*(1-bit(w3,3))}
.ic v(xarray.xr4b0.q)={vdd*bit(w4,0)} v(xarray.xr4b0.qb)={vdd*(1-bit(w4,0))}
.ic v(xarray.xr4b1.q)={vdd*bit(w4,1)} v(xarray.xr4b1.qb)={vdd*(1-bit(w4,1))}
.ic v(xarray.xr4b2.q)={vdd*bit(w4,2)} v(xarray.xr4b2.qb)={vdd*(1-bit(w4,2))}
.ic v(xarray.xr4b3.q)={vdd*bit(w4,3)} v(xarray.xr4b3.qb)={vdd*(1-bit(w4,3))}
.ic v(xarray.xr5b0.q)={vdd*bit(w5,0)} v(xarray.xr5b0.qb)={vdd*(1-bit(w5,0))}
.ic v(xarray.xr5b1.q)={vdd*bit(w5,1)} v(xarray.xr5b1.qb)={vdd*(1-bit(w5,1))}
.ic v(xarray.xr5b2.q)={vdd*bit(w5,2)} v(xarray.xr5b2.qb)={vdd*(1-bit(w5,2))}
.ic v(xarray.xr5b3.q)={vdd*bit(w5,3)} v(xarray.xr5b3.qb)={vdd*(1-bit(w5,3))}
.ic v(xarray.xr6b0.q)={vdd*bit(w6,0)} v(xarray.xr6b0.qb)={vdd*(1-bit(w6,0))}
.ic v(xarray.xr6b1.q)={vdd*bit(w6,1)} v(xarray.xr6b1.qb)={vdd*(1-bit(w6,1))}
.ic v(xarray.xr6b2.q)={vdd*bit(w6,2)} v(xarray.xr6b2.qb)={vdd*(1-bit(w6,2))}
.ic v(xarray.xr6b3.q)={vdd*bit(w6,3)} v(xarray.xr6b3.qb)={vdd*(1-bit(w6,3))}
.ic v(xarray.xr7b0.q)={vdd*bit(w7,0)} v(xarray.xr7b0.qb)={vdd*(1-bit(w7,0))}
.ic v(xarray.xr7b1.q)={vdd*bit(w7,1)} v(xarray.xr7b1.qb)={vdd*(1-bit(w7,1))}
.ic v(xarray.xr7b2.q)={vdd*bit(w7,2)} v(xarray.xr7b2.qb)={vdd*(1-bit(w7,2))}
.ic v(xarray.xr7b3.q)={vdd*bit(w7,3)} v(xarray.xr7b3.qb)={vdd*(1-bit(w7,3))}
.ic v(xarray.xr8b0.q)={vdd*bit(w8,0)} v(xarray.xr8b0.qb)={vdd*(1-bit(w8,0))}
.ic v(xarray.xr8b1.q)={vdd*bit(w8,1)} v(xarray.xr8b1.qb)={vdd*(1-bit(w8,1))}
.ic v(xarray.xr8b2.q)={vdd*bit(w8,2)} v(xarray.xr8b2.qb)={vdd*(1-bit(w8,2))}
.ic v(xarray.xr8b3.q)={vdd*bit(w8,3)} v(xarray.xr8b3.qb)={vdd*(1-bit(w8,3))}
.ic v(xarray.xr9b0.q)={vdd*bit(w9,0)} v(xarray.xr9b0.qb)={vdd*(1-bit(w9,0))}
.ic v(xarray.xr9b1.q)={vdd*bit(w9,1)} v(xarray.xr9b1.qb)={vdd*(1-bit(w9,1))}
.ic v(xarray.xr9b2.q)={vdd*bit(w9,2)} v(xarray.xr9b2.qb)={vdd*(1-bit(w9,2))}
.ic v(xarray.xr9b3.q)={vdd*bit(w9,3)} v(xarray.xr9b3.qb)={vdd*(1-bit(w9,3))}
.ic v(xarray.xr10b0.q)={vdd*bit(w10,0)} v(xarray.xr10b0.qb)={vdd*(1-bit(w10,0))}
.ic v(xarray.xr10b1.q)={vdd*bit(w10,1)} v(xarray.xr10b1.qb)={vdd*(1-bit(w10,1))}
.ic v(xarray.xr10b2.q)={vdd*bit(w10,2)} v(xarray.xr10b2.qb)={vdd*(1-bit(w10,2))}
.ic v(xarray.xr10b3.q)={vdd*bit(w10,3)} v(xarray.xr10b3.qb)={vdd*(1-bit(w10,3))}
.ic v(xarray.xr11b0.q)={vdd*bit(w11,0)} v(xarray.xr11b0.qb)={vdd*(1-bit(w11,0))}
.ic v(xarray.xr11b1.q)={vdd*bit(w11,1)} v(xarray.xr11b1.qb)={vdd*(1-bit(w11,1))}
.ic v(xarray.xr11b2.q)={vdd*bit(w11,2)} v(xarray.xr11b2.qb)={vdd*(1-bit(w11,2))}
.ic v(xarray.xr11b3.q)={vdd*bit(w11,3)} v(xarray.xr11b3.qb)={vdd*(1-bit(w11,3))}
.ic v(xarray.xr12b0.q)={vdd*bit(w12,0)} v(xarray.xr12b0.qb)={vdd*(1-bit(w12,0))}
.ic v(xarray.xr12b1.q)={vdd*bit(w12,1)} v(xarray.xr12b1.qb)={vdd*(1-bit(w12,1))}
.ic v(xarray.xr12b2.q)={vdd*bit(w12,2)} v(xarray.xr12b2.qb)={vdd*(1-bit(w12,2))}
.ic v(xarray.xr12b3.q)={vdd*bit(w12,3)} v(xarray.xr12b3.qb)={vdd*(1-bit(w12,3))}
.ic v(xarray.xr13b0.q)={vdd*bit(w13,0)} v(xarray.xr13b0.qb)={vdd*(1-bit(w13,0))}
.ic v(xarray.xr13b1.q)={vdd*bit(w13,1)} v(xarray.xr13b1.qb)={vdd*(1-bit(w13,1))}
.ic v(xarray.xr13b2.q)={vdd*bit(w13,2)} v(xarray.xr13b2.qb)={vdd*(1-bit(w13,2))}
.ic v(xarray.xr13b3.q)={vdd*bit(w13,3)} v(xarray.xr13b3.qb)={vdd*(1-bit(w13,3))}
.ic v(xarray.xr14b0.q)={vdd*bit(w14,0)} v(xarray.xr14b0.qb)={vdd*(1-bit(w14,0))}
.ic v(xarray.xr14b1.q)={vdd*bit(w14,1)} v(xarray.xr14b1.qb)={vdd*(1-bit(w14,1))}
.ic v(xarray.xr14b2.q)={vdd*bit(w14,2)} v(xarray.xr14b2.qb)={vdd*(1-bit(w14,2))}
.ic v(xarray.xr14b3.q)={vdd*bit(w14,3)} v(xarray.xr14b3.qb)={vdd*(1-bit(w14,3))}
.ic v(xarray.xr15b0.q)={vdd*bit(w15,0)} v(xarray.xr15b0.qb)={vdd*(1-bit(w15,0))}
.ic v(xarray.xr15b1.q)={vdd*bit(w15,1)} v(xarray.xr15b1.qb)={vdd*(1-bit(w15,1))}
.ic v(xarray.xr15b2.q)={vdd*bit(w15,2)} v(xarray.xr15b2.qb)={vdd*(1-bit(w15,2))}
.ic v(xarray.xr15b3.q)={vdd*bit(w15,3)} v(xarray.xr15b3.qb)={vdd*(1-bit(w15,3))}

.subckt bench_inv a y vcc vss
XN y a vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XP y a vcc vcc sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends

.tran 10p 13n
.save v(in0) v(in1) v(mac0) v(mac1) v(mac2) v(mac3) v(mac4) v(mac5) v(mac6) v(mac7)

.control
set wr_singlescale
set wr_vecnames
let half = vsup/2
echo "vdd $&vsup" > checks.txt

* run 1: 0 -> 240 -> 0 with weight 15 everywhere
run
meas tran rise_edge when v(in0)=$&half rise=1
meas tran fall_edge when v(in0)=$&half fall=1
wrdata full.txt v(mac0) v(mac1) v(mac2) v(mac3) v(mac4) v(mac5) v(mac6) v(mac7)
echo "settle full.txt mac $&rise_edge 6.9e-9 240" >> checks.txt
echo "settle full.txt mac $&fall_edge 13e-9 0" >> checks.txt

* run 2: the longest sensitised pair
alterparam w0=14
alterparam w1=13
alterparam w2=1
alterparam w3=5
alterparam w4=10
alterparam w5=4
alterparam w6=11
alterparam w7=0
alterparam w8=5
alterparam w9=11
alterparam w10=9
alterparam w11=8
alterparam w12=9
alterparam w13=15
alterparam w14=13
alterparam w15=8
alterparam a0=1
alterparam a1=0
alterparam a2=0
alterparam a3=1
alterparam a4=1
alterparam a5=0
alterparam a6=1
alterparam a7=0
alterparam a8=0
alterparam a9=0
alterparam a10=0
alterparam a11=0
alterparam a12=1
alterparam a13=1
alterparam a14=0
alterparam a15=0
alterparam b0=1
alterparam b1=1
alterparam b2=1
alterparam b3=1
alterparam b4=0
alterparam b5=1
alterparam b6=1
alterparam b7=0
alterparam b8=1
alterparam b9=1
alterparam b10=1
alterparam b11=1
alterparam b12=1
alterparam b13=0
alterparam b14=1
alterparam b15=1
alterparam c0=1
alterparam c1=1
alterparam c2=1
alterparam c3=1
alterparam c4=0
alterparam c5=1
alterparam c6=1
alterparam c7=0
alterparam c8=1
alterparam c9=1
alterparam c10=1
alterparam c11=1
alterparam c12=1
alterparam c13=0
alterparam c14=1
alterparam c15=1
reset
run
* row 1 moves 0 -> 1 in this pair, so its pin marks the input edge
meas tran pair_edge when v(in1)=$&half rise=1
wrdata pair.txt v(mac0) v(mac1) v(mac2) v(mac3) v(mac4) v(mac5) v(mac6) v(mac7)
echo "sample pair.txt mac 0.9e-9 64" >> checks.txt
echo "settle pair.txt mac $&pair_edge 6.9e-9 111" >> checks.txt
.endc
.end
