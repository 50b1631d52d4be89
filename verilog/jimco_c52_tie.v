// Written by python -m jimco verilog; do not edit.
`timescale 1ns/1ps
`celldefine
module jimco_c52_tie (cin1, cin2);
  output cin1;
  output cin2;

  assign cin1 = 0;
  assign cin2 = 0;
endmodule
`endcelldefine
