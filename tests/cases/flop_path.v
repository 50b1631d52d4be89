// A flop driving the XOR-XNOR pass input A, with X and XN at their maximum load
module path (clk, d, x, xn);
  input clk, d;
  output x, xn;
  wire q, qn, low, high;
  sg13g2_tielo tie0 (.L_LO(low));
  sg13g2_tiehi tie1 (.L_HI(high));
  sg13g2_dfrbp_1 flop (.CLK(clk), .D(d), .RESET_B(high), .Q(q), .Q_N(qn));
  jimco_xorxnor2_1 cell (.A(q), .B(low), .X(x), .XN(xn));
endmodule
