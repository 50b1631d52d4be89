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
    (A => S) = (0.553, 0.407);
    (B => S) = (0.555, 0.409);
    (CI => S) = (0.428, 0.283);
    (A => CO) = (0.429, 0.395);
    (B => CO) = (0.456, 0.377);
    (CI => CO) = (0.282, 0.267);
  endspecify
endmodule
`endcelldefine
