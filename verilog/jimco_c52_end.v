// Written by python -m jimco verilog; do not edit.
`timescale 1ns/1ps
`celldefine
module jimco_c52_end (cout1, cout2);
  inout cout1;
  inout cout2;

endmodule
`endcelldefine
