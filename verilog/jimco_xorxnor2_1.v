// Written by python -m jimco verilog; do not edit.
`timescale 1ns/1ps
`celldefine
module jimco_xorxnor2_1 (A, B, X, XN);
  input A;
  input B;
  output X;
  output XN;

  assign X = A ^ B;
  assign XN = ~(A ^ B);

  specify
    (A => X) = (0.219, 0.306);
    (B => X) = (0.221, 0.303);
    (A => XN) = (0.287, 0.162);
    (B => XN) = (0.282, 0.165);
  endspecify
endmodule
`endcelldefine
