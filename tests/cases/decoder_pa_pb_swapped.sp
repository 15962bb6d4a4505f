* Row decoder, deliberately wrong test copy: PA and PB exchanged in row 6
.subckt decoder A0 A1 A2 A3 WLEN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS

* predecoders
xlow A0 A1 L0 L1 L2 L3 VDD VSS predecoder
xhigh A2 A3 H0 H1 H2 H3 VDD VSS predecoder

* wordline drivers
xwl0 L0 H0 WLEN WL0 VDD VSS wordline_driver
xwl1 L1 H0 WLEN WL1 VDD VSS wordline_driver
xwl2 L2 H0 WLEN WL2 VDD VSS wordline_driver
xwl3 L3 H0 WLEN WL3 VDD VSS wordline_driver
xwl4 L0 H1 WLEN WL4 VDD VSS wordline_driver
xwl5 L1 H1 WLEN WL5 VDD VSS wordline_driver
xwl6 H1 L2 WLEN WL6 VDD VSS wordline_driver
xwl7 L3 H1 WLEN WL7 VDD VSS wordline_driver
xwl8 L0 H2 WLEN WL8 VDD VSS wordline_driver
xwl9 L1 H2 WLEN WL9 VDD VSS wordline_driver
xwl10 L2 H2 WLEN WL10 VDD VSS wordline_driver
xwl11 L3 H2 WLEN WL11 VDD VSS wordline_driver
xwl12 L0 H3 WLEN WL12 VDD VSS wordline_driver
xwl13 L1 H3 WLEN WL13 VDD VSS wordline_driver
xwl14 L2 H3 WLEN WL14 VDD VSS wordline_driver
xwl15 L3 H3 WLEN WL15 VDD VSS wordline_driver

* predecoded lines and WLEN along the 16 rows
CL0 L0 VSS 6f
CL1 L1 VSS 6f
CL2 L2 VSS 6f
CL3 L3 VSS 6f
CH0 H0 VSS 6f
CH1 H1 VSS 6f
CH2 H2 VSS 6f
CH3 H3 VSS 6f
CWLEN WLEN VSS 8f
.ends decoder
