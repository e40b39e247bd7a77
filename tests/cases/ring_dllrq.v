// Ring oscillator for `wunoise ro`: three sg13g2_dllrq_1 latches held transparent (GATE_N tied
// low, RESET_B tied high, so Q follows D) closed by one sg13g2_inv_1. Its D->Q arc passes the
// storage node whose keeper the sweep scales, as in ring_dlhq, through the reset-gated stage.
module ring_dllrq (q_out);
  output q_out;
  wire n0, n1, n2, n3;
  sg13g2_dllrq_1 u_l1 (.D(n0), .GATE_N(1'b0), .RESET_B(1'b1), .Q(n1));
  sg13g2_dllrq_1 u_l2 (.D(n1), .GATE_N(1'b0), .RESET_B(1'b1), .Q(n2));
  sg13g2_dllrq_1 u_l3 (.D(n2), .GATE_N(1'b0), .RESET_B(1'b1), .Q(n3));
  sg13g2_inv_1 u_inv (.A(n3), .Y(n0));
  assign q_out = n3;
endmodule
