// Test input written for wunoise's timed-path check (liberty/timed_paths.py): a flop launched
// by its CLK drives four of the kit's inverters into a second flop's D. Both resets are tied
// off; the launching flop's D is a port that the check toggles away from the rising edges, so
// its Q rises and falls on alternate edges (the CLK->Q arc) and so does the endpoint.
module path_dfrbp (clk, d, q_out);
  input clk, d;
  output q_out;
  wire q0, n1, n2, n3, n4;
  sg13g2_dfrbp_2 launch (.D(d), .CLK(clk), .RESET_B(1'b1), .Q(q0));
  sg13g2_inv_1 u1 (.A(q0), .Y(n1));
  sg13g2_inv_1 u2 (.A(n1), .Y(n2));
  sg13g2_inv_1 u3 (.A(n2), .Y(n3));
  sg13g2_inv_1 u4 (.A(n3), .Y(n4));
  sg13g2_dfrbp_2 capture (.D(n4), .CLK(clk), .RESET_B(1'b1), .Q(q_out));
endmodule
