module xtalk_lines (a0_in,
    a0_out,
    a10_in,
    a10_out,
    a11_in,
    a11_out,
    a12_in,
    a12_out,
    a13_in,
    a13_out,
    a14_in,
    a14_out,
    a15_in,
    a15_out,
    a1_in,
    a1_out,
    a2_in,
    a2_out,
    a3_in,
    a3_out,
    a4_in,
    a4_out,
    a5_in,
    a5_out,
    a6_in,
    a6_out,
    a7_in,
    a7_out,
    a8_in,
    a8_out,
    a9_in,
    a9_out,
    gclk,
    q_dfrbp,
    q_dlhq,
    q_dllrq,
    q_sdfbbp,
    q_sdfrbpq,
    qn_dfrbp,
    qn_sdfbbp,
    scd,
    sce,
    set_n,
    v0_in,
    v10_in,
    v11_in,
    v12_in,
    v13_in,
    v14_in,
    v15_in,
    v1_in,
    v2_in,
    v3_in,
    v4_in,
    v5_in,
    v6_in,
    v7_in,
    v8_in,
    v9_in);
 input a0_in;
 output a0_out;
 input a10_in;
 output a10_out;
 input a11_in;
 output a11_out;
 input a12_in;
 output a12_out;
 input a13_in;
 output a13_out;
 input a14_in;
 output a14_out;
 input a15_in;
 output a15_out;
 input a1_in;
 output a1_out;
 input a2_in;
 output a2_out;
 input a3_in;
 output a3_out;
 input a4_in;
 output a4_out;
 input a5_in;
 output a5_out;
 input a6_in;
 output a6_out;
 input a7_in;
 output a7_out;
 input a8_in;
 output a8_out;
 input a9_in;
 output a9_out;
 output gclk;
 output q_dfrbp;
 output q_dlhq;
 output q_dllrq;
 output q_sdfbbp;
 output q_sdfrbpq;
 output qn_dfrbp;
 output qn_sdfbbp;
 input scd;
 input sce;
 input set_n;
 input v0_in;
 input v10_in;
 input v11_in;
 input v12_in;
 input v13_in;
 input v14_in;
 input v15_in;
 input v1_in;
 input v2_in;
 input v3_in;
 input v4_in;
 input v5_in;
 input v6_in;
 input v7_in;
 input v8_in;
 input v9_in;

 wire a0;
 wire a1;
 wire a10;
 wire a11;
 wire a12;
 wire a13;
 wire a14;
 wire a15;
 wire a2;
 wire a3;
 wire a4;
 wire a5;
 wire a6;
 wire a7;
 wire a8;
 wire a9;
 wire v0;
 wire v1;
 wire v10;
 wire v11;
 wire v12;
 wire v13;
 wire v14;
 wire v15;
 wire v2;
 wire v3;
 wire v4;
 wire v5;
 wire v6;
 wire v7;
 wire v8;
 wire v9;

 sg13g2_buf_4 adrv0 (.X(a0),
    .A(a0_in));
 sg13g2_buf_4 adrv1 (.X(a1),
    .A(a1_in));
 sg13g2_buf_4 adrv10 (.X(a10),
    .A(a10_in));
 sg13g2_buf_4 adrv11 (.X(a11),
    .A(a11_in));
 sg13g2_buf_4 adrv12 (.X(a12),
    .A(a12_in));
 sg13g2_buf_4 adrv13 (.X(a13),
    .A(a13_in));
 sg13g2_buf_4 adrv14 (.X(a14),
    .A(a14_in));
 sg13g2_buf_4 adrv15 (.X(a15),
    .A(a15_in));
 sg13g2_buf_4 adrv2 (.X(a2),
    .A(a2_in));
 sg13g2_buf_4 adrv3 (.X(a3),
    .A(a3_in));
 sg13g2_buf_4 adrv4 (.X(a4),
    .A(a4_in));
 sg13g2_buf_4 adrv5 (.X(a5),
    .A(a5_in));
 sg13g2_buf_4 adrv6 (.X(a6),
    .A(a6_in));
 sg13g2_buf_4 adrv7 (.X(a7),
    .A(a7_in));
 sg13g2_buf_4 adrv8 (.X(a8),
    .A(a8_in));
 sg13g2_buf_4 adrv9 (.X(a9),
    .A(a9_in));
 sg13g2_buf_1 aload0 (.A(a0),
    .X(a0_out));
 sg13g2_buf_1 aload1 (.A(a1),
    .X(a1_out));
 sg13g2_buf_1 aload10 (.A(a10),
    .X(a10_out));
 sg13g2_buf_1 aload11 (.A(a11),
    .X(a11_out));
 sg13g2_buf_1 aload12 (.A(a12),
    .X(a12_out));
 sg13g2_buf_1 aload13 (.A(a13),
    .X(a13_out));
 sg13g2_buf_1 aload14 (.A(a14),
    .X(a14_out));
 sg13g2_buf_1 aload15 (.A(a15),
    .X(a15_out));
 sg13g2_buf_1 aload2 (.A(a2),
    .X(a2_out));
 sg13g2_buf_1 aload3 (.A(a3),
    .X(a3_out));
 sg13g2_buf_1 aload4 (.A(a4),
    .X(a4_out));
 sg13g2_buf_1 aload5 (.A(a5),
    .X(a5_out));
 sg13g2_buf_1 aload6 (.A(a6),
    .X(a6_out));
 sg13g2_buf_1 aload7 (.A(a7),
    .X(a7_out));
 sg13g2_buf_1 aload8 (.A(a8),
    .X(a8_out));
 sg13g2_buf_1 aload9 (.A(a9),
    .X(a9_out));
 sg13g2_dfrbp_2 r_dfrbp (.RESET_B(v7),
    .D(v5),
    .Q(q_dfrbp),
    .Q_N(qn_dfrbp),
    .CLK(v6));
 sg13g2_dlhq_1 r_dlhq (.D(v1),
    .GATE(v0),
    .Q(q_dlhq));
 sg13g2_dllrq_1 r_dllrq (.D(v2),
    .GATE_N(v3),
    .RESET_B(v4),
    .Q(q_dllrq));
 sg13g2_lgcp_1 r_lgcp (.GATE(v14),
    .CLK(v15),
    .GCLK(gclk));
 sg13g2_sdfbbp_1 r_sdfbbp (.Q(q_sdfbbp),
    .Q_N(qn_sdfbbp),
    .RESET_B(v13),
    .SET_B(set_n),
    .D(v11),
    .SCE(sce),
    .SCD(scd),
    .CLK(v12));
 sg13g2_sdfrbpq_1 r_sdfrbpq (.Q(q_sdfrbpq),
    .CLK(v9),
    .RESET_B(v10),
    .SCD(scd),
    .D(v8),
    .SCE(sce));
 sg13g2_inv_1 vdrv0 (.Y(v0),
    .A(v0_in));
 sg13g2_inv_1 vdrv1 (.Y(v1),
    .A(v1_in));
 sg13g2_inv_1 vdrv10 (.Y(v10),
    .A(v10_in));
 sg13g2_inv_1 vdrv11 (.Y(v11),
    .A(v11_in));
 sg13g2_inv_1 vdrv12 (.Y(v12),
    .A(v12_in));
 sg13g2_inv_1 vdrv13 (.Y(v13),
    .A(v13_in));
 sg13g2_inv_1 vdrv14 (.Y(v14),
    .A(v14_in));
 sg13g2_inv_1 vdrv15 (.Y(v15),
    .A(v15_in));
 sg13g2_inv_1 vdrv2 (.Y(v2),
    .A(v2_in));
 sg13g2_inv_1 vdrv3 (.Y(v3),
    .A(v3_in));
 sg13g2_inv_1 vdrv4 (.Y(v4),
    .A(v4_in));
 sg13g2_inv_1 vdrv5 (.Y(v5),
    .A(v5_in));
 sg13g2_inv_1 vdrv6 (.Y(v6),
    .A(v6_in));
 sg13g2_inv_1 vdrv7 (.Y(v7),
    .A(v7_in));
 sg13g2_inv_1 vdrv8 (.Y(v8),
    .A(v8_in));
 sg13g2_inv_1 vdrv9 (.Y(v9),
    .A(v9_in));
endmodule
