// Test input written for wunoise's Yosys/OpenSTA check: a ring of storage elements closed
// through inverting logic, so data circulates like a slow ring oscillator without a
// combinational loop. The latch and the resettable flop are inferred (dfflibmap maps them
// to our Liberty cells); the scan flop and the clock gate are instantiated, as a designer
// would, because synthesis does not infer them.
module ring (
  input  clk,
  input  rst_n,
  input  en,
  input  scan_en,
  input  scan_in,
  output q_out
);
  wire gclk, q_scan;
  reg  r_flop;
  wire l_latch;

  sg13g2_lgcp_1 u_gate (.CLK(clk), .GATE(en), .GCLK(gclk));

  // resettable flop on the gated clock
  always @(posedge gclk or negedge rst_n)
    if (!rst_n) r_flop <= 1'b0;
    else        r_flop <= ~(q_scan ^ l_latch);

  // latch transparent while clk is low: passes the flop's value for the next rising edge.
  // Yosys' own latch primitive, so dfflibmap maps it without a behavioural latch to infer.
  \$_DLATCH_N_ u_latch (.E(clk), .D(r_flop & en), .Q(l_latch));

  sg13g2_sdfrbpq_1 u_scan (.CLK(clk), .D(~(r_flop | l_latch)), .SCD(scan_in), .SCE(scan_en),
                           .RESET_B(rst_n), .Q(q_scan));

  assign q_out = q_scan;
endmodule
