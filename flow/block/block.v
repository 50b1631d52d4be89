// Five registered 2-bit operands are reduced by a two-bit (5:2) compressor of our row cells and added
// into a registered 4-bit result.
//
// Each bit is the drawn slice instantiated cell by cell. x1 to x5 and cin1 each drive a jimco_inv_0 in
// front of the restored XOR-XNOR cells A, B and F, whose XOR is unchanged because both of its inputs are
// inverted, and the restored C and the plain G finish the tree. The output XOR and three muxes give sum,
// carry, cout1 and cout2, with the mux data taken from the pins themselves. The couts of bit 1 reach the
// adder at weight 4 through an inverter pair each, built from the other inverter sizes, and the adder is
// left to synthesis from kit cells.
module block (
    input clk,
    input rst_n,
    input [1:0] x1,
    input [1:0] x2,
    input [1:0] x3,
    input [1:0] x4,
    input [1:0] x5,
    output [3:0] result
);
    wire [9:0] operands = {x5, x4, x3, x2, x1};
    wire [9:0] held;
    wire [1:0] sum, carry;
    wire [2:0] cin1, cin2;
    wire cout1_n, cout1_top, cout2_n, cout2_top;
    wire [3:0] total;

    // Operand registers
    genvar i;
    generate
        for (i = 0; i < 10; i = i + 1) begin : operand
            sg13g2_dfrbp_1 flop (.CLK(clk), .D(operands[i]), .RESET_B(rst_n), .Q(held[i]), .Q_N());
        end
    endgenerate

    // Bit 0 has no carries in
    sg13g2_tielo cin1_tie (.L_LO(cin1[0]));
    sg13g2_tielo cin2_tie (.L_LO(cin2[0]));

    // Compressor slices
    generate
        for (i = 0; i < 2; i = i + 1) begin : slice
            wire x1_bit = held[i];
            wire x2_bit = held[2 + i];
            wire x3_bit = held[4 + i];
            wire x4_bit = held[6 + i];
            wire x5_bit = held[8 + i];
            wire x1_n, x2_n, x3_n, x4_n, x5_n, cin1_n;
            wire a, a_n, b, c, c_n, f, g, g_n;

            // Input stages
            jimco_inv_0 stage_x1 (.A(x1_bit), .Y(x1_n));
            jimco_inv_0 stage_x2 (.A(x2_bit), .Y(x2_n));
            jimco_inv_0 stage_x3 (.A(x3_bit), .Y(x3_n));
            jimco_inv_0 stage_x4 (.A(x4_bit), .Y(x4_n));
            jimco_inv_0 stage_x5 (.A(x5_bit), .Y(x5_n));
            jimco_inv_0 stage_cin1 (.A(cin1[i]), .Y(cin1_n));

            // XOR tree
            jimco_xorxnor2_2 tree_a (.A(x1_n), .B(x2_n), .X(a), .XN(a_n));
            jimco_xorxnor2_2 tree_b (.A(x3_n), .B(x4_n), .X(b), .XN());
            jimco_xorxnor2_2 tree_c (.A(a), .B(b), .X(c), .XN(c_n));
            jimco_xorxnor2_2 tree_f (.A(x5_n), .B(cin1_n), .X(f), .XN());
            jimco_xorxnor2_1 tree_g (.A(c), .B(f), .X(g), .XN(g_n));

            // Outputs
            jimco_xor2_1 sum_xor (.A(g), .B(cin2[i]), .Y(sum[i]));
            jimco_mux2_1 cout1_mux (.S(a), .SN(a_n), .D0(x1_bit), .D1(x3_bit), .Y(cin1[i + 1]));
            jimco_mux2_1 cout2_mux (.S(c), .SN(c_n), .D0(x4_bit), .D1(cin1[i]), .Y(cin2[i + 1]));
            jimco_mux2_1 carry_mux (.S(g), .SN(g_n), .D0(x5_bit), .D1(cin2[i]), .Y(carry[i]));
        end
    endgenerate

    // Top couts into the adder
    jimco_inv_1 cout1_first (.A(cin1[2]), .Y(cout1_n));
    jimco_inv_2 cout1_second (.A(cout1_n), .Y(cout1_top));
    jimco_inv_2 cout2_first (.A(cin2[2]), .Y(cout2_n));
    jimco_inv_4 cout2_second (.A(cout2_n), .Y(cout2_top));

    // The top couts carry weight 4, the same as bit 1 of the carry word
    assign total = sum + {carry, 1'b0} + {cout1_top, 2'b00} + {cout2_top, 2'b00};

    // Result registers
    generate
        for (i = 0; i < 4; i = i + 1) begin : result_bit
            sg13g2_dfrbp_1 flop (.CLK(clk), .D(total[i]), .RESET_B(rst_n), .Q(result[i]), .Q_N());
        end
    endgenerate
endmodule
