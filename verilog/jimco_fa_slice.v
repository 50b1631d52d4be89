// Written by python -m jimco verilog; do not edit.
`timescale 1ns/1ps
`celldefine
module jimco_fa_slice (A, B, CI, S, CO);
  input A;
  input B;
  input CI;
  output S;
  output CO;

  assign S = A ^ B ^ CI;
  assign CO = (A & B) | (A & CI) | (B & CI);

  specify
    (A => S) = (0.734, 0.616);
    (B => S) = (0.719, 0.597);
    (CI => S) = (0.428, 0.287);
    (A => CO) = (0.480, 0.453);
    (B => CO) = (0.575, 0.464);
    (CI => CO) = (0.282, 0.268);
  endspecify
endmodule
`endcelldefine
