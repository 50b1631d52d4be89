// Written by python -m jimco verilog; do not edit.
`timescale 1ns/1ps
`celldefine
module jimco_c52_slice (x1, x2, x3, x4, x5, cin1, cin2, sum, carry, cout1, cout2);
  input x1;
  input x2;
  input x3;
  input x4;
  input x5;
  input cin1;
  input cin2;
  output sum;
  output carry;
  output cout1;
  output cout2;

  assign sum = x1 ^ x2 ^ x3 ^ x4 ^ x5 ^ cin1 ^ cin2;
  assign carry = (x1 ^ x2 ^ x3 ^ x4 ^ x5 ^ cin1) ? cin2 : x5;
  assign cout1 = (x1 ^ x2) ? x3 : x1;
  assign cout2 = (x1 ^ x2 ^ x3 ^ x4) ? cin1 : x4;

  specify
    (x1 => sum) = (1.232, 1.157);
    (x2 => sum) = (1.225, 1.148);
    (x3 => sum) = (1.175, 1.114);
    (x4 => sum) = (1.167, 1.112);
    (x5 => sum) = (0.855, 0.778);
    (cin1 => sum) = (0.847, 0.773);
    (cin2 => sum) = (0.428, 0.287);
    (x1 => carry) = (1.101, 0.879);
    (x2 => carry) = (1.090, 0.870);
    (x3 => carry) = (1.058, 0.821);
    (x4 => carry) = (1.053, 0.813);
    (x5 => carry) = (0.613, 0.515);
    (cin1 => carry) = (0.703, 0.515);
    (cin2 => carry) = (0.284, 0.269);
    (x1 => cout1) = (0.477, 0.469);
    (x2 => cout1) = (0.519, 0.445);
    (x3 => cout1) = (0.283, 0.267);
    (x1 => cout2) = (0.768, 0.615);
    (x2 => cout2) = (0.757, 0.625);
    (x3 => cout2) = (0.710, 0.591);
    (x4 => cout2) = (0.682, 0.590);
    (cin1 => cout2) = (0.288, 0.273);
  endspecify
endmodule
`endcelldefine
