# Extracted layout views against the plain netlists and the kit's tables

Written by `wunoise views` from `out/` (plain view: the kit's schematic netlists) and `out/extracted/` (magic-extracted, netgen-LVS-checked layout netlists with every parasitic capacitance), both at typ (mos_tt, the shipped typ header's 1.2 V, 25 C). Every number is our own ngspice runs; the kit's tables are read for comparison only.

## Extraction and LVS per cell (`wunoise extract`)

magic 8.3 (`wunoise/tools/tcl/extract_cell.tcl`, the kit's magicrc, C only), netgen LVS against the kit's netlist with the kit's setup (W/L checked). `extract_s`: magic and netgen wall time when the cache entry was made. Parallel fingers are merged for the graph analysis (`merged_devices`).

| cell | lvs | extract_s | kit_devices | extracted_devices | merged_devices | capacitors | total_c_ff |
|---|---|---|---|---|---|---|---|
| sg13g2_dlhq_1 | Circuits match uniquely. | 0.95 | 18 | 18 | 18 | 56 | 9.356 |
| sg13g2_dllrq_1 | Circuits match uniquely. | 0.99 | 20 | 20 | 20 | 53 | 7.581 |
| sg13g2_dfrbp_2 | Circuits match uniquely. | 0.95 | 34 | 38 | 34 | 85 | 17.721 |
| sg13g2_sdfrbpq_1 | Circuits match uniquely. | 1.01 | 42 | 42 | 42 | 110 | 20.118 |
| sg13g2_sdfbbp_1 | Circuits match uniquely. | 1.01 | 48 | 48 | 48 | 138 | 21.73 |
| sg13g2_lgcp_1 | Circuits match uniquely. | 0.93 | 20 | 20 | 20 | 49 | 7.258 |
| sg13g2_inv_1 | Circuits match uniquely. | 1.0 | 2 | 2 | 2 | 6 | 0.893 |

## Delay tables: plain, extracted and the kit

Every point of the 7x7 cell_rise/cell_fall and transition tables of every arc; err = (ours - kit) / kit and (extracted - plain) / plain, in %. Median of |err|, worst signed.

Over all cell_rise/cell_fall points of the cells characterised in both views (sg13g2_dlhq_1, sg13g2_dllrq_1, sg13g2_dfrbp_2, sg13g2_sdfrbpq_1, sg13g2_sdfbbp_1, sg13g2_lgcp_1): median |plain - kit| 2.8 %, median |extracted - kit| 8.8 %, median |extracted - plain| 12.0 %. **The kit's tables match the plain view**: measured as the smaller median |ours - kit| of the two views over the same points, cell by cell below.

Mission bound, extracted against the kit's tables, median within 10 % (cell_rise/cell_fall per cell): sg13g2_dlhq_1 12.2 %, sg13g2_dllrq_1 8.7 %, sg13g2_dfrbp_2 7.8 %, sg13g2_sdfrbpq_1 8.9 %, sg13g2_sdfbbp_1 9.6 %, sg13g2_lgcp_1 2.2 %. Not met on every cell: UNMET.md.

| cell | plain_vs_kit median abs % | plain_vs_kit worst % | ext_vs_kit median abs % | ext_vs_kit worst % | ext_vs_plain median abs % | ext_vs_plain worst % | points |
|---|---|---|---|---|---|---|---|
| sg13g2_dlhq_1 | 2.4 | -8.1 | 12.2 | 30.4 | 15.9 | 36.7 | 196 |
| sg13g2_dllrq_1 | 2.0 | -8.4 | 8.7 | 22.7 | 10.6 | 29.5 | 294 |
| sg13g2_dfrbp_2 | 2.8 | -10.8 | 7.8 | 22.1 | 11.5 | 29.1 | 294 |
| sg13g2_sdfrbpq_1 | 3.0 | -9.4 | 8.9 | 20.4 | 12.4 | 30.5 | 343 |
| sg13g2_sdfbbp_1 | 3.5 | -9.9 | 9.6 | 22.2 | 13.7 | 30.3 | 588 |
| sg13g2_lgcp_1 | 1.4 | 6.2 | 2.2 | 13.0 | 2.6 | 9.2 | 98 |

![timing](figures/views_timing.png)

Per arc and table:

| cell | arc | table | plain_vs_kit median abs % | plain_vs_kit worst % | ext_vs_kit median abs % | ext_vs_kit worst % | ext_vs_plain median abs % | ext_vs_plain worst % | points |
|---|---|---|---|---|---|---|---|---|---|
| sg13g2_dlhq_1 | D->Q combinational | cell_rise | 2.0 | -5.8 | 11.3 | 20.9 | 13.6 | 28.1 | 49 |
| sg13g2_dlhq_1 | D->Q combinational | cell_fall | 3.8 | -8.1 | 10.1 | 17.9 | 14.7 | 28.4 | 49 |
| sg13g2_dlhq_1 | D->Q combinational | rise_transition | 0.7 | -6.1 | 0.8 | 21.5 | 1.1 | 28.8 | 49 |
| sg13g2_dlhq_1 | D->Q combinational | fall_transition | 0.4 | -10.3 | 1.0 | 18.1 | 1.3 | 31.6 | 49 |
| sg13g2_dlhq_1 | GATE->Q rising_edge | cell_rise | 1.3 | -4.3 | 14.4 | 30.4 | 16.3 | 32.5 | 49 |
| sg13g2_dlhq_1 | GATE->Q rising_edge | cell_fall | 2.4 | -6.6 | 16.4 | 29.8 | 20.3 | 36.7 | 49 |
| sg13g2_dlhq_1 | GATE->Q rising_edge | rise_transition | 0.7 | -5.6 | 0.6 | 23.5 | 1.1 | 28.7 | 49 |
| sg13g2_dlhq_1 | GATE->Q rising_edge | fall_transition | 0.4 | -6.2 | 1.0 | 21.4 | 1.3 | 29.4 | 49 |
| sg13g2_dllrq_1 | D->Q combinational | cell_rise | 1.4 | -3.9 | 9.8 | 18.3 | 11.5 | 21.2 | 49 |
| sg13g2_dllrq_1 | D->Q combinational | cell_fall | 2.9 | -5.5 | 9.6 | 16.2 | 13.4 | 22.0 | 49 |
| sg13g2_dllrq_1 | D->Q combinational | rise_transition | 1.2 | -8.9 | 0.9 | 15.4 | 1.3 | 26.5 | 49 |
| sg13g2_dllrq_1 | D->Q combinational | fall_transition | 1.2 | -7.3 | 0.7 | 17.4 | 1.4 | 26.4 | 49 |
| sg13g2_dllrq_1 | GATE_N->Q falling_edge | cell_rise | 3.2 | -6.2 | 12.3 | 22.7 | 15.7 | 29.5 | 49 |
| sg13g2_dllrq_1 | GATE_N->Q falling_edge | cell_fall | 1.7 | -5.1 | 11.1 | 21.2 | 13.3 | 25.4 | 49 |
| sg13g2_dllrq_1 | GATE_N->Q falling_edge | rise_transition | 1.2 | -6.7 | 0.6 | 17.6 | 1.3 | 26.1 | 49 |
| sg13g2_dllrq_1 | GATE_N->Q falling_edge | fall_transition | 1.2 | -8.5 | 0.7 | 17.2 | 1.4 | 25.6 | 49 |
| sg13g2_dllrq_1 | RESET_B->Q clear | cell_fall | 0.8 | -6.7 | 6.7 | 15.4 | 7.2 | 19.3 | 49 |
| sg13g2_dllrq_1 | RESET_B->Q clear | fall_transition | 1.1 | -9.8 | 0.9 | 21.6 | 2.2 | 22.8 | 49 |
| sg13g2_dllrq_1 | RESET_B->Q preset | cell_rise | 1.9 | -8.4 | 3.8 | 15.6 | 6.7 | 20.7 | 49 |
| sg13g2_dllrq_1 | RESET_B->Q preset | rise_transition | 1.1 | -13.2 | 0.5 | 15.1 | 1.3 | 26.4 | 49 |
| sg13g2_dfrbp_2 | CLK->Q rising_edge | cell_rise | 1.2 | -9.5 | 9.2 | 14.8 | 11.3 | 20.1 | 49 |
| sg13g2_dfrbp_2 | CLK->Q rising_edge | cell_fall | 2.8 | -10.5 | 11.4 | 17.2 | 15.2 | 27.7 | 49 |
| sg13g2_dfrbp_2 | CLK->Q rising_edge | rise_transition | 1.8 | -12.2 | 1.0 | 13.1 | 1.2 | 28.7 | 49 |
| sg13g2_dfrbp_2 | CLK->Q rising_edge | fall_transition | 2.4 | -12.8 | 1.2 | 13.4 | 1.6 | 29.6 | 49 |
| sg13g2_dfrbp_2 | RESET_B->Q clear | cell_fall | 2.2 | -5.8 | 8.6 | 22.1 | 11.0 | 18.4 | 49 |
| sg13g2_dfrbp_2 | RESET_B->Q clear | fall_transition | 2.2 | 4.0 | 1.4 | 30.1 | 1.6 | 25.2 | 49 |
| sg13g2_dfrbp_2 | CLK->Q_N rising_edge | cell_rise | 3.8 | -10.8 | 7.3 | 17.3 | 13.1 | 29.1 | 49 |
| sg13g2_dfrbp_2 | CLK->Q_N rising_edge | cell_fall | 4.2 | -9.7 | 5.2 | 12.5 | 11.4 | 18.1 | 49 |
| sg13g2_dfrbp_2 | CLK->Q_N rising_edge | rise_transition | 1.6 | -10.8 | 0.8 | 14.9 | 2.1 | 27.7 | 49 |
| sg13g2_dfrbp_2 | CLK->Q_N rising_edge | fall_transition | 3.1 | -10.1 | 2.4 | 10.8 | 5.6 | 23.1 | 49 |
| sg13g2_dfrbp_2 | RESET_B->Q_N preset | cell_rise | 2.6 | -8.9 | 6.3 | 16.7 | 9.6 | 21.4 | 49 |
| sg13g2_dfrbp_2 | RESET_B->Q_N preset | rise_transition | 1.8 | 35.5 | 4.4 | 64.2 | 2.5 | 22.8 | 49 |
| sg13g2_sdfrbpq_1 | CLK->Q rising_edge when SCE | cell_rise | 2.2 | -7.0 | 8.9 | 16.9 | 11.8 | 24.5 | 49 |
| sg13g2_sdfrbpq_1 | CLK->Q rising_edge when SCE | cell_fall | 3.5 | -8.2 | 11.3 | 20.4 | 16.0 | 30.5 | 49 |
| sg13g2_sdfrbpq_1 | CLK->Q rising_edge when SCE | rise_transition | 1.0 | -4.4 | 0.9 | 15.9 | 1.1 | 21.2 | 49 |
| sg13g2_sdfrbpq_1 | CLK->Q rising_edge when SCE | fall_transition | 1.5 | -5.5 | 1.1 | 10.9 | 1.4 | 17.1 | 49 |
| sg13g2_sdfrbpq_1 | CLK->Q rising_edge when !SCE | cell_rise | 2.2 | -6.9 | 8.9 | 16.9 | 11.7 | 24.4 | 49 |
| sg13g2_sdfrbpq_1 | CLK->Q rising_edge when !SCE | cell_fall | 3.5 | -8.2 | 11.3 | 20.4 | 16.0 | 30.5 | 49 |
| sg13g2_sdfrbpq_1 | CLK->Q rising_edge when !SCE | rise_transition | 0.7 | -3.7 | 0.9 | 16.1 | 1.1 | 20.2 | 49 |
| sg13g2_sdfrbpq_1 | CLK->Q rising_edge when !SCE | fall_transition | 1.5 | -5.4 | 1.1 | 11.0 | 1.4 | 17.1 | 49 |
| sg13g2_sdfrbpq_1 | CLK->Q rising_edge | cell_rise | 2.2 | -6.9 | 8.9 | 16.9 | 11.7 | 24.4 | 49 |
| sg13g2_sdfrbpq_1 | CLK->Q rising_edge | cell_fall | 3.5 | -8.2 | 11.3 | 20.4 | 16.0 | 30.5 | 49 |
| sg13g2_sdfrbpq_1 | CLK->Q rising_edge | rise_transition | 0.7 | -3.7 | 0.9 | 16.1 | 1.1 | 20.2 | 49 |
| sg13g2_sdfrbpq_1 | CLK->Q rising_edge | fall_transition | 1.5 | -5.4 | 1.1 | 11.0 | 1.4 | 17.1 | 49 |
| sg13g2_sdfrbpq_1 | RESET_B->Q clear | cell_fall | 2.9 | -9.4 | 2.7 | 9.8 | 7.5 | 14.9 | 49 |
| sg13g2_sdfrbpq_1 | RESET_B->Q clear | fall_transition | 1.5 | -15.6 | 1.3 | 16.1 | 2.5 | 18.5 | 49 |
| sg13g2_sdfbbp_1 | CLK->Q rising_edge when SCE | cell_rise | 3.6 | -7.9 | 12.1 | 17.2 | 16.6 | 25.3 | 49 |
| sg13g2_sdfbbp_1 | CLK->Q rising_edge when SCE | cell_fall | 2.7 | -6.7 | 13.5 | 19.8 | 16.7 | 26.5 | 49 |
| sg13g2_sdfbbp_1 | CLK->Q rising_edge when SCE | rise_transition | 0.8 | -6.5 | 0.5 | 17.5 | 0.8 | 25.6 | 49 |
| sg13g2_sdfbbp_1 | CLK->Q rising_edge when SCE | fall_transition | 1.0 | -5.3 | 0.7 | 16.0 | 0.9 | 22.2 | 49 |
| sg13g2_sdfbbp_1 | CLK->Q rising_edge | cell_rise | 3.6 | -7.9 | 12.1 | 17.2 | 16.6 | 25.3 | 49 |
| sg13g2_sdfbbp_1 | CLK->Q rising_edge | cell_fall | 2.7 | -6.7 | 13.5 | 19.8 | 16.7 | 26.5 | 49 |
| sg13g2_sdfbbp_1 | CLK->Q rising_edge | rise_transition | 0.8 | -6.5 | 0.5 | 17.5 | 0.8 | 25.6 | 49 |
| sg13g2_sdfbbp_1 | CLK->Q rising_edge | fall_transition | 1.0 | -5.3 | 0.7 | 16.0 | 0.9 | 22.1 | 49 |
| sg13g2_sdfbbp_1 | RESET_B->Q clear | cell_fall | 3.6 | -8.1 | 7.8 | 12.9 | 12.4 | 20.5 | 49 |
| sg13g2_sdfbbp_1 | RESET_B->Q clear | fall_transition | 1.0 | -6.0 | 0.7 | 17.0 | 0.9 | 23.2 | 49 |
| sg13g2_sdfbbp_1 | SET_B->Q preset | cell_rise | 1.5 | -7.3 | 6.2 | 14.4 | 7.1 | 17.1 | 49 |
| sg13g2_sdfbbp_1 | SET_B->Q preset | rise_transition | 0.8 | -10.0 | 0.5 | 16.4 | 0.8 | 22.5 | 49 |
| sg13g2_sdfbbp_1 | CLK->Q_N rising_edge when SCE | cell_rise | 3.3 | -7.4 | 11.2 | 22.2 | 15.5 | 30.3 | 49 |
| sg13g2_sdfbbp_1 | CLK->Q_N rising_edge when SCE | cell_fall | 5.5 | -9.2 | 11.0 | 17.9 | 18.1 | 28.7 | 49 |
| sg13g2_sdfbbp_1 | CLK->Q_N rising_edge when SCE | rise_transition | 1.2 | -5.5 | 1.1 | 17.5 | 1.9 | 23.5 | 49 |
| sg13g2_sdfbbp_1 | CLK->Q_N rising_edge when SCE | fall_transition | 1.7 | -3.4 | 2.1 | 19.1 | 3.8 | 23.3 | 49 |
| sg13g2_sdfbbp_1 | CLK->Q_N rising_edge | cell_rise | 3.3 | -7.4 | 11.2 | 22.2 | 15.5 | 30.3 | 49 |
| sg13g2_sdfbbp_1 | CLK->Q_N rising_edge | cell_fall | 5.5 | -9.2 | 11.0 | 17.9 | 18.1 | 28.7 | 49 |
| sg13g2_sdfbbp_1 | CLK->Q_N rising_edge | rise_transition | 1.2 | -5.5 | 1.1 | 17.5 | 1.9 | 23.5 | 49 |
| sg13g2_sdfbbp_1 | CLK->Q_N rising_edge | fall_transition | 1.7 | -3.4 | 2.1 | 19.1 | 3.8 | 23.3 | 49 |
| sg13g2_sdfbbp_1 | RESET_B->Q_N preset | cell_rise | 5.0 | -9.9 | 5.9 | 14.3 | 11.5 | 24.3 | 49 |
| sg13g2_sdfbbp_1 | RESET_B->Q_N preset | rise_transition | 1.3 | -3.7 | 1.0 | 18.0 | 2.1 | 20.1 | 49 |
| sg13g2_sdfbbp_1 | SET_B->Q_N clear | cell_fall | 2.3 | -8.4 | 4.1 | 15.6 | 7.4 | 20.5 | 49 |
| sg13g2_sdfbbp_1 | SET_B->Q_N clear | fall_transition | 1.7 | -11.0 | 1.2 | 19.4 | 2.5 | 21.9 | 49 |
| sg13g2_lgcp_1 | CLK->GCLK combinational | cell_rise | 1.4 | 6.2 | 1.8 | 13.0 | 2.6 | 9.2 | 49 |
| sg13g2_lgcp_1 | CLK->GCLK combinational | cell_fall | 1.0 | 4.3 | 2.4 | 9.4 | 2.6 | 8.1 | 49 |
| sg13g2_lgcp_1 | CLK->GCLK combinational | rise_transition | 0.6 | -7.3 | 0.3 | 15.1 | 0.9 | 16.0 | 49 |
| sg13g2_lgcp_1 | CLK->GCLK combinational | fall_transition | 1.1 | -10.8 | 0.6 | 13.3 | 0.9 | 14.3 | 49 |

## Immunity curves, plain against extracted

Each plain curve point (bisected critical height per width) against the extracted curve of the same pin and state, interpolated linearly in log(width) between the extracted grid's widths (the grids differ: each comes from its view's slowest edge). change = (extracted - plain) / plain.

Over 221 points finite in both views: median |change| 3.47 %, worst +14.85 %.

| cell | pin | polarity | points | both finite | median abs change % | worst change % | immune in one view only |
|---|---|---|---|---|---|---|---|
| sg13g2_dlhq_1 | D | low | 10 | 0 |  |  | 0 |
| sg13g2_dlhq_1 | D | high | 10 | 0 |  |  | 0 |
| sg13g2_dlhq_1 | GATE | low | 36 | 15 | 4.51 | 13.27 | 4 |
| sg13g2_dlhq_1 | D | below_low | 10 | 0 |  |  | 0 |
| sg13g2_dlhq_1 | D | above_high | 10 | 0 |  |  | 0 |
| sg13g2_dlhq_1 | GATE | below_low | 20 | 0 |  |  | 0 |
| sg13g2_dllrq_1 | D | low | 10 | 0 |  |  | 0 |
| sg13g2_dllrq_1 | D | high | 10 | 0 |  |  | 0 |
| sg13g2_dllrq_1 | GATE_N | high | 34 | 16 | 4.38 | 13.22 | 2 |
| sg13g2_dllrq_1 | RESET_B | high | 30 | 8 | 2.4 | 5.21 | 0 |
| sg13g2_dllrq_1 | D | below_low | 10 | 0 |  |  | 0 |
| sg13g2_dllrq_1 | D | above_high | 10 | 0 |  |  | 0 |
| sg13g2_dllrq_1 | GATE_N | above_high | 20 | 0 |  |  | 0 |
| sg13g2_dllrq_1 | RESET_B | above_high | 20 | 0 |  |  | 0 |
| sg13g2_dfrbp_2 | CLK | low | 34 | 17 | 5.21 | 10.98 | 1 |
| sg13g2_dfrbp_2 | CLK | high | 44 | 24 | 2.45 | 14.85 | 4 |
| sg13g2_dfrbp_2 | D | low | 20 | 0 |  |  | 0 |
| sg13g2_dfrbp_2 | D | high | 20 | 0 |  |  | 0 |
| sg13g2_dfrbp_2 | RESET_B | high | 72 | 16 | 3.76 | 8.75 | 2 |
| sg13g2_dfrbp_2 | CLK | below_low | 20 | 0 |  |  | 0 |
| sg13g2_dfrbp_2 | CLK | above_high | 20 | 0 |  |  | 0 |
| sg13g2_dfrbp_2 | D | below_low | 20 | 0 |  |  | 0 |
| sg13g2_dfrbp_2 | D | above_high | 20 | 0 |  |  | 0 |
| sg13g2_dfrbp_2 | RESET_B | above_high | 40 | 0 |  |  | 0 |
| sg13g2_sdfrbpq_1 | CLK | low | 30 | 16 | 3.58 | 10.19 | 2 |
| sg13g2_sdfrbpq_1 | CLK | high | 34 | 16 | 4.55 | 13.78 | 3 |
| sg13g2_sdfrbpq_1 | D | low | 26 | 0 |  |  | 0 |
| sg13g2_sdfrbpq_1 | D | high | 20 | 0 |  |  | 0 |
| sg13g2_sdfrbpq_1 | RESET_B | high | 64 | 16 | 2.17 | 4.61 | 0 |
| sg13g2_sdfrbpq_1 | SCD | low | 26 | 0 |  |  | 0 |
| sg13g2_sdfrbpq_1 | SCD | high | 20 | 0 |  |  | 0 |
| sg13g2_sdfrbpq_1 | SCE | low | 40 | 0 |  |  | 0 |
| sg13g2_sdfrbpq_1 | CLK | below_low | 20 | 0 |  |  | 0 |
| sg13g2_sdfrbpq_1 | CLK | above_high | 20 | 0 |  |  | 0 |
| sg13g2_sdfrbpq_1 | D | below_low | 20 | 0 |  |  | 0 |
| sg13g2_sdfrbpq_1 | D | above_high | 20 | 0 |  |  | 0 |
| sg13g2_sdfrbpq_1 | RESET_B | above_high | 40 | 0 |  |  | 0 |
| sg13g2_sdfrbpq_1 | SCD | below_low | 20 | 0 |  |  | 0 |
| sg13g2_sdfrbpq_1 | SCD | above_high | 20 | 0 |  |  | 0 |
| sg13g2_sdfrbpq_1 | SCE | below_low | 40 | 0 |  |  | 0 |
| sg13g2_sdfbbp_1 | CLK | low | 34 | 14 | 5.87 | 12.9 | 4 |
| sg13g2_sdfbbp_1 | CLK | high | 36 | 13 | 6.7 | 13.52 | 7 |
| sg13g2_sdfbbp_1 | D | low | 18 | 0 |  |  | 0 |
| sg13g2_sdfbbp_1 | D | high | 18 | 0 |  |  | 0 |
| sg13g2_sdfbbp_1 | RESET_B | high | 52 | 12 | 4.94 | 9.61 | 0 |
| sg13g2_sdfbbp_1 | SCD | low | 18 | 0 |  |  | 0 |
| sg13g2_sdfbbp_1 | SCD | high | 18 | 0 |  |  | 0 |
| sg13g2_sdfbbp_1 | SCE | low | 36 | 0 |  |  | 0 |
| sg13g2_sdfbbp_1 | SET_B | high | 64 | 12 | 3.7 | 8.18 | 3 |
| sg13g2_sdfbbp_1 | CLK | below_low | 18 | 0 |  |  | 0 |
| sg13g2_sdfbbp_1 | CLK | above_high | 18 | 0 |  |  | 0 |
| sg13g2_sdfbbp_1 | D | below_low | 18 | 0 |  |  | 0 |
| sg13g2_sdfbbp_1 | D | above_high | 18 | 0 |  |  | 0 |
| sg13g2_sdfbbp_1 | RESET_B | above_high | 36 | 0 |  |  | 0 |
| sg13g2_sdfbbp_1 | SCD | below_low | 18 | 0 |  |  | 0 |
| sg13g2_sdfbbp_1 | SCD | above_high | 18 | 0 |  |  | 0 |
| sg13g2_sdfbbp_1 | SCE | below_low | 36 | 0 |  |  | 0 |
| sg13g2_sdfbbp_1 | SET_B | above_high | 36 | 0 |  |  | 0 |
| sg13g2_lgcp_1 | CLK | low | 32 | 9 | 1.23 | 3.09 | 0 |
| sg13g2_lgcp_1 | CLK | high | 34 | 17 | 2.02 | 11.1 | 2 |
| sg13g2_lgcp_1 | GATE | low | 20 | 0 |  |  | 0 |
| sg13g2_lgcp_1 | GATE | high | 20 | 0 |  |  | 0 |
| sg13g2_lgcp_1 | CLK | below_low | 20 | 0 |  |  | 0 |
| sg13g2_lgcp_1 | CLK | above_high | 20 | 0 |  |  | 0 |
| sg13g2_lgcp_1 | GATE | below_low | 20 | 0 |  |  | 0 |
| sg13g2_lgcp_1 | GATE | above_high | 20 | 0 |  |  | 0 |

![sg13g2_dlhq_1](figures/views_curves_sg13g2_dlhq_1.png)

![sg13g2_dllrq_1](figures/views_curves_sg13g2_dllrq_1.png)

![sg13g2_dfrbp_2](figures/views_curves_sg13g2_dfrbp_2.png)

![sg13g2_sdfrbpq_1](figures/views_curves_sg13g2_sdfrbpq_1.png)

![sg13g2_sdfbbp_1](figures/views_curves_sg13g2_sdfbbp_1.png)

![sg13g2_lgcp_1](figures/views_curves_sg13g2_lgcp_1.png)

## Screening rules in both views

Per cell and rule over every pin, state and evaluation shape: shapes per pin-state, true violations, %con = 100 (flagged - true) / true, and true violations the rule missed.

| cell | rule | plain shapes | plain true_viol | plain con_pct | plain missed | extracted shapes | extracted true_viol | extracted con_pct | extracted missed |
|---|---|---|---|---|---|---|---|---|---|
| sg13g2_dlhq_1 | dc_nm | 400 | 249 | 343.0 | 0 | 400 | 242 | 355.8 | 0 |
| sg13g2_dlhq_1 | dynamic_nm | 400 | 249 | 263.9 | 0 | 400 | 242 | 252.1 | 0 |
| sg13g2_dlhq_1 | keeper_nm | 400 | 249 | 263.9 | 0 | 400 | 242 | 252.1 | 0 |
| sg13g2_dlhq_1 | table_nm | 400 | 249 | 10.0 | 6 | 400 | 242 | 7.0 | 4 |
| sg13g2_dllrq_1 | dc_nm | 400 | 347 | 372.3 | 0 | 400 | 335 | 389.3 | 0 |
| sg13g2_dllrq_1 | dynamic_nm | 400 | 347 | 235.2 | 0 | 400 | 335 | 227.2 | 0 |
| sg13g2_dllrq_1 | keeper_nm | 400 | 347 | 235.2 | 0 | 400 | 335 | 227.2 | 0 |
| sg13g2_dllrq_1 | table_nm | 400 | 347 | 16.4 | 5 | 400 | 335 | 12.5 | 6 |
| sg13g2_dfrbp_2 | dc_nm | 400 | 681 | 378.0 | 0 | 400 | 683 | 376.6 | 0 |
| sg13g2_dfrbp_2 | dynamic_nm | 400 | 681 | 226.3 | 0 | 400 | 683 | 219.6 | 0 |
| sg13g2_dfrbp_2 | keeper_nm | 400 | 681 | 217.3 | 0 | 400 | 683 | 211.1 | 0 |
| sg13g2_dfrbp_2 | table_nm | 400 | 681 | 20.6 | 4 | 400 | 683 | 19.9 | 6 |
| sg13g2_sdfrbpq_1 | dc_nm | 400 | 720 | 604.4 | 0 | 400 | 702 | 622.5 | 0 |
| sg13g2_sdfrbpq_1 | dynamic_nm | 400 | 720 | 401.2 | 0 | 400 | 702 | 385.8 | 0 |
| sg13g2_sdfrbpq_1 | keeper_nm | 400 | 720 | 399.7 | 0 | 400 | 702 | 384.2 | 0 |
| sg13g2_sdfrbpq_1 | table_nm | 400 | 720 | 7.9 | 5 | 400 | 702 | 5.6 | 6 |
| sg13g2_sdfbbp_1 | dc_nm | 400 | 969 | 536.1 | 0 | 400 | 910 | 577.4 | 0 |
| sg13g2_sdfbbp_1 | dynamic_nm | 400 | 969 | 356.6 | 0 | 400 | 910 | 331.3 | 0 |
| sg13g2_sdfbbp_1 | keeper_nm | 400 | 969 | 341.3 | 0 | 400 | 910 | 318.9 | 0 |
| sg13g2_sdfbbp_1 | table_nm | 400 | 969 | 21.2 | 6 | 400 | 910 | 14.5 | 4 |
| sg13g2_lgcp_1 | dc_nm | 400 | 356 | 484.6 | 0 | 400 | 350 | 494.6 | 0 |
| sg13g2_lgcp_1 | dynamic_nm | 400 | 356 | 346.6 | 0 | 400 | 350 | 336.6 | 0 |
| sg13g2_lgcp_1 | keeper_nm | 400 | 356 | 333.7 | 0 | 400 | 350 | 323.4 | 0 |
| sg13g2_lgcp_1 | table_nm | 400 | 356 | 15.4 | 4 | 400 | 350 | 21.7 | 4 |

## Checks in both views

| view | check-liberty | yosys+sta | playback | arc playback | noise playback worst abs err % (governing) | arc playback worst abs err % |
|---|---|---|---|---|---|---|
| plain | ok | ok | ok | ok | 1.03 | 0.83 |
| extracted | ok | ok | ok | ok | 0.99 | 0.84 |

## Ring periods: OpenSTA on each view's Liberty against ngspice of the ring in that view

`wunoise ro --lib` with each view's merged Liberty and our sg13g2_inv_1 characterised in the same view (extracted too); ngspice runs the ring with that view's subckts. Worst |err| 2.89 % (bound 10 %: met).

| ring | keeper | sta_period_ns_plain | spice_period_ns_plain | err_pct_plain | sta_period_ns_ext | spice_period_ns_ext | err_pct_ext | spice ext/plain |
|---|---|---|---|---|---|---|---|---|
| ring_dlhq | wunoise_sg13g2_typ | 1.01713 | 1.01672 | 0.04 | 1.31713 | 1.3179 | -0.058 | 1.2962 |
| ring_dllrq | wunoise_sg13g2_typ | 1.10162 | 1.10407 | -0.222 | 1.3538 | 1.36096 | -0.526 | 1.2327 |
| ring_lgcp | wunoise_sg13g2_typ | 0.32097 | 0.32914 | -2.484 | 0.36287 | 0.37368 | -2.892 | 1.1353 |
| ring_mixed | wunoise_sg13g2_typ | 0.86178 | 0.86685 | -0.586 | 1.08394 | 1.09051 | -0.602 | 1.258 |

## Keeper sweep in the extracted view (`wunoise keeper-sweep --view extracted`)

The keepers are what the graph analysis (`kit/topology.py`, `kit.variants.keeper_devices`) finds on the extracted netlist under magic's names; a keeper point scales every finger of them. Measured from the netlist each point ran (`out/extracted/keeper/<point>/netlist.spice`) against the extracted cell: the W and L factor of every keeper finger, and how many other devices changed W or L.

| cell | point | storage node | keeper fingers | fingers | devices | W factor | L factor | other devices changed |
|---|---|---|---|---|---|---|---|---|
| sg13g2_dlhq_1 | w0p5_l1 | a_626_193 | X0 X13 X14 X8 | 4 | 4 | 0.5-0.5 | 1-1 | 0 |
| sg13g2_dfrbp_2 | w0p5_l1 | a_1583_191 | X12 X24 X25 X7 | 4 | 4 | 0.5-0.5 | 1-1 | 0 |
| sg13g2_dfrbp_2 | w0p5_l1 | a_298_337 | X26 X31 X33 X4 X5 | 5 | 5 | 0.5-0.5 | 1-1 | 0 |
| sg13g2_dlhq_1 | w1_l1 | a_626_193 | X0 X13 X14 X8 | 4 | 4 | 1-1 | 1-1 | 0 |
| sg13g2_dfrbp_2 | w1_l1 | a_1583_191 | X12 X24 X25 X7 | 4 | 4 | 1-1 | 1-1 | 0 |
| sg13g2_dfrbp_2 | w1_l1 | a_298_337 | X26 X31 X33 X4 X5 | 5 | 5 | 1-1 | 1-1 | 0 |
| sg13g2_dlhq_1 | w2_l1 | a_626_193 | X0 X13 X14 X8 | 4 | 4 | 2-2 | 1-1 | 0 |
| sg13g2_dfrbp_2 | w2_l1 | a_1583_191 | X12 X24 X25 X7 | 4 | 4 | 2-2 | 1-1 | 0 |
| sg13g2_dfrbp_2 | w2_l1 | a_298_337 | X26 X31 X33 X4 X5 | 5 | 5 | 2-2 | 1-1 | 0 |

What the keeper does (each view's own sweep where it ran, same cells and points): clock-to-Q of our NLDM arc at the middle slew and load; true violations among the fixed shapes (drawn once from the w1_l1 curve, judged at every point); the lowest bisected critical height at the widest grid width w_ref over the swept states; the change of every critical height against w1_l1 where both are finite.

| view | cell | point | strength | clk-to-Q rise ps | clk-to-Q fall ps | true violations | shapes | lowest height at w_ref V | w_ref ns | height change vs w1_l1 median % | min % | max % | immune points | points |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| plain | sg13g2_dlhq_1 | w0p5_l1 | 0.5 | 403.4 | 371.9 | 71 | 400 | 0.7301 | 1.0 | -1.34 | -3.08 | -0.72 | 31 | 40 |
| plain | sg13g2_dlhq_1 | w1_l1 | 1.0 | 414.0 | 384.6 | 67 | 400 | 0.7354 | 1.0 | 0.0 | 0.0 | 0.0 | 31 | 40 |
| plain | sg13g2_dlhq_1 | w2_l1 | 2.0 | 434.7 | 409.2 | 59 | 400 | 0.7447 | 1.0 | 2.6 | 1.27 | 5.57 | 32 | 40 |
| plain | sg13g2_dfrbp_2 | w0p5_l1 | 0.5 | 499.1 | 429.8 | 194 | 1200 | 0.7594 | 1.0 | -2.08 | -6.91 | 6.83 | 101 | 120 |
| plain | sg13g2_dfrbp_2 | w1_l1 | 1.0 | 507.6 | 439.7 | 169 | 1200 | 0.7676 | 1.0 | 0.0 | 0.0 | 0.0 | 101 | 120 |
| plain | sg13g2_dfrbp_2 | w2_l1 | 2.0 | 522.8 | 458.4 | 120 | 1200 | 0.7822 | 1.0 | 4.03 | 1.91 | 10.7 | 102 | 120 |
| extracted | sg13g2_dlhq_1 | w0p5_l1 | 0.5 | 466.9 | 445.1 | 65 | 400 | 0.7758 | 1.0 | -1.18 | -1.9 | -0.6 | 33 | 40 |
| extracted | sg13g2_dlhq_1 | w1_l1 | 1.0 | 476.6 | 457.7 | 61 | 400 | 0.7805 | 1.0 | 0.0 | 0.0 | 0.0 | 33 | 40 |
| extracted | sg13g2_dlhq_1 | w2_l1 | 2.0 | 495.7 | 481.8 | 56 | 400 | 0.7887 | 1.0 | 2.24 | 1.05 | 4.3 | 33 | 40 |
| extracted | sg13g2_dfrbp_2 | w0p5_l1 | 0.5 | 555.3 | 495.8 | 187 | 1200 | 0.7582 | 1.4 | -1.49 | -5.34 | 7.16 | 101 | 120 |
| extracted | sg13g2_dfrbp_2 | w1_l1 | 1.0 | 562.5 | 504.8 | 169 | 1200 | 0.7641 | 1.4 | 0.0 | 0.0 | 0.0 | 101 | 120 |
| extracted | sg13g2_dfrbp_2 | w2_l1 | 2.0 | 575.6 | 521.9 | 134 | 1200 | 0.7752 | 1.4 | 2.81 | 1.46 | 8.07 | 102 | 120 |

![sg13g2_dlhq_1 keeper sweep, extracted](figures/views_keeper_sg13g2_dlhq_1.png)

![sg13g2_dfrbp_2 keeper sweep, extracted](figures/views_keeper_sg13g2_dfrbp_2.png)

## Notes recorded with the run

Recorded beside this report (2026-12-16/17, typ, `taskset -c 2-4`, 3 jobs; costs in
[engine and costs](engine.md#costs-of-whole-runs)): all seven cells matched uniquely in LVS; the
extracted delays are 12.0 % slower than plain (median), so the bound of extracted within 10 % of
the kit's tables (median per cell) holds on five cells (lgcp_1 2.2 % to sdfbbp_1 9.6 %) and not on
dlhq_1 (12.2 %): [UNMET.md](../UNMET.md). Critical glitch heights rise in the extracted view by
3.5 % median over 221 points finite in both views (one falls, 2.1 %, dfrbp_2 CLK at 64 ns; the
worst rise 14.9 %); the three rules' %con moves by -25 to +41 points. Ring periods, OpenSTA
against ngspice: worst -2.48 % (plain) and -2.89 % (extracted), both ring_lgcp (bound 10 %); the
extracted rings are 13.5-29.6 % slower than the plain ones. Keeper 0.5x / 1x / 2x in the
extracted view: dlhq_1 clock-to-Q rise 466.9 / 476.6 / 495.7 ps, true violations 65 / 61 / 56 of
400 shapes, critical heights -1.2 % / +2.2 % median against 1x; dfrbp_2 555.3 / 562.5 / 575.6 ps,
187 / 169 / 134 of 1 200, -1.5 % / +2.8 % (the plain view moves alike: dlhq_1 -1.3 % / +2.6 %,
dfrbp_2 -2.1 % / +4.0 %); every keeper finger at the point's factor, no other device changed.
