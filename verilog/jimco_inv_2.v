// Written by python -m jimco verilog; do not edit.
`timescale 1ns/1ps
`celldefine
module jimco_inv_2 (A, Y);
  input A;
  output Y;

  assign Y = ~A;

  specify
    (A => Y) = (0.109, 0.103);
  endspecify
endmodule
`endcelldefine
