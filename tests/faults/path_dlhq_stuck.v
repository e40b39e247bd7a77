// A deliberate test fault (tests/test_ci.py): tests/cases/path_dlhq.v with the launching
// latch's D tied low instead of the toggled port, so its Q and the endpoint never switch after
// the first clock edge. The timed-path check must fail and name the path.
module path_dlhq_stuck (clk, d, q_out);
  input clk, d;
  output q_out;
  wire q0, n1, n2, n3, n4;
  sg13g2_dlhq_1 launch (.D(1'b0), .GATE(clk), .Q(q0));
  sg13g2_inv_1 u1 (.A(q0), .Y(n1));
  sg13g2_inv_1 u2 (.A(n1), .Y(n2));
  sg13g2_inv_1 u3 (.A(n2), .Y(n3));
  sg13g2_inv_1 u4 (.A(n3), .Y(n4));
  sg13g2_dlhq_1 capture (.D(n4), .GATE(clk), .Q(q_out));
endmodule
