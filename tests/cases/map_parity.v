// Parity, a two-way select and a full adder, written for the mapping test
module map_parity (a, b, c, d, s, sum, carry, parity, picked, both);
  input [3:0] a, b;
  input c, d, s;
  output sum, carry, parity, picked;
  output [3:0] both;
  assign parity = ^a ^ ^b;
  assign picked = s ? c : d;
  assign {carry, sum} = a[0] + b[0] + c;
  assign both = s ? a : b;
endmodule
