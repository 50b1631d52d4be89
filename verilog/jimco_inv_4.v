// Written by python -m jimco verilog; do not edit.
`timescale 1ns/1ps
`celldefine
module jimco_inv_4 (A, Y);
  input A;
  output Y;

  assign Y = ~A;

  specify
    (A => Y) = (0.082, 0.079);
  endspecify
endmodule
`endcelldefine
