* CIM column
.subckt cim_column VDD VSS SLEEP CLAMP IN0 IN1 IN2 IN3 IN4 IN5 IN6 IN7 IN8 IN9 IN10 IN11 IN12 IN13 IN14 IN15
+ MAC0 MAC1 MAC2 MAC3 MAC4 MAC5 MAC6 MAC7 CLK A0 A1 A2 A3 WE D0 D1 D2 D3 Q0 Q1 Q2 Q3

* hold the activation rows low while CLAMP is high
xclamp0 CLAMP IN0 VSS clamp
xclamp1 CLAMP IN1 VSS clamp
xclamp2 CLAMP IN2 VSS clamp
xclamp3 CLAMP IN3 VSS clamp
xclamp4 CLAMP IN4 VSS clamp
xclamp5 CLAMP IN5 VSS clamp
xclamp6 CLAMP IN6 VSS clamp
xclamp7 CLAMP IN7 VSS clamp
xclamp8 CLAMP IN8 VSS clamp
xclamp9 CLAMP IN9 VSS clamp
xclamp10 CLAMP IN10 VSS clamp
xclamp11 CLAMP IN11 VSS clamp
xclamp12 CLAMP IN12 VSS clamp
xclamp13 CLAMP IN13 VSS clamp
xclamp14 CLAMP IN14 VSS clamp
xclamp15 CLAMP IN15 VSS clamp

* drive the activation rows
xin0 IN0 INB0 VDD VSS input_driver
xin1 IN1 INB1 VDD VSS input_driver
xin2 IN2 INB2 VDD VSS input_driver
xin3 IN3 INB3 VDD VSS input_driver
xin4 IN4 INB4 VDD VSS input_driver
xin5 IN5 INB5 VDD VSS input_driver
xin6 IN6 INB6 VDD VSS input_driver
xin7 IN7 INB7 VDD VSS input_driver
xin8 IN8 INB8 VDD VSS input_driver
xin9 IN9 INB9 VDD VSS input_driver
xin10 IN10 INB10 VDD VSS input_driver
xin11 IN11 INB11 VDD VSS input_driver
xin12 IN12 INB12 VDD VSS input_driver
xin13 IN13 INB13 VDD VSS input_driver
xin14 IN14 INB14 VDD VSS input_driver
xin15 IN15 INB15 VDD VSS input_driver

* store the weights and form the products
xarray VDD VSS BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12
+ WL13 WL14 WL15 INB0 INB1 INB2 INB3 INB4 INB5 INB6 INB7 INB8 INB9 INB10 INB11 INB12 INB13 INB14 INB15
+ P0_0 P0_1 P0_2 P0_3 P1_0 P1_1 P1_2 P1_3 P2_0 P2_1 P2_2 P2_3 P3_0 P3_1 P3_2 P3_3 P4_0 P4_1 P4_2 P4_3
+ P5_0 P5_1 P5_2 P5_3 P6_0 P6_1 P6_2 P6_3 P7_0 P7_1 P7_2 P7_3 P8_0 P8_1 P8_2 P8_3 P9_0 P9_1 P9_2 P9_3
+ P10_0 P10_1 P10_2 P10_3 P11_0 P11_1 P11_2 P11_3 P12_0 P12_1 P12_2 P12_3 P13_0 P13_1 P13_2 P13_3
+ P14_0 P14_1 P14_2 P14_3 P15_0 P15_1 P15_2 P15_3 bitcell_array

* sum the products
xtree P0_0 P0_1 P0_2 P0_3 P1_0 P1_1 P1_2 P1_3 P2_0 P2_1 P2_2 P2_3 P3_0 P3_1 P3_2 P3_3 P4_0 P4_1 P4_2
+ P4_3 P5_0 P5_1 P5_2 P5_3 P6_0 P6_1 P6_2 P6_3 P7_0 P7_1 P7_2 P7_3 P8_0 P8_1 P8_2 P8_3 P9_0 P9_1 P9_2
+ P9_3 P10_0 P10_1 P10_2 P10_3 P11_0 P11_1 P11_2 P11_3 P12_0 P12_1 P12_2 P12_3 P13_0 P13_1 P13_2 P13_3
+ P14_0 P14_1 P14_2 P14_3 P15_0 P15_1 P15_2 P15_3 MAC0 MAC1 MAC2 MAC3 MAC4 MAC5 MAC6 MAC7 VDD VSS VSST
+ adder_tree

* switch off the tree's ground in sleep
xfooter SLEEP VSST VDD VSS tree_footer

* write and read the weights
xport CLK A0 A1 A2 A3 WE D0 D1 D2 D3 Q0 Q1 Q2 Q3 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11
+ WL12 WL13 WL14 WL15 BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 VDD VSS sram_port
.ends
