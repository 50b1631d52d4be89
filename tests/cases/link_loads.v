// One slice's tree for the link-load tests: the nets a, b and c are links, and a_n, c_n and g are not
module links (clk, cout1, g, x1, x2, x3, x4);
 input clk;
 output cout1;
 output g;
 input x1;
 input x2;
 input x3;
 input x4;

 wire g_n;
 wire held;
 wire \t[0].a ;
 wire \t[0].a_n ;
 wire \t[0].b ;
 wire \t[0].c ;
 wire \t[0].c_n ;
 wire \t[0].x1_n ;
 wire \t[0].x2_n ;

 jimco_inv_0 \t[0].stage_x1  (.A(x1),
    .Y(\t[0].x1_n ));
 jimco_inv_0 \t[0].stage_x2  (.A(x2),
    .Y(\t[0].x2_n ));
 jimco_xorxnor2_2 \t[0].tree_a  (.A(\t[0].x1_n ),
    .B(\t[0].x2_n ),
    .X(\t[0].a ),
    .XN(\t[0].a_n ));
 jimco_xorxnor2_1 \t[0].tree_b  (.A(x3),
    .B(x4),
    .X(\t[0].b ));
 jimco_xorxnor2_2 \t[0].tree_c  (.A(\t[0].a ),
    .B(\t[0].b ),
    .X(\t[0].c ),
    .XN(\t[0].c_n ));
 jimco_xorxnor2_1 \t[0].tree_g  (.A(\t[0].c ),
    .B(\t[0].b ),
    .X(g),
    .XN(g_n));
 jimco_mux2_1 \t[0].cout1_mux  (.D0(x1),
    .D1(x3),
    .S(\t[0].a ),
    .SN(\t[0].a_n ),
    .Y(cout1));
 sg13g2_dfrbp_1 flop (.CLK(clk),
    .D(\t[0].b ),
    .RESET_B(1'b1),
    .Q(held),
    .Q_N());
 sg13g2_fill_1 FILLER_0_0 ();
endmodule
