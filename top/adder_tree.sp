* Adder tree of sixteen 4-bit products
.subckt adder_tree P0_0 P0_1 P0_2 P0_3 P1_0 P1_1 P1_2 P1_3 P2_0 P2_1 P2_2 P2_3
+ P3_0 P3_1 P3_2 P3_3 P4_0 P4_1 P4_2 P4_3 P5_0 P5_1 P5_2 P5_3
+ P6_0 P6_1 P6_2 P6_3 P7_0 P7_1 P7_2 P7_3 P8_0 P8_1 P8_2 P8_3
+ P9_0 P9_1 P9_2 P9_3 P10_0 P10_1 P10_2 P10_3 P11_0 P11_1 P11_2 P11_3
+ P12_0 P12_1 P12_2 P12_3 P13_0 P13_1 P13_2 P13_3 P14_0 P14_1 P14_2 P14_3
+ P15_0 P15_1 P15_2 P15_3
+ MAC0 MAC1 MAC2 MAC3 MAC4 MAC5 MAC6 MAC7 VDD VSS VSST

* Wire loads assume about 0.2 fF/um for a minimum metal2 route between
* neighbours, with each level placed beside the one it feeds and the level-1
* adders at the pitch of two array rows. Links are then about 10, 15 and
* 25 um long from levels 1, 2 and 3, 2.5 um from a product driver and 5 um
* from the array's edge.

* Every full adder and product driver returns to VSST, the ground that the
* footer switches off in sleep. The wire loads stay on VSS.

* product runs from the array's east edge to the first gate
* Only the part outside the array is here, because the array's extraction gives the rest.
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

* product drivers, bits 1 and 3
xdriver0_1 P0_1 pn0_1 VDD VSST product_driver
xdriver0_3 P0_3 pn0_3 VDD VSST product_driver
xdriver1_1 P1_1 pn1_1 VDD VSST product_driver
xdriver1_3 P1_3 pn1_3 VDD VSST product_driver
xdriver2_1 P2_1 pn2_1 VDD VSST product_driver
xdriver2_3 P2_3 pn2_3 VDD VSST product_driver
xdriver3_1 P3_1 pn3_1 VDD VSST product_driver
xdriver3_3 P3_3 pn3_3 VDD VSST product_driver
xdriver4_1 P4_1 pn4_1 VDD VSST product_driver
xdriver4_3 P4_3 pn4_3 VDD VSST product_driver
xdriver5_1 P5_1 pn5_1 VDD VSST product_driver
xdriver5_3 P5_3 pn5_3 VDD VSST product_driver
xdriver6_1 P6_1 pn6_1 VDD VSST product_driver
xdriver6_3 P6_3 pn6_3 VDD VSST product_driver
xdriver7_1 P7_1 pn7_1 VDD VSST product_driver
xdriver7_3 P7_3 pn7_3 VDD VSST product_driver
xdriver8_1 P8_1 pn8_1 VDD VSST product_driver
xdriver8_3 P8_3 pn8_3 VDD VSST product_driver
xdriver9_1 P9_1 pn9_1 VDD VSST product_driver
xdriver9_3 P9_3 pn9_3 VDD VSST product_driver
xdriver10_1 P10_1 pn10_1 VDD VSST product_driver
xdriver10_3 P10_3 pn10_3 VDD VSST product_driver
xdriver11_1 P11_1 pn11_1 VDD VSST product_driver
xdriver11_3 P11_3 pn11_3 VDD VSST product_driver
xdriver12_1 P12_1 pn12_1 VDD VSST product_driver
xdriver12_3 P12_3 pn12_3 VDD VSST product_driver
xdriver13_1 P13_1 pn13_1 VDD VSST product_driver
xdriver13_3 P13_3 pn13_3 VDD VSST product_driver
xdriver14_1 P14_1 pn14_1 VDD VSST product_driver
xdriver14_3 P14_3 pn14_3 VDD VSST product_driver
xdriver15_1 P15_1 pn15_1 VDD VSST product_driver
xdriver15_3 P15_3 pn15_3 VDD VSST product_driver

* product driver outputs
cpn0_1 pn0_1 VSS 0.5f
cpn0_3 pn0_3 VSS 0.5f
cpn1_1 pn1_1 VSS 0.5f
cpn1_3 pn1_3 VSS 0.5f
cpn2_1 pn2_1 VSS 0.5f
cpn2_3 pn2_3 VSS 0.5f
cpn3_1 pn3_1 VSS 0.5f
cpn3_3 pn3_3 VSS 0.5f
cpn4_1 pn4_1 VSS 0.5f
cpn4_3 pn4_3 VSS 0.5f
cpn5_1 pn5_1 VSS 0.5f
cpn5_3 pn5_3 VSS 0.5f
cpn6_1 pn6_1 VSS 0.5f
cpn6_3 pn6_3 VSS 0.5f
cpn7_1 pn7_1 VSS 0.5f
cpn7_3 pn7_3 VSS 0.5f
cpn8_1 pn8_1 VSS 0.5f
cpn8_3 pn8_3 VSS 0.5f
cpn9_1 pn9_1 VSS 0.5f
cpn9_3 pn9_3 VSS 0.5f
cpn10_1 pn10_1 VSS 0.5f
cpn10_3 pn10_3 VSS 0.5f
cpn11_1 pn11_1 VSS 0.5f
cpn11_3 pn11_3 VSS 0.5f
cpn12_1 pn12_1 VSS 0.5f
cpn12_3 pn12_3 VSS 0.5f
cpn13_1 pn13_1 VSS 0.5f
cpn13_3 pn13_3 VSS 0.5f
cpn14_1 pn14_1 VSS 0.5f
cpn14_3 pn14_3 VSS 0.5f
cpn15_1 pn15_1 VSS 0.5f
cpn15_3 pn15_3 VSS 0.5f

* level 1, rows 2k and 2k+1
xlevel1_0 P0_0 pn0_1 P0_2 pn0_3 P1_0 pn1_1 P1_2 pn1_3 VSS
+ level1_0_s0 level1_0_sn0 level1_0_s1 level1_0_sn1 level1_0_s2 level1_0_sn2 level1_0_s3 level1_0_sn3
+ level1_0_co level1_0_con VDD VSS VSST adder4
xlevel1_1 P2_0 pn2_1 P2_2 pn2_3 P3_0 pn3_1 P3_2 pn3_3 VSS
+ level1_1_s0 level1_1_sn0 level1_1_s1 level1_1_sn1 level1_1_s2 level1_1_sn2 level1_1_s3 level1_1_sn3
+ level1_1_co level1_1_con VDD VSS VSST adder4
xlevel1_2 P4_0 pn4_1 P4_2 pn4_3 P5_0 pn5_1 P5_2 pn5_3 VSS
+ level1_2_s0 level1_2_sn0 level1_2_s1 level1_2_sn1 level1_2_s2 level1_2_sn2 level1_2_s3 level1_2_sn3
+ level1_2_co level1_2_con VDD VSS VSST adder4
xlevel1_3 P6_0 pn6_1 P6_2 pn6_3 P7_0 pn7_1 P7_2 pn7_3 VSS
+ level1_3_s0 level1_3_sn0 level1_3_s1 level1_3_sn1 level1_3_s2 level1_3_sn2 level1_3_s3 level1_3_sn3
+ level1_3_co level1_3_con VDD VSS VSST adder4
xlevel1_4 P8_0 pn8_1 P8_2 pn8_3 P9_0 pn9_1 P9_2 pn9_3 VSS
+ level1_4_s0 level1_4_sn0 level1_4_s1 level1_4_sn1 level1_4_s2 level1_4_sn2 level1_4_s3 level1_4_sn3
+ level1_4_co level1_4_con VDD VSS VSST adder4
xlevel1_5 P10_0 pn10_1 P10_2 pn10_3 P11_0 pn11_1 P11_2 pn11_3 VSS
+ level1_5_s0 level1_5_sn0 level1_5_s1 level1_5_sn1 level1_5_s2 level1_5_sn2 level1_5_s3 level1_5_sn3
+ level1_5_co level1_5_con VDD VSS VSST adder4
xlevel1_6 P12_0 pn12_1 P12_2 pn12_3 P13_0 pn13_1 P13_2 pn13_3 VSS
+ level1_6_s0 level1_6_sn0 level1_6_s1 level1_6_sn1 level1_6_s2 level1_6_sn2 level1_6_s3 level1_6_sn3
+ level1_6_co level1_6_con VDD VSS VSST adder4
xlevel1_7 P14_0 pn14_1 P14_2 pn14_3 P15_0 pn15_1 P15_2 pn15_3 VSS
+ level1_7_s0 level1_7_sn0 level1_7_s1 level1_7_sn1 level1_7_s2 level1_7_sn2 level1_7_s3 level1_7_sn3
+ level1_7_co level1_7_con VDD VSS VSST adder4

* links from level 1
clevel1_0_sn0 level1_0_sn0 VSS 2f
clevel1_0_sn1 level1_0_sn1 VSS 2f
clevel1_0_sn2 level1_0_sn2 VSS 2f
clevel1_0_sn3 level1_0_sn3 VSS 2f
clevel1_0_co level1_0_co VSS 2f
clevel1_1_sn0 level1_1_sn0 VSS 2f
clevel1_1_sn1 level1_1_sn1 VSS 2f
clevel1_1_sn2 level1_1_sn2 VSS 2f
clevel1_1_sn3 level1_1_sn3 VSS 2f
clevel1_1_co level1_1_co VSS 2f
clevel1_2_sn0 level1_2_sn0 VSS 2f
clevel1_2_sn1 level1_2_sn1 VSS 2f
clevel1_2_sn2 level1_2_sn2 VSS 2f
clevel1_2_sn3 level1_2_sn3 VSS 2f
clevel1_2_co level1_2_co VSS 2f
clevel1_3_sn0 level1_3_sn0 VSS 2f
clevel1_3_sn1 level1_3_sn1 VSS 2f
clevel1_3_sn2 level1_3_sn2 VSS 2f
clevel1_3_sn3 level1_3_sn3 VSS 2f
clevel1_3_co level1_3_co VSS 2f
clevel1_4_sn0 level1_4_sn0 VSS 2f
clevel1_4_sn1 level1_4_sn1 VSS 2f
clevel1_4_sn2 level1_4_sn2 VSS 2f
clevel1_4_sn3 level1_4_sn3 VSS 2f
clevel1_4_co level1_4_co VSS 2f
clevel1_5_sn0 level1_5_sn0 VSS 2f
clevel1_5_sn1 level1_5_sn1 VSS 2f
clevel1_5_sn2 level1_5_sn2 VSS 2f
clevel1_5_sn3 level1_5_sn3 VSS 2f
clevel1_5_co level1_5_co VSS 2f
clevel1_6_sn0 level1_6_sn0 VSS 2f
clevel1_6_sn1 level1_6_sn1 VSS 2f
clevel1_6_sn2 level1_6_sn2 VSS 2f
clevel1_6_sn3 level1_6_sn3 VSS 2f
clevel1_6_co level1_6_co VSS 2f
clevel1_7_sn0 level1_7_sn0 VSS 2f
clevel1_7_sn1 level1_7_sn1 VSS 2f
clevel1_7_sn2 level1_7_sn2 VSS 2f
clevel1_7_sn3 level1_7_sn3 VSS 2f
clevel1_7_co level1_7_co VSS 2f

* level 2
xlevel2_0 level1_0_sn0 level1_0_sn1 level1_0_sn2 level1_0_sn3 level1_0_co
+ level1_1_sn0 level1_1_sn1 level1_1_sn2 level1_1_sn3 level1_1_co VDD
+ level2_0_s0 level2_0_sn0 level2_0_s1 level2_0_sn1 level2_0_s2 level2_0_sn2
+ level2_0_s3 level2_0_sn3 level2_0_s4 level2_0_sn4 level2_0_co level2_0_con VDD VSS VSST adder5
xlevel2_1 level1_2_sn0 level1_2_sn1 level1_2_sn2 level1_2_sn3 level1_2_co
+ level1_3_sn0 level1_3_sn1 level1_3_sn2 level1_3_sn3 level1_3_co VDD
+ level2_1_s0 level2_1_sn0 level2_1_s1 level2_1_sn1 level2_1_s2 level2_1_sn2
+ level2_1_s3 level2_1_sn3 level2_1_s4 level2_1_sn4 level2_1_co level2_1_con VDD VSS VSST adder5
xlevel2_2 level1_4_sn0 level1_4_sn1 level1_4_sn2 level1_4_sn3 level1_4_co
+ level1_5_sn0 level1_5_sn1 level1_5_sn2 level1_5_sn3 level1_5_co VDD
+ level2_2_s0 level2_2_sn0 level2_2_s1 level2_2_sn1 level2_2_s2 level2_2_sn2
+ level2_2_s3 level2_2_sn3 level2_2_s4 level2_2_sn4 level2_2_co level2_2_con VDD VSS VSST adder5
xlevel2_3 level1_6_sn0 level1_6_sn1 level1_6_sn2 level1_6_sn3 level1_6_co
+ level1_7_sn0 level1_7_sn1 level1_7_sn2 level1_7_sn3 level1_7_co VDD
+ level2_3_s0 level2_3_sn0 level2_3_s1 level2_3_sn1 level2_3_s2 level2_3_sn2
+ level2_3_s3 level2_3_sn3 level2_3_s4 level2_3_sn4 level2_3_co level2_3_con VDD VSS VSST adder5

* links from level 2
clevel2_0_sn0 level2_0_sn0 VSS 3f
clevel2_0_sn1 level2_0_sn1 VSS 3f
clevel2_0_sn2 level2_0_sn2 VSS 3f
clevel2_0_sn3 level2_0_sn3 VSS 3f
clevel2_0_sn4 level2_0_sn4 VSS 3f
clevel2_0_co level2_0_co VSS 3f
clevel2_1_sn0 level2_1_sn0 VSS 3f
clevel2_1_sn1 level2_1_sn1 VSS 3f
clevel2_1_sn2 level2_1_sn2 VSS 3f
clevel2_1_sn3 level2_1_sn3 VSS 3f
clevel2_1_sn4 level2_1_sn4 VSS 3f
clevel2_1_co level2_1_co VSS 3f
clevel2_2_sn0 level2_2_sn0 VSS 3f
clevel2_2_sn1 level2_2_sn1 VSS 3f
clevel2_2_sn2 level2_2_sn2 VSS 3f
clevel2_2_sn3 level2_2_sn3 VSS 3f
clevel2_2_sn4 level2_2_sn4 VSS 3f
clevel2_2_co level2_2_co VSS 3f
clevel2_3_sn0 level2_3_sn0 VSS 3f
clevel2_3_sn1 level2_3_sn1 VSS 3f
clevel2_3_sn2 level2_3_sn2 VSS 3f
clevel2_3_sn3 level2_3_sn3 VSS 3f
clevel2_3_sn4 level2_3_sn4 VSS 3f
clevel2_3_co level2_3_co VSS 3f

* level 3
xlevel3_0 level2_0_sn0 level2_0_sn1 level2_0_sn2 level2_0_sn3 level2_0_sn4 level2_0_co
+ level2_1_sn0 level2_1_sn1 level2_1_sn2 level2_1_sn3 level2_1_sn4 level2_1_co VSS
+ level3_0_s0 level3_0_sn0 level3_0_s1 level3_0_sn1 level3_0_s2 level3_0_sn2
+ level3_0_s3 level3_0_sn3 level3_0_s4 level3_0_sn4 level3_0_s5 level3_0_sn5
+ level3_0_co level3_0_con VDD VSS VSST adder6
xlevel3_1 level2_2_sn0 level2_2_sn1 level2_2_sn2 level2_2_sn3 level2_2_sn4 level2_2_co
+ level2_3_sn0 level2_3_sn1 level2_3_sn2 level2_3_sn3 level2_3_sn4 level2_3_co VSS
+ level3_1_s0 level3_1_sn0 level3_1_s1 level3_1_sn1 level3_1_s2 level3_1_sn2
+ level3_1_s3 level3_1_sn3 level3_1_s4 level3_1_sn4 level3_1_s5 level3_1_sn5
+ level3_1_co level3_1_con VDD VSS VSST adder6

* links from level 3
clevel3_0_sn0 level3_0_sn0 VSS 5f
clevel3_0_sn1 level3_0_sn1 VSS 5f
clevel3_0_sn2 level3_0_sn2 VSS 5f
clevel3_0_sn3 level3_0_sn3 VSS 5f
clevel3_0_sn4 level3_0_sn4 VSS 5f
clevel3_0_sn5 level3_0_sn5 VSS 5f
clevel3_0_co level3_0_co VSS 5f
clevel3_1_sn0 level3_1_sn0 VSS 5f
clevel3_1_sn1 level3_1_sn1 VSS 5f
clevel3_1_sn2 level3_1_sn2 VSS 5f
clevel3_1_sn3 level3_1_sn3 VSS 5f
clevel3_1_sn4 level3_1_sn4 VSS 5f
clevel3_1_sn5 level3_1_sn5 VSS 5f
clevel3_1_co level3_1_co VSS 5f

* Level 4 gives the true sum on SN of its inverted bits (0, 2, 4, 6), on S of
* its true bits and on CON of bit 6.
xlevel4 level3_0_sn0 level3_0_sn1 level3_0_sn2 level3_0_sn3 level3_0_sn4 level3_0_sn5 level3_0_co
+ level3_1_sn0 level3_1_sn1 level3_1_sn2 level3_1_sn3 level3_1_sn4 level3_1_sn5 level3_1_co VDD
+ level4_s0 MAC0 MAC1 level4_sn1 level4_s2 MAC2 MAC3 level4_sn3
+ level4_s4 MAC4 MAC5 level4_sn5 level4_s6 MAC6 level4_co MAC7 VDD VSS VSST adder7
.ends adder_tree
