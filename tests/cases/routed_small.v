module tiny (CK,
    RN,
    Q,
    D);
 input CK;
 input RN;
 output [1:0] Q;
 input [1:0] D;

 wire net1;
 wire \cnt[0] ;
 wire \cnt[1] ;
 wire ck_leaf;

 sg13g2_buf_1 input1 (.A(D[0]),
    .X(net1));
 sg13g2_buf_4 clkbuf_0_CK (.A(CK),
    .X(ck_leaf));
 sg13g2_inv_1 clkload0 (.A(ck_leaf));
 sg13g2_dfrbpq_1 \cnt[0]$_DFF_PN0_  (.CLK(ck_leaf),
    .D(net1),
    .Q(\cnt[0] ),
    .RESET_B(RN));
 sg13g2_inv_1 _1_ (.A(\cnt[0] ),
    .Y(\cnt[1] ));
 sg13g2_dfrbpq_1 \cnt[1]$_DFF_PN0_  (.CLK(ck_leaf),
    .D(D[1]),
    .Q(Q[1]),
    .RESET_B(RN));
 assign Q[0] = \cnt[1] ;
endmodule
