* 6-bit ripple adder
.subckt adder6 A0 A1 A2 A3 A4 A5 B0 B1 B2 B3 B4 B5 CI S0 SN0 S1 SN1 S2 SN2 S3 SN3 S4 SN4 S5 SN5 CO CON VDD VSS VSST

* Bits alternate polarity (bit 0 true, bit 1 inverted, ...), so every carry
* is taken from CON and no output inverter sits on the ripple.
xb0 A0 B0 CI S0 SN0 co0 con0 VDD VSST full_adder
xb1 A1 B1 con0 S1 SN1 co1 con1 VDD VSST full_adder
xb2 A2 B2 con1 S2 SN2 co2 con2 VDD VSST full_adder
xb3 A3 B3 con2 S3 SN3 co3 con3 VDD VSST full_adder
xb4 A4 B4 con3 S4 SN4 co4 con4 VDD VSST full_adder
xb5 A5 B5 con4 S5 SN5 CO CON VDD VSST full_adder

* ripple links
cwire0 con0 VSS 0.5f
cwire1 con1 VSS 0.5f
cwire2 con2 VSS 0.5f
cwire3 con3 VSS 0.5f
cwire4 con4 VSS 0.5f
.ends adder6
