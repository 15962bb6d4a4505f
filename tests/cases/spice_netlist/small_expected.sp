* Header line

.subckt small VDD VSS clk a_0 a_1
+ y_0 y_1
Xstate__DFF_PN0_ sel_0 state__DFF_PN0__Q_N_open clk a_1 _01_ VDD VSS sg13g2_dfrbp_1
X_02_ y_1 a_0 a_1 sel_0 VDD VSS sg13g2_mux2_1
X_03_ _01_ a_0 VDD VSS sg13g2_buf_1
X_04_ y_0 _01_ VDD VSS sg13g2_buf_1
.ends small
