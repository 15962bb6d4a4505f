* Column periphery, four bit columns
.subckt periphery BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 D0 D1 D2 D3 Q0 Q1 Q2 Q3 PCHB WEN SAE VDD VSS

* bit column 0
xpre0 BL0 BLB0 PCHB VDD precharge
xwd0 D0 WEN BL0 BLB0 VDD VSS write_driver
xsa0 BL0 BLB0 SAE Q0 VDD VSS sense_amp

* bit column 1
xpre1 BL1 BLB1 PCHB VDD precharge
xwd1 D1 WEN BL1 BLB1 VDD VSS write_driver
xsa1 BL1 BLB1 SAE Q1 VDD VSS sense_amp

* bit column 2
xpre2 BL2 BLB2 PCHB VDD precharge
xwd2 D2 WEN BL2 BLB2 VDD VSS write_driver
xsa2 BL2 BLB2 SAE Q2 VDD VSS sense_amp

* bit column 3
xpre3 BL3 BLB3 PCHB VDD precharge
xwd3 D3 WEN BL3 BLB3 VDD VSS write_driver
xsa3 BL3 BLB3 SAE Q3 VDD VSS sense_amp

* load the control lines across the four columns
CPCHB PCHB VSS 4f
CWEN WEN VSS 4f
CSAE SAE VSS 4f
.ends periphery
