// Every set of five 2-bit operands through the registered block, one set a clock
`timescale 1ns/1ps
module testbench;
    reg clk = 1'b0;
    reg rst_n = 1'b0;
    reg [1:0] x1 = 2'd0, x2 = 2'd0, x3 = 2'd0, x4 = 2'd0, x5 = 2'd0;
    wire [3:0] result;
    integer step;

    block under_test (.clk(clk), .rst_n(rst_n), .x1(x1), .x2(x2), .x3(x3), .x4(x4), .x5(x5),
                      .result(result));

    // Operands change while the clock is low, and the result of the set before is read there
    initial begin
        #50 rst_n = 1'b1;
        for (step = 0; step <= 1024; step = step + 1) begin
            if (step < 1024)
                {x5, x4, x3, x2, x1} = step;
            #50 clk = 1'b1;
            #50 clk = 1'b0;
            if (step > 0)
                $display("%0d %b", step - 1, result);
        end
        $finish;
    end
endmodule
