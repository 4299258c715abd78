module tiny (clk,
    q,
    y,
    d);
 input clk;
 output q;
 output y;
 input [1:0] d;

 wire clkb;
 wire clkn;
 wire \ff$q ;
 wire n1;

 sg13g2_buf_4 clkbuf_0 (.X(clkb),
    .A(clk));
 sg13g2_inv_1 clkinv (.A(clkb),
    .Y(clkn));
 sg13g2_inv_1 clkload0 (.A(clkb));
 sg13g2_dfrbpq_1 \ff$_DFF_NN0_  (.RESET_B(n1),
    .D(d[0]),
    .Q(\ff$q ),
    .CLK(clkn));
 sg13g2_nand2_1 g1 (.Y(y),
    .A(\ff$q ),
    .B(d[1]));
 sg13g2_buf_1 out (.X(q),
    .A(\ff$q ));
 sg13g2_tiehi tie (.L_HI(n1));
endmodule
