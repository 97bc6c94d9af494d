module tiny (clk,
    d,
    q,
    y);
 input clk;
 input [1:0] d;
 output q;
 output y;

 wire \n[0] ;
 wire n1;

 // a flop between two inverters
 sg13g2_inv_1 _1_ (.Y(\n[0] ),
    .A(d[0]));
 sg13g2_dfrbpq_1 \q$_DFF_PN0_  (.RESET_B(d[1]),
    .D(\n[0] ),
    .Q(n1),
    .CLK(clk));
 sg13g2_inv_1 _2_ (.A(n1),
    .Y(q));
 sg13g2_nand2_1 _3_ (.A(n1),
    .B(1'b1),
    .Y(y));
 sg13g2_fill_1 FILLER_0_0 ();
 sg13g2_decap_4 FILLER_0_1 ();
endmodule
