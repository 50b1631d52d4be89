// Written by python -m jimco verilog; do not edit.
`timescale 1ns/10ps
`celldefine
module jimco_mux2_1 (D0, D1, S, SN, Y);
  input D0;
  input D1;
  input S;
  input SN;
  output Y;

  assign Y = S ? D1 : D0;
endmodule
`endcelldefine
