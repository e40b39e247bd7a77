// Ring oscillator for `wunoise ro`: two transparent sg13g2_dlhq_1 latches and an enabled
// sg13g2_lgcp_1 clock gate in one loop, closed by one sg13g2_inv_1.
module ring_mixed (q_out);
  output q_out;
  wire n0, n1, n2, n3;
  sg13g2_dlhq_1 u_l1 (.D(n0), .GATE(1'b1), .Q(n1));
  sg13g2_lgcp_1 u_cg (.CLK(n1), .GATE(1'b1), .GCLK(n2));
  sg13g2_dlhq_1 u_l2 (.D(n2), .GATE(1'b1), .Q(n3));
  sg13g2_inv_1 u_inv (.A(n3), .Y(n0));
  assign q_out = n3;
endmodule
