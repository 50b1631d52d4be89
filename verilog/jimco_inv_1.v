// Written by python -m jimco verilog; do not edit.
`timescale 1ns/1ps
`celldefine
module jimco_inv_1 (A, Y);
  input A;
  output Y;

  assign Y = ~A;

  specify
    (A => Y) = (0.149, 0.138);
  endspecify
endmodule
`endcelldefine
