// Written by python -m jimco verilog; do not edit.
`timescale 1ns/1ps
`celldefine
module jimco_decap_slice_mim (feed1, feed2);
  inout feed1;
  inout feed2;

endmodule
`endcelldefine
