// Ring oscillator for `wunoise ro`: the clock input of an sg13g2_lgcp_1 clock gate with its
// enable tied high (GCLK follows CLK) closed by three sg13g2_inv_1: three inversions.
module ring_lgcp (q_out);
  output q_out;
  wire n0, n1, n2, n3;
  sg13g2_lgcp_1 u_cg (.CLK(n0), .GATE(1'b1), .GCLK(n1));
  sg13g2_inv_1 u_i1 (.A(n1), .Y(n2));
  sg13g2_inv_1 u_i2 (.A(n2), .Y(n3));
  sg13g2_inv_1 u_i3 (.A(n3), .Y(n0));
  assign q_out = n1;
endmodule
