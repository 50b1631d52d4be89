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
    (A => X) = (0.229, 0.305);
    (B => X) = (0.231, 0.302);
    (A => XN) = (0.280, 0.190);
    (B => XN) = (0.276, 0.190);
  endspecify
endmodule
`endcelldefine
