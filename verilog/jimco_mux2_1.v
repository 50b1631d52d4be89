// Written by python -m jimco verilog; do not edit.
`timescale 1ns/1ps
`celldefine
module jimco_mux2_1 (D0, D1, S, SN, Y);
  input D0;
  input D1;
  input S;
  input SN;
  output Y;

  assign Y = S ? D1 : D0;

  specify
    (D0 => Y) = (0.216, 0.217);
    (D1 => Y) = (0.217, 0.218);
    (S => Y) = (0.205, 0.204);
    (SN => Y) = (0.205, 0.204);
  endspecify
endmodule
`endcelldefine
