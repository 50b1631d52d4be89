// Written by python -m jimco verilog; do not edit.
`timescale 1ns/10ps
`celldefine
module jimco_xorxnor2_1 (A, B, X, XN);
  input A;
  input B;
  output X;
  output XN;

  assign X = A ^ B;
  assign XN = ~(A ^ B);
endmodule
`endcelldefine
