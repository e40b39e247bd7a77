// Crosstalk test design (issue 18): each victim line runs from a weak driver (inv_1) to an
// input pin of one of the six cells, with a strong aggressor (buf_4 -> buf_1) routed beside it.
// place.tcl fixes the drivers and the receivers far apart; route.sh places and routes it.
module xtalk_lines (
  scd,
  sce,
  set_n,
  v0_in,
  a0_in,
  v1_in,
  a1_in,
  v2_in,
  a2_in,
  v3_in,
  a3_in,
  v4_in,
  a4_in,
  v5_in,
  a5_in,
  v6_in,
  a6_in,
  v7_in,
  a7_in,
  v8_in,
  a8_in,
  v9_in,
  a9_in,
  v10_in,
  a10_in,
  v11_in,
  a11_in,
  v12_in,
  a12_in,
  v13_in,
  a13_in,
  v14_in,
  a14_in,
  v15_in,
  a15_in,
  a0_out,
  a1_out,
  q_dlhq,
  a2_out,
  a3_out,
  a4_out,
  q_dllrq,
  a5_out,
  a6_out,
  a7_out,
  q_dfrbp,
  qn_dfrbp,
  a8_out,
  a9_out,
  a10_out,
  q_sdfrbpq,
  a11_out,
  a12_out,
  a13_out,
  q_sdfbbp,
  qn_sdfbbp,
  a14_out,
  a15_out,
  gclk
);
  input scd, sce, set_n, v0_in, a0_in, v1_in, a1_in, v2_in, a2_in, v3_in, a3_in, v4_in, a4_in, v5_in, a5_in, v6_in, a6_in, v7_in, a7_in, v8_in, a8_in, v9_in, a9_in, v10_in, a10_in, v11_in, a11_in, v12_in, a12_in, v13_in, a13_in, v14_in, a14_in, v15_in, a15_in;
  output a0_out, a1_out, q_dlhq, a2_out, a3_out, a4_out, q_dllrq, a5_out, a6_out, a7_out, q_dfrbp, qn_dfrbp, a8_out, a9_out, a10_out, q_sdfrbpq, a11_out, a12_out, a13_out, q_sdfbbp, qn_sdfbbp, a14_out, a15_out, gclk;
  wire v0, v1, v2, v3, v4, v5, v6, v7, v8, v9, v10, v11, v12, v13, v14, v15, a0, a1, a2, a3, a4, a5, a6, a7, a8, a9, a10, a11, a12, a13, a14, a15;

  // victim v0: r_dlhq.GATE; aggressor a0 beside it
  sg13g2_inv_1 vdrv0 (.A(v0_in), .Y(v0));
  sg13g2_buf_4 adrv0 (.A(a0_in), .X(a0));
  sg13g2_buf_1 aload0 (.A(a0), .X(a0_out));
  // victim v1: r_dlhq.D; aggressor a1 beside it
  sg13g2_inv_1 vdrv1 (.A(v1_in), .Y(v1));
  sg13g2_buf_4 adrv1 (.A(a1_in), .X(a1));
  sg13g2_buf_1 aload1 (.A(a1), .X(a1_out));
  sg13g2_dlhq_1 r_dlhq (.GATE(v0), .D(v1), .Q(q_dlhq));

  // victim v2: r_dllrq.D; aggressor a2 beside it
  sg13g2_inv_1 vdrv2 (.A(v2_in), .Y(v2));
  sg13g2_buf_4 adrv2 (.A(a2_in), .X(a2));
  sg13g2_buf_1 aload2 (.A(a2), .X(a2_out));
  // victim v3: r_dllrq.GATE_N; aggressor a3 beside it
  sg13g2_inv_1 vdrv3 (.A(v3_in), .Y(v3));
  sg13g2_buf_4 adrv3 (.A(a3_in), .X(a3));
  sg13g2_buf_1 aload3 (.A(a3), .X(a3_out));
  // victim v4: r_dllrq.RESET_B; aggressor a4 beside it
  sg13g2_inv_1 vdrv4 (.A(v4_in), .Y(v4));
  sg13g2_buf_4 adrv4 (.A(a4_in), .X(a4));
  sg13g2_buf_1 aload4 (.A(a4), .X(a4_out));
  sg13g2_dllrq_1 r_dllrq (.D(v2), .GATE_N(v3), .RESET_B(v4), .Q(q_dllrq));

  // victim v5: r_dfrbp.D; aggressor a5 beside it
  sg13g2_inv_1 vdrv5 (.A(v5_in), .Y(v5));
  sg13g2_buf_4 adrv5 (.A(a5_in), .X(a5));
  sg13g2_buf_1 aload5 (.A(a5), .X(a5_out));
  // victim v6: r_dfrbp.CLK; aggressor a6 beside it
  sg13g2_inv_1 vdrv6 (.A(v6_in), .Y(v6));
  sg13g2_buf_4 adrv6 (.A(a6_in), .X(a6));
  sg13g2_buf_1 aload6 (.A(a6), .X(a6_out));
  // victim v7: r_dfrbp.RESET_B; aggressor a7 beside it
  sg13g2_inv_1 vdrv7 (.A(v7_in), .Y(v7));
  sg13g2_buf_4 adrv7 (.A(a7_in), .X(a7));
  sg13g2_buf_1 aload7 (.A(a7), .X(a7_out));
  sg13g2_dfrbp_2 r_dfrbp (.D(v5), .CLK(v6), .RESET_B(v7), .Q(q_dfrbp), .Q_N(qn_dfrbp));

  // victim v8: r_sdfrbpq.D; aggressor a8 beside it
  sg13g2_inv_1 vdrv8 (.A(v8_in), .Y(v8));
  sg13g2_buf_4 adrv8 (.A(a8_in), .X(a8));
  sg13g2_buf_1 aload8 (.A(a8), .X(a8_out));
  // victim v9: r_sdfrbpq.CLK; aggressor a9 beside it
  sg13g2_inv_1 vdrv9 (.A(v9_in), .Y(v9));
  sg13g2_buf_4 adrv9 (.A(a9_in), .X(a9));
  sg13g2_buf_1 aload9 (.A(a9), .X(a9_out));
  // victim v10: r_sdfrbpq.RESET_B; aggressor a10 beside it
  sg13g2_inv_1 vdrv10 (.A(v10_in), .Y(v10));
  sg13g2_buf_4 adrv10 (.A(a10_in), .X(a10));
  sg13g2_buf_1 aload10 (.A(a10), .X(a10_out));
  sg13g2_sdfrbpq_1 r_sdfrbpq (.D(v8), .CLK(v9), .RESET_B(v10), .SCD(scd), .SCE(sce), .Q(q_sdfrbpq));

  // victim v11: r_sdfbbp.D; aggressor a11 beside it
  sg13g2_inv_1 vdrv11 (.A(v11_in), .Y(v11));
  sg13g2_buf_4 adrv11 (.A(a11_in), .X(a11));
  sg13g2_buf_1 aload11 (.A(a11), .X(a11_out));
  // victim v12: r_sdfbbp.CLK; aggressor a12 beside it
  sg13g2_inv_1 vdrv12 (.A(v12_in), .Y(v12));
  sg13g2_buf_4 adrv12 (.A(a12_in), .X(a12));
  sg13g2_buf_1 aload12 (.A(a12), .X(a12_out));
  // victim v13: r_sdfbbp.RESET_B; aggressor a13 beside it
  sg13g2_inv_1 vdrv13 (.A(v13_in), .Y(v13));
  sg13g2_buf_4 adrv13 (.A(a13_in), .X(a13));
  sg13g2_buf_1 aload13 (.A(a13), .X(a13_out));
  sg13g2_sdfbbp_1 r_sdfbbp (.D(v11), .CLK(v12), .RESET_B(v13), .SCD(scd), .SCE(sce), .SET_B(set_n), .Q(q_sdfbbp), .Q_N(qn_sdfbbp));

  // victim v14: r_lgcp.GATE; aggressor a14 beside it
  sg13g2_inv_1 vdrv14 (.A(v14_in), .Y(v14));
  sg13g2_buf_4 adrv14 (.A(a14_in), .X(a14));
  sg13g2_buf_1 aload14 (.A(a14), .X(a14_out));
  // victim v15: r_lgcp.CLK; aggressor a15 beside it
  sg13g2_inv_1 vdrv15 (.A(v15_in), .Y(v15));
  sg13g2_buf_4 adrv15 (.A(a15_in), .X(a15));
  sg13g2_buf_1 aload15 (.A(a15), .X(a15_out));
  sg13g2_lgcp_1 r_lgcp (.GATE(v14), .CLK(v15), .GCLK(gclk));

endmodule
