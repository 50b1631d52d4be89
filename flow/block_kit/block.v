// The block's registered (5:2) compressor written behaviourally, so that synthesis maps it to kit cells.
module block (
    input clk,
    input rst_n,
    input [1:0] x1,
    input [1:0] x2,
    input [1:0] x3,
    input [1:0] x4,
    input [1:0] x5,
    output reg [3:0] result
);
    reg [1:0] h1, h2, h3, h4, h5;
    wire [1:0] sum, carry;
    wire [2:0] cin1, cin2;

    // Operand registers
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            {h5, h4, h3, h2, h1} <= 10'd0;
        else
            {h5, h4, h3, h2, h1} <= {x5, x4, x3, x2, x1};
    end

    // Compressor slices, the same equations as the row-cell block
    assign cin1[0] = 1'b0;
    assign cin2[0] = 1'b0;

    genvar i;
    generate
        for (i = 0; i < 2; i = i + 1) begin : slice
            wire a = h1[i] ^ h2[i];
            wire b = h3[i] ^ h4[i];
            wire c = a ^ b;
            wire f = h5[i] ^ cin1[i];
            wire g = c ^ f;

            assign sum[i] = g ^ cin2[i];
            assign cin1[i + 1] = a ? h3[i] : h1[i];
            assign cin2[i + 1] = c ? cin1[i] : h4[i];
            assign carry[i] = g ? cin2[i] : h5[i];
        end
    endgenerate

    // Result register
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            result <= 4'd0;
        else
            result <= sum + {carry, 1'b0} + {cin1[2], 2'b00} + {cin2[2], 2'b00};
    end
endmodule
