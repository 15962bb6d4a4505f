.subckt small VDD VSS clk a_0 a_1
+ y_0 y_1
X0 y_0 _01_ VDD VSS sg13g2_buf_1
X1 _01_ a_0 VDD VSS sg13g2_buf_1
X2 y_1 a_0 a_1 sel_0_ VDD VSS sg13g2_mux2_1
X3 sel_0_ _NC0 clk a_1 _01_ VDD VSS sg13g2_dfrbp_1
.ENDS small
