* Cells for the netlist converter's tests, with the kit's pin orders and made-up devices
.subckt sg13g2_buf_1 X A VDD VSS
MN0 net1 A VSS VSS nmos w=1u l=0.13u
MN1 X net1 VSS VSS nmos w=1u l=0.13u
.ends
.subckt sg13g2_mux2_1 X A0 A1 S VDD VSS
MN0 X S A0 VSS nmos w=1u l=0.13u
MN1 X S A1 VSS nmos w=1u l=0.13u
.ends
.subckt sg13g2_dfrbp_1 Q Q_N CLK D RESET_B VDD VSS
MN0 Q D VSS VSS nmos w=1u l=0.13u
.ends
.subckt sg13g2_antennanp A VDD VSS
D0 VSS A dantenna
.ends
.subckt sg13g2_fill_1 VDD VSS
.ends
