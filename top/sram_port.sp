* SRAM port: registers, control, decoder and periphery

.subckt sram_port CLK A0 A1 A2 A3 WE D0 D1 D2 D3 Q0 Q1 Q2 Q3 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 VDD VSS

* register the inputs on the rising clock edge
xra0 A0 CLK RA0 VDD VSS dff
xra1 A1 CLK RA1 VDD VSS dff
xra2 A2 CLK RA2 VDD VSS dff
xra3 A3 CLK RA3 VDD VSS dff
xrwe WE CLK RWE VDD VSS dff
xrd0 D0 CLK RD0 VDD VSS dff
xrd1 D1 CLK RD1 VDD VSS dff
xrd2 D2 CLK RD2 VDD VSS dff
xrd3 D3 CLK RD3 VDD VSS dff

xctl CLK RWE PCHB WLEN WEN SAE VDD VSS control

xdec RA0 RA1 RA2 RA3 WLEN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS decoder

xper BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 RD0 RD1 RD2 RD3 Q0 Q1 Q2 Q3 PCHB WEN SAE VDD VSS periphery

* load the clock, address and data routes
CCLK CLK VSS 8f
CRD0 RD0 VSS 4f
CRD1 RD1 VSS 4f
CRD2 RD2 VSS 4f
CRD3 RD3 VSS 4f
CRA0 RA0 VSS 2f
CRA1 RA1 VSS 2f
CRA2 RA2 VSS 2f
CRA3 RA3 VSS 2f
CRWE RWE VSS 3f
.ends sram_port
