// Written by python -m jimco verilog; do not edit.
`timescale 1ns/10ps
`celldefine
module jimco_xor2_1 (A, B, Y);
  input A;
  input B;
  output Y;

  assign Y = A ^ B;
endmodule
`endcelldefine
