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
    (x1 => sum) = (1.630, 1.508);
    (x2 => sum) = (1.607, 1.489);
    (x3 => sum) = (1.556, 1.470);
    (x4 => sum) = (1.535, 1.452);
    (x5 => sum) = (1.289, 1.200);
    (cin1 => sum) = (1.254, 1.165);
    (cin2 => sum) = (0.427, 0.290);
    (x1 => carry) = (1.461, 1.318);
    (x2 => carry) = (1.445, 1.294);
    (x3 => carry) = (1.423, 1.244);
    (x4 => carry) = (1.408, 1.223);
    (x5 => carry) = (0.915, 0.937);
    (cin1 => carry) = (1.118, 0.907);
    (cin2 => carry) = (0.284, 0.270);
    (x1 => cout1) = (0.552, 0.768);
    (x2 => cout1) = (0.652, 0.745);
    (x3 => cout1) = (0.282, 0.266);
    (x1 => cout2) = (1.125, 1.130);
    (x2 => cout2) = (1.102, 1.117);
    (x3 => cout2) = (1.052, 1.036);
    (x4 => cout2) = (0.822, 1.078);
    (cin1 => cout2) = (0.291, 0.274);
  endspecify
endmodule
`endcelldefine
