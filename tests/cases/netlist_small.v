module small (clk,
    rst_n,
    d,
    q);
 input clk;
 input rst_n;
 input d;
 output [1:0] q;

 wire \state[0] ;
 wire net1;

 sg13g2_fill_2 FILLER_0_0 ();
 sg13g2_inv_1 _1_ (.Y(net1),
    .A(d));
 sg13g2_dfrbpq_1 \state[0]$_DFF_PN0_  (.D(net1),
    .Q(\state[0] ),
    .RESET_B(rst_n),
    .CLK(clk));
 sg13g2_buf_1 output1 (.A(\state[0] ),
    .X(q[0]));
 sg13g2_nand2_1 _2_ (.Y(q[1]),
    .A(\state[0] ),
    .B(d));
 sg13g2_inv_1 clkload0 (.A(clk));
 sg13g2_fill_1 FILLER_0_2 ();
endmodule
