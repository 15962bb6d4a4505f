* Compute path without its adder tree
.include $ROOT/top/bitcell_array.sp
.include $ROOT/benches/bench_inv.sp

.func bit(w, b) {floor(w / pow(2, b)) - 2 * floor(w / pow(2, b + 1))}

.param weight0=15 weight1=15 weight2=15 weight3=15 weight4=15 weight5=15 weight6=15 weight7=15 weight8=15 weight9=15 weight10=15 weight11=15 weight12=15 weight13=15 weight14=15 weight15=15
.param in_start0=0 in_start1=0 in_start2=0 in_start3=0 in_start4=0 in_start5=0 in_start6=0 in_start7=0 in_start8=0 in_start9=0 in_start10=0 in_start11=0 in_start12=0 in_start13=0 in_start14=0 in_start15=0
.param in_mid0=1 in_mid1=1 in_mid2=1 in_mid3=1 in_mid4=1 in_mid5=1 in_mid6=1 in_mid7=1 in_mid8=1 in_mid9=1 in_mid10=1 in_mid11=1 in_mid12=1 in_mid13=1 in_mid14=1 in_mid15=1
.param in_end0=0 in_end1=0 in_end2=0 in_end3=0 in_end4=0 in_end5=0 in_end6=0 in_end7=0 in_end8=0 in_end9=0 in_end10=0 in_end11=0 in_end12=0 in_end13=0 in_end14=0 in_end15=0

vdd vcc 0 {vdd}
vss vss 0 0

* feed the bench's own drivers and loads apart, so that vdd carries only the column's current
vbench vbench 0 {vdd}

* hold the bitlines precharged and the wordlines low
vbl bl vcc 0
vwl wl vss 0

* move the sources at mid_at and end_at, which a bench may set later in its deck
.param mid_at=2n end_at=8n

* drive each row through a source resistor and two inverters
vs0 s0 0 pwl(0 {vdd*in_start0} {mid_at} {vdd*in_start0} {mid_at+50p} {vdd*in_mid0} {end_at} {vdd*in_mid0} {end_at+50p} {vdd*in_end0})
rs0 s0 t0 1k
xs0 t0 u0 vbench vss bench_inv
xi0 u0 in0 vbench vss bench_inv
vs1 s1 0 pwl(0 {vdd*in_start1} {mid_at} {vdd*in_start1} {mid_at+50p} {vdd*in_mid1} {end_at} {vdd*in_mid1} {end_at+50p} {vdd*in_end1})
rs1 s1 t1 1k
xs1 t1 u1 vbench vss bench_inv
xi1 u1 in1 vbench vss bench_inv
vs2 s2 0 pwl(0 {vdd*in_start2} {mid_at} {vdd*in_start2} {mid_at+50p} {vdd*in_mid2} {end_at} {vdd*in_mid2} {end_at+50p} {vdd*in_end2})
rs2 s2 t2 1k
xs2 t2 u2 vbench vss bench_inv
xi2 u2 in2 vbench vss bench_inv
vs3 s3 0 pwl(0 {vdd*in_start3} {mid_at} {vdd*in_start3} {mid_at+50p} {vdd*in_mid3} {end_at} {vdd*in_mid3} {end_at+50p} {vdd*in_end3})
rs3 s3 t3 1k
xs3 t3 u3 vbench vss bench_inv
xi3 u3 in3 vbench vss bench_inv
vs4 s4 0 pwl(0 {vdd*in_start4} {mid_at} {vdd*in_start4} {mid_at+50p} {vdd*in_mid4} {end_at} {vdd*in_mid4} {end_at+50p} {vdd*in_end4})
rs4 s4 t4 1k
xs4 t4 u4 vbench vss bench_inv
xi4 u4 in4 vbench vss bench_inv
vs5 s5 0 pwl(0 {vdd*in_start5} {mid_at} {vdd*in_start5} {mid_at+50p} {vdd*in_mid5} {end_at} {vdd*in_mid5} {end_at+50p} {vdd*in_end5})
rs5 s5 t5 1k
xs5 t5 u5 vbench vss bench_inv
xi5 u5 in5 vbench vss bench_inv
vs6 s6 0 pwl(0 {vdd*in_start6} {mid_at} {vdd*in_start6} {mid_at+50p} {vdd*in_mid6} {end_at} {vdd*in_mid6} {end_at+50p} {vdd*in_end6})
rs6 s6 t6 1k
xs6 t6 u6 vbench vss bench_inv
xi6 u6 in6 vbench vss bench_inv
vs7 s7 0 pwl(0 {vdd*in_start7} {mid_at} {vdd*in_start7} {mid_at+50p} {vdd*in_mid7} {end_at} {vdd*in_mid7} {end_at+50p} {vdd*in_end7})
rs7 s7 t7 1k
xs7 t7 u7 vbench vss bench_inv
xi7 u7 in7 vbench vss bench_inv
vs8 s8 0 pwl(0 {vdd*in_start8} {mid_at} {vdd*in_start8} {mid_at+50p} {vdd*in_mid8} {end_at} {vdd*in_mid8} {end_at+50p} {vdd*in_end8})
rs8 s8 t8 1k
xs8 t8 u8 vbench vss bench_inv
xi8 u8 in8 vbench vss bench_inv
vs9 s9 0 pwl(0 {vdd*in_start9} {mid_at} {vdd*in_start9} {mid_at+50p} {vdd*in_mid9} {end_at} {vdd*in_mid9} {end_at+50p} {vdd*in_end9})
rs9 s9 t9 1k
xs9 t9 u9 vbench vss bench_inv
xi9 u9 in9 vbench vss bench_inv
vs10 s10 0 pwl(0 {vdd*in_start10} {mid_at} {vdd*in_start10} {mid_at+50p} {vdd*in_mid10} {end_at} {vdd*in_mid10} {end_at+50p} {vdd*in_end10})
rs10 s10 t10 1k
xs10 t10 u10 vbench vss bench_inv
xi10 u10 in10 vbench vss bench_inv
vs11 s11 0 pwl(0 {vdd*in_start11} {mid_at} {vdd*in_start11} {mid_at+50p} {vdd*in_mid11} {end_at} {vdd*in_mid11} {end_at+50p} {vdd*in_end11})
rs11 s11 t11 1k
xs11 t11 u11 vbench vss bench_inv
xi11 u11 in11 vbench vss bench_inv
vs12 s12 0 pwl(0 {vdd*in_start12} {mid_at} {vdd*in_start12} {mid_at+50p} {vdd*in_mid12} {end_at} {vdd*in_mid12} {end_at+50p} {vdd*in_end12})
rs12 s12 t12 1k
xs12 t12 u12 vbench vss bench_inv
xi12 u12 in12 vbench vss bench_inv
vs13 s13 0 pwl(0 {vdd*in_start13} {mid_at} {vdd*in_start13} {mid_at+50p} {vdd*in_mid13} {end_at} {vdd*in_mid13} {end_at+50p} {vdd*in_end13})
rs13 s13 t13 1k
xs13 t13 u13 vbench vss bench_inv
xi13 u13 in13 vbench vss bench_inv
vs14 s14 0 pwl(0 {vdd*in_start14} {mid_at} {vdd*in_start14} {mid_at+50p} {vdd*in_mid14} {end_at} {vdd*in_mid14} {end_at+50p} {vdd*in_end14})
rs14 s14 t14 1k
xs14 t14 u14 vbench vss bench_inv
xi14 u14 in14 vbench vss bench_inv
vs15 s15 0 pwl(0 {vdd*in_start15} {mid_at} {vdd*in_start15} {mid_at+50p} {vdd*in_mid15} {end_at} {vdd*in_mid15} {end_at+50p} {vdd*in_end15})
rs15 s15 t15 1k
xs15 t15 u15 vbench vss bench_inv
xi15 u15 in15 vbench vss bench_inv

* hold SLEEP low through a driver, so the tree's ground runs through its footer
vsleep s_sleep 0 0
rs_sleep s_sleep t_sleep 1k
xs_sleep t_sleep u_sleep vbench vss bench_inv
xi_sleep u_sleep sleep vbench vss bench_inv
xfooter sleep vsst vcc vss tree_footer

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
xarray vcc vss bl bl bl bl bl bl bl bl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl inb0 inb1 inb2 inb3 inb4 inb5 inb6 inb7 inb8 inb9 inb10 inb11 inb12 inb13 inb14 inb15 p0_0 p0_1 p0_2 p0_3 p1_0 p1_1 p1_2 p1_3 p2_0 p2_1 p2_2 p2_3 p3_0 p3_1 p3_2 p3_3 p4_0 p4_1 p4_2 p4_3 p5_0 p5_1 p5_2 p5_3 p6_0 p6_1 p6_2 p6_3 p7_0 p7_1 p7_2 p7_3 p8_0 p8_1 p8_2 p8_3 p9_0 p9_1 p9_2 p9_3 p10_0 p10_1 p10_2 p10_3 p11_0 p11_1 p11_2 p11_3 p12_0 p12_1 p12_2 p12_3 p13_0 p13_1 p13_2 p13_3 p14_0 p14_1 p14_2 p14_3 p15_0 p15_1 p15_2 p15_3 bitcell_array

* sum the products
xtree p0_0 p0_1 p0_2 p0_3 p1_0 p1_1 p1_2 p1_3 p2_0 p2_1 p2_2 p2_3 p3_0 p3_1 p3_2 p3_3 p4_0 p4_1 p4_2 p4_3 p5_0 p5_1 p5_2 p5_3 p6_0 p6_1 p6_2 p6_3 p7_0 p7_1 p7_2 p7_3 p8_0 p8_1 p8_2 p8_3 p9_0 p9_1 p9_2 p9_3 p10_0 p10_1 p10_2 p10_3 p11_0 p11_1 p11_2 p11_3 p12_0 p12_1 p12_2 p12_3 p13_0 p13_1 p13_2 p13_3 p14_0 p14_1 p14_2 p14_3 p15_0 p15_1 p15_2 p15_3 mac0 mac1 mac2 mac3 mac4 mac5 mac6 mac7 vcc vss vsst adder_tree

* load each output as the sequencer's flip-flop input and its wire
xload0 mac0 sink0 vbench vss bench_inv
cmac0 mac0 vss 3f
xload1 mac1 sink1 vbench vss bench_inv
cmac1 mac1 vss 3f
xload2 mac2 sink2 vbench vss bench_inv
cmac2 mac2 vss 3f
xload3 mac3 sink3 vbench vss bench_inv
cmac3 mac3 vss 3f
xload4 mac4 sink4 vbench vss bench_inv
cmac4 mac4 vss 3f
xload5 mac5 sink5 vbench vss bench_inv
cmac5 mac5 vss 3f
xload6 mac6 sink6 vbench vss bench_inv
cmac6 mac6 vss 3f
xload7 mac7 sink7 vbench vss bench_inv
cmac7 mac7 vss 3f

* preload the weights by the extracted array's flat names, which the model bench also reads
.ic v(xarray.xr0b0_q)={vdd*bit(weight0,0)} v(xarray.xr0b0_qb)={vdd*(1-bit(weight0,0))}
.ic v(xarray.xr0b1_q)={vdd*bit(weight0,1)} v(xarray.xr0b1_qb)={vdd*(1-bit(weight0,1))}
.ic v(xarray.xr0b2_q)={vdd*bit(weight0,2)} v(xarray.xr0b2_qb)={vdd*(1-bit(weight0,2))}
.ic v(xarray.xr0b3_q)={vdd*bit(weight0,3)} v(xarray.xr0b3_qb)={vdd*(1-bit(weight0,3))}
.ic v(xarray.xr1b0_q)={vdd*bit(weight1,0)} v(xarray.xr1b0_qb)={vdd*(1-bit(weight1,0))}
.ic v(xarray.xr1b1_q)={vdd*bit(weight1,1)} v(xarray.xr1b1_qb)={vdd*(1-bit(weight1,1))}
.ic v(xarray.xr1b2_q)={vdd*bit(weight1,2)} v(xarray.xr1b2_qb)={vdd*(1-bit(weight1,2))}
.ic v(xarray.xr1b3_q)={vdd*bit(weight1,3)} v(xarray.xr1b3_qb)={vdd*(1-bit(weight1,3))}
.ic v(xarray.xr2b0_q)={vdd*bit(weight2,0)} v(xarray.xr2b0_qb)={vdd*(1-bit(weight2,0))}
.ic v(xarray.xr2b1_q)={vdd*bit(weight2,1)} v(xarray.xr2b1_qb)={vdd*(1-bit(weight2,1))}
.ic v(xarray.xr2b2_q)={vdd*bit(weight2,2)} v(xarray.xr2b2_qb)={vdd*(1-bit(weight2,2))}
.ic v(xarray.xr2b3_q)={vdd*bit(weight2,3)} v(xarray.xr2b3_qb)={vdd*(1-bit(weight2,3))}
.ic v(xarray.xr3b0_q)={vdd*bit(weight3,0)} v(xarray.xr3b0_qb)={vdd*(1-bit(weight3,0))}
.ic v(xarray.xr3b1_q)={vdd*bit(weight3,1)} v(xarray.xr3b1_qb)={vdd*(1-bit(weight3,1))}
.ic v(xarray.xr3b2_q)={vdd*bit(weight3,2)} v(xarray.xr3b2_qb)={vdd*(1-bit(weight3,2))}
.ic v(xarray.xr3b3_q)={vdd*bit(weight3,3)} v(xarray.xr3b3_qb)={vdd*(1-bit(weight3,3))}
.ic v(xarray.xr4b0_q)={vdd*bit(weight4,0)} v(xarray.xr4b0_qb)={vdd*(1-bit(weight4,0))}
.ic v(xarray.xr4b1_q)={vdd*bit(weight4,1)} v(xarray.xr4b1_qb)={vdd*(1-bit(weight4,1))}
.ic v(xarray.xr4b2_q)={vdd*bit(weight4,2)} v(xarray.xr4b2_qb)={vdd*(1-bit(weight4,2))}
.ic v(xarray.xr4b3_q)={vdd*bit(weight4,3)} v(xarray.xr4b3_qb)={vdd*(1-bit(weight4,3))}
.ic v(xarray.xr5b0_q)={vdd*bit(weight5,0)} v(xarray.xr5b0_qb)={vdd*(1-bit(weight5,0))}
.ic v(xarray.xr5b1_q)={vdd*bit(weight5,1)} v(xarray.xr5b1_qb)={vdd*(1-bit(weight5,1))}
.ic v(xarray.xr5b2_q)={vdd*bit(weight5,2)} v(xarray.xr5b2_qb)={vdd*(1-bit(weight5,2))}
.ic v(xarray.xr5b3_q)={vdd*bit(weight5,3)} v(xarray.xr5b3_qb)={vdd*(1-bit(weight5,3))}
.ic v(xarray.xr6b0_q)={vdd*bit(weight6,0)} v(xarray.xr6b0_qb)={vdd*(1-bit(weight6,0))}
.ic v(xarray.xr6b1_q)={vdd*bit(weight6,1)} v(xarray.xr6b1_qb)={vdd*(1-bit(weight6,1))}
.ic v(xarray.xr6b2_q)={vdd*bit(weight6,2)} v(xarray.xr6b2_qb)={vdd*(1-bit(weight6,2))}
.ic v(xarray.xr6b3_q)={vdd*bit(weight6,3)} v(xarray.xr6b3_qb)={vdd*(1-bit(weight6,3))}
.ic v(xarray.xr7b0_q)={vdd*bit(weight7,0)} v(xarray.xr7b0_qb)={vdd*(1-bit(weight7,0))}
.ic v(xarray.xr7b1_q)={vdd*bit(weight7,1)} v(xarray.xr7b1_qb)={vdd*(1-bit(weight7,1))}
.ic v(xarray.xr7b2_q)={vdd*bit(weight7,2)} v(xarray.xr7b2_qb)={vdd*(1-bit(weight7,2))}
.ic v(xarray.xr7b3_q)={vdd*bit(weight7,3)} v(xarray.xr7b3_qb)={vdd*(1-bit(weight7,3))}
.ic v(xarray.xr8b0_q)={vdd*bit(weight8,0)} v(xarray.xr8b0_qb)={vdd*(1-bit(weight8,0))}
.ic v(xarray.xr8b1_q)={vdd*bit(weight8,1)} v(xarray.xr8b1_qb)={vdd*(1-bit(weight8,1))}
.ic v(xarray.xr8b2_q)={vdd*bit(weight8,2)} v(xarray.xr8b2_qb)={vdd*(1-bit(weight8,2))}
.ic v(xarray.xr8b3_q)={vdd*bit(weight8,3)} v(xarray.xr8b3_qb)={vdd*(1-bit(weight8,3))}
.ic v(xarray.xr9b0_q)={vdd*bit(weight9,0)} v(xarray.xr9b0_qb)={vdd*(1-bit(weight9,0))}
.ic v(xarray.xr9b1_q)={vdd*bit(weight9,1)} v(xarray.xr9b1_qb)={vdd*(1-bit(weight9,1))}
.ic v(xarray.xr9b2_q)={vdd*bit(weight9,2)} v(xarray.xr9b2_qb)={vdd*(1-bit(weight9,2))}
.ic v(xarray.xr9b3_q)={vdd*bit(weight9,3)} v(xarray.xr9b3_qb)={vdd*(1-bit(weight9,3))}
.ic v(xarray.xr10b0_q)={vdd*bit(weight10,0)} v(xarray.xr10b0_qb)={vdd*(1-bit(weight10,0))}
.ic v(xarray.xr10b1_q)={vdd*bit(weight10,1)} v(xarray.xr10b1_qb)={vdd*(1-bit(weight10,1))}
.ic v(xarray.xr10b2_q)={vdd*bit(weight10,2)} v(xarray.xr10b2_qb)={vdd*(1-bit(weight10,2))}
.ic v(xarray.xr10b3_q)={vdd*bit(weight10,3)} v(xarray.xr10b3_qb)={vdd*(1-bit(weight10,3))}
.ic v(xarray.xr11b0_q)={vdd*bit(weight11,0)} v(xarray.xr11b0_qb)={vdd*(1-bit(weight11,0))}
.ic v(xarray.xr11b1_q)={vdd*bit(weight11,1)} v(xarray.xr11b1_qb)={vdd*(1-bit(weight11,1))}
.ic v(xarray.xr11b2_q)={vdd*bit(weight11,2)} v(xarray.xr11b2_qb)={vdd*(1-bit(weight11,2))}
.ic v(xarray.xr11b3_q)={vdd*bit(weight11,3)} v(xarray.xr11b3_qb)={vdd*(1-bit(weight11,3))}
.ic v(xarray.xr12b0_q)={vdd*bit(weight12,0)} v(xarray.xr12b0_qb)={vdd*(1-bit(weight12,0))}
.ic v(xarray.xr12b1_q)={vdd*bit(weight12,1)} v(xarray.xr12b1_qb)={vdd*(1-bit(weight12,1))}
.ic v(xarray.xr12b2_q)={vdd*bit(weight12,2)} v(xarray.xr12b2_qb)={vdd*(1-bit(weight12,2))}
.ic v(xarray.xr12b3_q)={vdd*bit(weight12,3)} v(xarray.xr12b3_qb)={vdd*(1-bit(weight12,3))}
.ic v(xarray.xr13b0_q)={vdd*bit(weight13,0)} v(xarray.xr13b0_qb)={vdd*(1-bit(weight13,0))}
.ic v(xarray.xr13b1_q)={vdd*bit(weight13,1)} v(xarray.xr13b1_qb)={vdd*(1-bit(weight13,1))}
.ic v(xarray.xr13b2_q)={vdd*bit(weight13,2)} v(xarray.xr13b2_qb)={vdd*(1-bit(weight13,2))}
.ic v(xarray.xr13b3_q)={vdd*bit(weight13,3)} v(xarray.xr13b3_qb)={vdd*(1-bit(weight13,3))}
.ic v(xarray.xr14b0_q)={vdd*bit(weight14,0)} v(xarray.xr14b0_qb)={vdd*(1-bit(weight14,0))}
.ic v(xarray.xr14b1_q)={vdd*bit(weight14,1)} v(xarray.xr14b1_qb)={vdd*(1-bit(weight14,1))}
.ic v(xarray.xr14b2_q)={vdd*bit(weight14,2)} v(xarray.xr14b2_qb)={vdd*(1-bit(weight14,2))}
.ic v(xarray.xr14b3_q)={vdd*bit(weight14,3)} v(xarray.xr14b3_qb)={vdd*(1-bit(weight14,3))}
.ic v(xarray.xr15b0_q)={vdd*bit(weight15,0)} v(xarray.xr15b0_qb)={vdd*(1-bit(weight15,0))}
.ic v(xarray.xr15b1_q)={vdd*bit(weight15,1)} v(xarray.xr15b1_qb)={vdd*(1-bit(weight15,1))}
.ic v(xarray.xr15b2_q)={vdd*bit(weight15,2)} v(xarray.xr15b2_qb)={vdd*(1-bit(weight15,2))}
.ic v(xarray.xr15b3_q)={vdd*bit(weight15,3)} v(xarray.xr15b3_qb)={vdd*(1-bit(weight15,3))}

