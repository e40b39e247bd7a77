// Test input written for wunoise's timed-path check (liberty/timed_paths.py): a latch launched
// by its GATE drives four of the kit's inverters into a second latch's D. The launching latch's
// D is a port that the check toggles while GATE is low, so its Q rises and falls on alternate
// rising GATE edges (the GATE->Q arc) and the endpoint (an even number of inversions later)
// does the same.
module path_dlhq (clk, d, q_out);
  input clk, d;
  output q_out;
  wire q0, n1, n2, n3, n4;
  sg13g2_dlhq_1 launch (.D(d), .GATE(clk), .Q(q0));
  sg13g2_inv_1 u1 (.A(q0), .Y(n1));
  sg13g2_inv_1 u2 (.A(n1), .Y(n2));
  sg13g2_inv_1 u3 (.A(n2), .Y(n3));
  sg13g2_inv_1 u4 (.A(n3), .Y(n4));
  sg13g2_dlhq_1 capture (.D(n4), .GATE(clk), .Q(q_out));
endmodule
