* Bitcell array, 16 rows by 4 bits
.subckt bitcell_array VDD VSS BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7
+ WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 INB0 INB1 INB2 INB3 INB4 INB5 INB6 INB7 INB8 INB9
+ INB10 INB11 INB12 INB13 INB14 INB15 P0_0 P0_1 P0_2 P0_3 P1_0 P1_1 P1_2 P1_3 P2_0 P2_1
+ P2_2 P2_3 P3_0 P3_1 P3_2 P3_3 P4_0 P4_1 P4_2 P4_3 P5_0 P5_1 P5_2 P5_3 P6_0 P6_1 P6_2
+ P6_3 P7_0 P7_1 P7_2 P7_3 P8_0 P8_1 P8_2 P8_3 P9_0 P9_1 P9_2 P9_3 P10_0 P10_1 P10_2 P10_3
+ P11_0 P11_1 P11_2 P11_3 P12_0 P12_1 P12_2 P12_3 P13_0 P13_1 P13_2 P13_3 P14_0 P14_1
+ P14_2 P14_3 P15_0 P15_1 P15_2 P15_3

* Keep the supply pins first. A call of this array has 106 nodes, and past the
* 99th node ngspice reads a node named like a parameter as that parameter, so a
* supply placed last becomes a floating node named {vdd}.

* row 0
xr0b0 BL0 BLB0 WL0 INB0 P0_0 VDD VSS bitcell
xr0b1 BL1 BLB1 WL0 INB0 P0_1 VDD VSS bitcell
xr0b2 BL2 BLB2 WL0 INB0 P0_2 VDD VSS bitcell
xr0b3 BL3 BLB3 WL0 INB0 P0_3 VDD VSS bitcell

* row 1
xr1b0 BL0 BLB0 WL1 INB1 P1_0 VDD VSS bitcell
xr1b1 BL1 BLB1 WL1 INB1 P1_1 VDD VSS bitcell
xr1b2 BL2 BLB2 WL1 INB1 P1_2 VDD VSS bitcell
xr1b3 BL3 BLB3 WL1 INB1 P1_3 VDD VSS bitcell

* row 2
xr2b0 BL0 BLB0 WL2 INB2 P2_0 VDD VSS bitcell
xr2b1 BL1 BLB1 WL2 INB2 P2_1 VDD VSS bitcell
xr2b2 BL2 BLB2 WL2 INB2 P2_2 VDD VSS bitcell
xr2b3 BL3 BLB3 WL2 INB2 P2_3 VDD VSS bitcell

* row 3
xr3b0 BL0 BLB0 WL3 INB3 P3_0 VDD VSS bitcell
xr3b1 BL1 BLB1 WL3 INB3 P3_1 VDD VSS bitcell
xr3b2 BL2 BLB2 WL3 INB3 P3_2 VDD VSS bitcell
xr3b3 BL3 BLB3 WL3 INB3 P3_3 VDD VSS bitcell

* row 4
xr4b0 BL0 BLB0 WL4 INB4 P4_0 VDD VSS bitcell
xr4b1 BL1 BLB1 WL4 INB4 P4_1 VDD VSS bitcell
xr4b2 BL2 BLB2 WL4 INB4 P4_2 VDD VSS bitcell
xr4b3 BL3 BLB3 WL4 INB4 P4_3 VDD VSS bitcell

* row 5
xr5b0 BL0 BLB0 WL5 INB5 P5_0 VDD VSS bitcell
xr5b1 BL1 BLB1 WL5 INB5 P5_1 VDD VSS bitcell
xr5b2 BL2 BLB2 WL5 INB5 P5_2 VDD VSS bitcell
xr5b3 BL3 BLB3 WL5 INB5 P5_3 VDD VSS bitcell

* row 6
xr6b0 BL0 BLB0 WL6 INB6 P6_0 VDD VSS bitcell
xr6b1 BL1 BLB1 WL6 INB6 P6_1 VDD VSS bitcell
xr6b2 BL2 BLB2 WL6 INB6 P6_2 VDD VSS bitcell
xr6b3 BL3 BLB3 WL6 INB6 P6_3 VDD VSS bitcell

* row 7
xr7b0 BL0 BLB0 WL7 INB7 P7_0 VDD VSS bitcell
xr7b1 BL1 BLB1 WL7 INB7 P7_1 VDD VSS bitcell
xr7b2 BL2 BLB2 WL7 INB7 P7_2 VDD VSS bitcell
xr7b3 BL3 BLB3 WL7 INB7 P7_3 VDD VSS bitcell

* row 8
xr8b0 BL0 BLB0 WL8 INB8 P8_0 VDD VSS bitcell
xr8b1 BL1 BLB1 WL8 INB8 P8_1 VDD VSS bitcell
xr8b2 BL2 BLB2 WL8 INB8 P8_2 VDD VSS bitcell
xr8b3 BL3 BLB3 WL8 INB8 P8_3 VDD VSS bitcell

* row 9
xr9b0 BL0 BLB0 WL9 INB9 P9_0 VDD VSS bitcell
xr9b1 BL1 BLB1 WL9 INB9 P9_1 VDD VSS bitcell
xr9b2 BL2 BLB2 WL9 INB9 P9_2 VDD VSS bitcell
xr9b3 BL3 BLB3 WL9 INB9 P9_3 VDD VSS bitcell

* row 10
xr10b0 BL0 BLB0 WL10 INB10 P10_0 VDD VSS bitcell
xr10b1 BL1 BLB1 WL10 INB10 P10_1 VDD VSS bitcell
xr10b2 BL2 BLB2 WL10 INB10 P10_2 VDD VSS bitcell
xr10b3 BL3 BLB3 WL10 INB10 P10_3 VDD VSS bitcell

* row 11
xr11b0 BL0 BLB0 WL11 INB11 P11_0 VDD VSS bitcell
xr11b1 BL1 BLB1 WL11 INB11 P11_1 VDD VSS bitcell
xr11b2 BL2 BLB2 WL11 INB11 P11_2 VDD VSS bitcell
xr11b3 BL3 BLB3 WL11 INB11 P11_3 VDD VSS bitcell

* row 12
xr12b0 BL0 BLB0 WL12 INB12 P12_0 VDD VSS bitcell
xr12b1 BL1 BLB1 WL12 INB12 P12_1 VDD VSS bitcell
xr12b2 BL2 BLB2 WL12 INB12 P12_2 VDD VSS bitcell
xr12b3 BL3 BLB3 WL12 INB12 P12_3 VDD VSS bitcell

* row 13
xr13b0 BL0 BLB0 WL13 INB13 P13_0 VDD VSS bitcell
xr13b1 BL1 BLB1 WL13 INB13 P13_1 VDD VSS bitcell
xr13b2 BL2 BLB2 WL13 INB13 P13_2 VDD VSS bitcell
xr13b3 BL3 BLB3 WL13 INB13 P13_3 VDD VSS bitcell

* row 14
xr14b0 BL0 BLB0 WL14 INB14 P14_0 VDD VSS bitcell
xr14b1 BL1 BLB1 WL14 INB14 P14_1 VDD VSS bitcell
xr14b2 BL2 BLB2 WL14 INB14 P14_2 VDD VSS bitcell
xr14b3 BL3 BLB3 WL14 INB14 P14_3 VDD VSS bitcell

* row 15
xr15b0 BL0 BLB0 WL15 INB15 P15_0 VDD VSS bitcell
xr15b1 BL1 BLB1 WL15 INB15 P15_1 VDD VSS bitcell
xr15b2 BL2 BLB2 WL15 INB15 P15_2 VDD VSS bitcell
xr15b3 BL3 BLB3 WL15 INB15 P15_3 VDD VSS bitcell
.ends bitcell_array
