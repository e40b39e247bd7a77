// Test input written for the extracted view's Yosys/OpenSTA check (tests/test_extracted.py),
// whose library holds sg13g2_dlhq_1 alone: two of Yosys' positive-enable latch primitives
// closed through inverting logic from the kit, so dfflibmap maps both to sg13g2_dlhq_1.
module latch_ring (
  input  clk,
  input  en,
  output q_out
);
  wire a, b;
  \$_DLATCH_P_ u_l1 (.E(clk), .D(~(b & en)), .Q(a));
  \$_DLATCH_P_ u_l2 (.E(~clk), .D(a), .Q(b));
  assign q_out = b;
endmodule
