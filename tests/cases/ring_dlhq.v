// Ring oscillator for `wunoise ro`: three sg13g2_dlhq_1 latches held transparent (GATE tied
// high, so Q follows D) closed by one sg13g2_inv_1. One inversion in the loop: it oscillates,
// and its period is the sum of every stage's rise and fall delay at the ring's own slews.
module ring_dlhq (q_out);
  output q_out;
  wire n0, n1, n2, n3;
  sg13g2_dlhq_1 u_l1 (.D(n0), .GATE(1'b1), .Q(n1));
  sg13g2_dlhq_1 u_l2 (.D(n1), .GATE(1'b1), .Q(n2));
  sg13g2_dlhq_1 u_l3 (.D(n2), .GATE(1'b1), .Q(n3));
  sg13g2_inv_1 u_inv (.A(n3), .Y(n0));
  assign q_out = n3;
endmodule
