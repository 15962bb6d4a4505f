module small (clk,
    y,
    a);
 input clk;
 output [1:0] y;
 input [1:0] a;

 wire \sel[0] ;
 wire _01_;

 // one flip-flop and a mux
 sg13g2_dfrbp_1 \state$_DFF_PN0_  (.RESET_B(_01_),
    .D(a[1]),
    .Q(\sel[0] ),
    .CLK(clk));
 sg13g2_mux2_1 _02_ (.S(\sel[0] ),
    .A1(a[1]),
    .X(y[1]),
    .A0(a[0]));
 sg13g2_buf_1 _03_ (.A(a[0]),
    .X(_01_));
 sg13g2_buf_1 _04_ (.A(_01_),
    .X(y[0]));
 sg13g2_fill_1 FILLER_0_0 ();
endmodule
