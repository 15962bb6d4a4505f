* Adder tree of 14T transmission-gate full adders

* 4-bit ripple adder, every bit true
.subckt tg_adder4 A0 A1 A2 A3 B0 B1 B2 B3 CI S0 S1 S2 S3 CO VDD VSS VSST
xb0 A0 B0 CI S0 c0 VDD VSST tg_full_adder
xb1 A1 B1 c0 S1 c1 VDD VSST tg_full_adder
xb2 A2 B2 c1 S2 c2 VDD VSST tg_full_adder
xb3 A3 B3 c2 S3 CO VDD VSST tg_full_adder

* ripple links
cwire0 c0 VSS 0.5f
cwire1 c1 VSS 0.5f
cwire2 c2 VSS 0.5f
.ends tg_adder4

* 5-bit ripple adder, every bit true
.subckt tg_adder5 A0 A1 A2 A3 A4 B0 B1 B2 B3 B4 CI S0 S1 S2 S3 S4 CO VDD VSS VSST
xb0 A0 B0 CI S0 c0 VDD VSST tg_full_adder
xb1 A1 B1 c0 S1 c1 VDD VSST tg_full_adder
xb2 A2 B2 c1 S2 c2 VDD VSST tg_full_adder
xb3 A3 B3 c2 S3 c3 VDD VSST tg_full_adder
xb4 A4 B4 c3 S4 CO VDD VSST tg_full_adder

* ripple links
cwire0 c0 VSS 0.5f
cwire1 c1 VSS 0.5f
cwire2 c2 VSS 0.5f
cwire3 c3 VSS 0.5f
.ends tg_adder5

* 6-bit ripple adder, every bit true
.subckt tg_adder6 A0 A1 A2 A3 A4 A5 B0 B1 B2 B3 B4 B5 CI S0 S1 S2 S3 S4 S5 CO VDD VSS VSST
xb0 A0 B0 CI S0 c0 VDD VSST tg_full_adder
xb1 A1 B1 c0 S1 c1 VDD VSST tg_full_adder
xb2 A2 B2 c1 S2 c2 VDD VSST tg_full_adder
xb3 A3 B3 c2 S3 c3 VDD VSST tg_full_adder
xb4 A4 B4 c3 S4 c4 VDD VSST tg_full_adder
xb5 A5 B5 c4 S5 CO VDD VSST tg_full_adder

* ripple links
cwire0 c0 VSS 0.5f
cwire1 c1 VSS 0.5f
cwire2 c2 VSS 0.5f
cwire3 c3 VSS 0.5f
cwire4 c4 VSS 0.5f
.ends tg_adder6

* 7-bit ripple adder, every bit true
.subckt tg_adder7 A0 A1 A2 A3 A4 A5 A6 B0 B1 B2 B3 B4 B5 B6 CI S0 S1 S2 S3 S4 S5 S6 CO VDD VSS VSST
xb0 A0 B0 CI S0 c0 VDD VSST tg_full_adder
xb1 A1 B1 c0 S1 c1 VDD VSST tg_full_adder
xb2 A2 B2 c1 S2 c2 VDD VSST tg_full_adder
xb3 A3 B3 c2 S3 c3 VDD VSST tg_full_adder
xb4 A4 B4 c3 S4 c4 VDD VSST tg_full_adder
xb5 A5 B5 c4 S5 c5 VDD VSST tg_full_adder
xb6 A6 B6 c5 S6 CO VDD VSST tg_full_adder

* ripple links
cwire0 c0 VSS 0.5f
cwire1 c1 VSS 0.5f
cwire2 c2 VSS 0.5f
cwire3 c3 VSS 0.5f
cwire4 c4 VSS 0.5f
cwire5 c5 VSS 0.5f
.ends tg_adder7

.subckt tg_adder_tree P0_0 P0_1 P0_2 P0_3 P1_0 P1_1 P1_2 P1_3 P2_0 P2_1 P2_2 P2_3
+ P3_0 P3_1 P3_2 P3_3 P4_0 P4_1 P4_2 P4_3 P5_0 P5_1 P5_2 P5_3
+ P6_0 P6_1 P6_2 P6_3 P7_0 P7_1 P7_2 P7_3 P8_0 P8_1 P8_2 P8_3
+ P9_0 P9_1 P9_2 P9_3 P10_0 P10_1 P10_2 P10_3 P11_0 P11_1 P11_2 P11_3
+ P12_0 P12_1 P12_2 P12_3 P13_0 P13_1 P13_2 P13_3 P14_0 P14_1 P14_2 P14_3
+ P15_0 P15_1 P15_2 P15_3
+ MAC0 MAC1 MAC2 MAC3 MAC4 MAC5 MAC6 MAC7 VDD VSS VSST

* Wire loads are those of the mirror tree. The products enter the level-1
* adders directly, so bits 1 and 3 carry the 2.5 um from the product
* driver's place as well. Every gate and inverter returns to VSST.

* product runs from the array's east edge to the first gate
cp0_0 P0_0 VSS 1f
cp0_1 P0_1 VSS 1f
cp0_2 P0_2 VSS 1f
cp0_3 P0_3 VSS 1f
cp1_0 P1_0 VSS 1f
cp1_1 P1_1 VSS 1f
cp1_2 P1_2 VSS 1f
cp1_3 P1_3 VSS 1f
cp2_0 P2_0 VSS 1f
cp2_1 P2_1 VSS 1f
cp2_2 P2_2 VSS 1f
cp2_3 P2_3 VSS 1f
cp3_0 P3_0 VSS 1f
cp3_1 P3_1 VSS 1f
cp3_2 P3_2 VSS 1f
cp3_3 P3_3 VSS 1f
cp4_0 P4_0 VSS 1f
cp4_1 P4_1 VSS 1f
cp4_2 P4_2 VSS 1f
cp4_3 P4_3 VSS 1f
cp5_0 P5_0 VSS 1f
cp5_1 P5_1 VSS 1f
cp5_2 P5_2 VSS 1f
cp5_3 P5_3 VSS 1f
cp6_0 P6_0 VSS 1f
cp6_1 P6_1 VSS 1f
cp6_2 P6_2 VSS 1f
cp6_3 P6_3 VSS 1f
cp7_0 P7_0 VSS 1f
cp7_1 P7_1 VSS 1f
cp7_2 P7_2 VSS 1f
cp7_3 P7_3 VSS 1f
cp8_0 P8_0 VSS 1f
cp8_1 P8_1 VSS 1f
cp8_2 P8_2 VSS 1f
cp8_3 P8_3 VSS 1f
cp9_0 P9_0 VSS 1f
cp9_1 P9_1 VSS 1f
cp9_2 P9_2 VSS 1f
cp9_3 P9_3 VSS 1f
cp10_0 P10_0 VSS 1f
cp10_1 P10_1 VSS 1f
cp10_2 P10_2 VSS 1f
cp10_3 P10_3 VSS 1f
cp11_0 P11_0 VSS 1f
cp11_1 P11_1 VSS 1f
cp11_2 P11_2 VSS 1f
cp11_3 P11_3 VSS 1f
cp12_0 P12_0 VSS 1f
cp12_1 P12_1 VSS 1f
cp12_2 P12_2 VSS 1f
cp12_3 P12_3 VSS 1f
cp13_0 P13_0 VSS 1f
cp13_1 P13_1 VSS 1f
cp13_2 P13_2 VSS 1f
cp13_3 P13_3 VSS 1f
cp14_0 P14_0 VSS 1f
cp14_1 P14_1 VSS 1f
cp14_2 P14_2 VSS 1f
cp14_3 P14_3 VSS 1f
cp15_0 P15_0 VSS 1f
cp15_1 P15_1 VSS 1f
cp15_2 P15_2 VSS 1f
cp15_3 P15_3 VSS 1f

* product wires past the mirror tree's driver place, bits 1 and 3
cpn0_1 P0_1 VSS 0.5f
cpn0_3 P0_3 VSS 0.5f
cpn1_1 P1_1 VSS 0.5f
cpn1_3 P1_3 VSS 0.5f
cpn2_1 P2_1 VSS 0.5f
cpn2_3 P2_3 VSS 0.5f
cpn3_1 P3_1 VSS 0.5f
cpn3_3 P3_3 VSS 0.5f
cpn4_1 P4_1 VSS 0.5f
cpn4_3 P4_3 VSS 0.5f
cpn5_1 P5_1 VSS 0.5f
cpn5_3 P5_3 VSS 0.5f
cpn6_1 P6_1 VSS 0.5f
cpn6_3 P6_3 VSS 0.5f
cpn7_1 P7_1 VSS 0.5f
cpn7_3 P7_3 VSS 0.5f
cpn8_1 P8_1 VSS 0.5f
cpn8_3 P8_3 VSS 0.5f
cpn9_1 P9_1 VSS 0.5f
cpn9_3 P9_3 VSS 0.5f
cpn10_1 P10_1 VSS 0.5f
cpn10_3 P10_3 VSS 0.5f
cpn11_1 P11_1 VSS 0.5f
cpn11_3 P11_3 VSS 0.5f
cpn12_1 P12_1 VSS 0.5f
cpn12_3 P12_3 VSS 0.5f
cpn13_1 P13_1 VSS 0.5f
cpn13_3 P13_3 VSS 0.5f
cpn14_1 P14_1 VSS 0.5f
cpn14_3 P14_3 VSS 0.5f
cpn15_1 P15_1 VSS 0.5f
cpn15_3 P15_3 VSS 0.5f

* level 1, rows 2k and 2k+1
xlevel1_0 P0_0 P0_1 P0_2 P0_3 P1_0 P1_1 P1_2 P1_3 VSS
+ level1_0_s0 level1_0_s1 level1_0_s2 level1_0_s3 level1_0_co VDD VSS VSST tg_adder4
xlevel1_1 P2_0 P2_1 P2_2 P2_3 P3_0 P3_1 P3_2 P3_3 VSS
+ level1_1_s0 level1_1_s1 level1_1_s2 level1_1_s3 level1_1_co VDD VSS VSST tg_adder4
xlevel1_2 P4_0 P4_1 P4_2 P4_3 P5_0 P5_1 P5_2 P5_3 VSS
+ level1_2_s0 level1_2_s1 level1_2_s2 level1_2_s3 level1_2_co VDD VSS VSST tg_adder4
xlevel1_3 P6_0 P6_1 P6_2 P6_3 P7_0 P7_1 P7_2 P7_3 VSS
+ level1_3_s0 level1_3_s1 level1_3_s2 level1_3_s3 level1_3_co VDD VSS VSST tg_adder4
xlevel1_4 P8_0 P8_1 P8_2 P8_3 P9_0 P9_1 P9_2 P9_3 VSS
+ level1_4_s0 level1_4_s1 level1_4_s2 level1_4_s3 level1_4_co VDD VSS VSST tg_adder4
xlevel1_5 P10_0 P10_1 P10_2 P10_3 P11_0 P11_1 P11_2 P11_3 VSS
+ level1_5_s0 level1_5_s1 level1_5_s2 level1_5_s3 level1_5_co VDD VSS VSST tg_adder4
xlevel1_6 P12_0 P12_1 P12_2 P12_3 P13_0 P13_1 P13_2 P13_3 VSS
+ level1_6_s0 level1_6_s1 level1_6_s2 level1_6_s3 level1_6_co VDD VSS VSST tg_adder4
xlevel1_7 P14_0 P14_1 P14_2 P14_3 P15_0 P15_1 P15_2 P15_3 VSS
+ level1_7_s0 level1_7_s1 level1_7_s2 level1_7_s3 level1_7_co VDD VSS VSST tg_adder4

* links from level 1
clevel1_0_s0 level1_0_s0 VSS 2f
clevel1_0_s1 level1_0_s1 VSS 2f
clevel1_0_s2 level1_0_s2 VSS 2f
clevel1_0_s3 level1_0_s3 VSS 2f
clevel1_0_co level1_0_co VSS 2f
clevel1_1_s0 level1_1_s0 VSS 2f
clevel1_1_s1 level1_1_s1 VSS 2f
clevel1_1_s2 level1_1_s2 VSS 2f
clevel1_1_s3 level1_1_s3 VSS 2f
clevel1_1_co level1_1_co VSS 2f
clevel1_2_s0 level1_2_s0 VSS 2f
clevel1_2_s1 level1_2_s1 VSS 2f
clevel1_2_s2 level1_2_s2 VSS 2f
clevel1_2_s3 level1_2_s3 VSS 2f
clevel1_2_co level1_2_co VSS 2f
clevel1_3_s0 level1_3_s0 VSS 2f
clevel1_3_s1 level1_3_s1 VSS 2f
clevel1_3_s2 level1_3_s2 VSS 2f
clevel1_3_s3 level1_3_s3 VSS 2f
clevel1_3_co level1_3_co VSS 2f
clevel1_4_s0 level1_4_s0 VSS 2f
clevel1_4_s1 level1_4_s1 VSS 2f
clevel1_4_s2 level1_4_s2 VSS 2f
clevel1_4_s3 level1_4_s3 VSS 2f
clevel1_4_co level1_4_co VSS 2f
clevel1_5_s0 level1_5_s0 VSS 2f
clevel1_5_s1 level1_5_s1 VSS 2f
clevel1_5_s2 level1_5_s2 VSS 2f
clevel1_5_s3 level1_5_s3 VSS 2f
clevel1_5_co level1_5_co VSS 2f
clevel1_6_s0 level1_6_s0 VSS 2f
clevel1_6_s1 level1_6_s1 VSS 2f
clevel1_6_s2 level1_6_s2 VSS 2f
clevel1_6_s3 level1_6_s3 VSS 2f
clevel1_6_co level1_6_co VSS 2f
clevel1_7_s0 level1_7_s0 VSS 2f
clevel1_7_s1 level1_7_s1 VSS 2f
clevel1_7_s2 level1_7_s2 VSS 2f
clevel1_7_s3 level1_7_s3 VSS 2f
clevel1_7_co level1_7_co VSS 2f

* level 2
xlevel2_0 level1_0_s0 level1_0_s1 level1_0_s2 level1_0_s3 level1_0_co
+ level1_1_s0 level1_1_s1 level1_1_s2 level1_1_s3 level1_1_co VSS
+ level2_0_s0 level2_0_s1 level2_0_s2 level2_0_s3 level2_0_s4 level2_0_co VDD VSS VSST tg_adder5
xlevel2_1 level1_2_s0 level1_2_s1 level1_2_s2 level1_2_s3 level1_2_co
+ level1_3_s0 level1_3_s1 level1_3_s2 level1_3_s3 level1_3_co VSS
+ level2_1_s0 level2_1_s1 level2_1_s2 level2_1_s3 level2_1_s4 level2_1_co VDD VSS VSST tg_adder5
xlevel2_2 level1_4_s0 level1_4_s1 level1_4_s2 level1_4_s3 level1_4_co
+ level1_5_s0 level1_5_s1 level1_5_s2 level1_5_s3 level1_5_co VSS
+ level2_2_s0 level2_2_s1 level2_2_s2 level2_2_s3 level2_2_s4 level2_2_co VDD VSS VSST tg_adder5
xlevel2_3 level1_6_s0 level1_6_s1 level1_6_s2 level1_6_s3 level1_6_co
+ level1_7_s0 level1_7_s1 level1_7_s2 level1_7_s3 level1_7_co VSS
+ level2_3_s0 level2_3_s1 level2_3_s2 level2_3_s3 level2_3_s4 level2_3_co VDD VSS VSST tg_adder5

* links from level 2
clevel2_0_s0 level2_0_s0 VSS 3f
clevel2_0_s1 level2_0_s1 VSS 3f
clevel2_0_s2 level2_0_s2 VSS 3f
clevel2_0_s3 level2_0_s3 VSS 3f
clevel2_0_s4 level2_0_s4 VSS 3f
clevel2_0_co level2_0_co VSS 3f
clevel2_1_s0 level2_1_s0 VSS 3f
clevel2_1_s1 level2_1_s1 VSS 3f
clevel2_1_s2 level2_1_s2 VSS 3f
clevel2_1_s3 level2_1_s3 VSS 3f
clevel2_1_s4 level2_1_s4 VSS 3f
clevel2_1_co level2_1_co VSS 3f
clevel2_2_s0 level2_2_s0 VSS 3f
clevel2_2_s1 level2_2_s1 VSS 3f
clevel2_2_s2 level2_2_s2 VSS 3f
clevel2_2_s3 level2_2_s3 VSS 3f
clevel2_2_s4 level2_2_s4 VSS 3f
clevel2_2_co level2_2_co VSS 3f
clevel2_3_s0 level2_3_s0 VSS 3f
clevel2_3_s1 level2_3_s1 VSS 3f
clevel2_3_s2 level2_3_s2 VSS 3f
clevel2_3_s3 level2_3_s3 VSS 3f
clevel2_3_s4 level2_3_s4 VSS 3f
clevel2_3_co level2_3_co VSS 3f

* level 3
xlevel3_0 level2_0_s0 level2_0_s1 level2_0_s2 level2_0_s3 level2_0_s4 level2_0_co
+ level2_1_s0 level2_1_s1 level2_1_s2 level2_1_s3 level2_1_s4 level2_1_co VSS
+ level3_0_s0 level3_0_s1 level3_0_s2 level3_0_s3 level3_0_s4 level3_0_s5 level3_0_co VDD VSS VSST tg_adder6
xlevel3_1 level2_2_s0 level2_2_s1 level2_2_s2 level2_2_s3 level2_2_s4 level2_2_co
+ level2_3_s0 level2_3_s1 level2_3_s2 level2_3_s3 level2_3_s4 level2_3_co VSS
+ level3_1_s0 level3_1_s1 level3_1_s2 level3_1_s3 level3_1_s4 level3_1_s5 level3_1_co VDD VSS VSST tg_adder6

* links from level 3
clevel3_0_s0 level3_0_s0 VSS 5f
clevel3_0_s1 level3_0_s1 VSS 5f
clevel3_0_s2 level3_0_s2 VSS 5f
clevel3_0_s3 level3_0_s3 VSS 5f
clevel3_0_s4 level3_0_s4 VSS 5f
clevel3_0_s5 level3_0_s5 VSS 5f
clevel3_0_co level3_0_co VSS 5f
clevel3_1_s0 level3_1_s0 VSS 5f
clevel3_1_s1 level3_1_s1 VSS 5f
clevel3_1_s2 level3_1_s2 VSS 5f
clevel3_1_s3 level3_1_s3 VSS 5f
clevel3_1_s4 level3_1_s4 VSS 5f
clevel3_1_s5 level3_1_s5 VSS 5f
clevel3_1_co level3_1_co VSS 5f

* level 4 gives the sum on its S pins and MAC7 on its carry-out
xlevel4 level3_0_s0 level3_0_s1 level3_0_s2 level3_0_s3 level3_0_s4 level3_0_s5 level3_0_co
+ level3_1_s0 level3_1_s1 level3_1_s2 level3_1_s3 level3_1_s4 level3_1_s5 level3_1_co VSS
+ MAC0 MAC1 MAC2 MAC3 MAC4 MAC5 MAC6 MAC7 VDD VSS VSST tg_adder7
.ends tg_adder_tree
