// Written by python -m jimco verilog; do not edit.
`timescale 1ns/1ps
`celldefine
module jimco_xorxnor2_2 (A, B, X, XN);
  input A;
  input B;
  output X;
  output XN;

  assign X = A ^ B;
  assign XN = ~(A ^ B);

  specify
    (A => X) = (0.318, 0.409);
    (B => X) = (0.314, 0.402);
    (A => XN) = (0.358, 0.312);
    (B => XN) = (0.361, 0.315);
  endspecify
endmodule
`endcelldefine
