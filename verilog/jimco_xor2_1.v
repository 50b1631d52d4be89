// Written by python -m jimco verilog; do not edit.
`timescale 1ns/1ps
`celldefine
module jimco_xor2_1 (A, B, Y);
  input A;
  input B;
  output Y;

  assign Y = A ^ B;

  specify
    (A => Y) = (0.300, 0.208);
    (B => Y) = (0.303, 0.204);
  endspecify
endmodule
`endcelldefine
