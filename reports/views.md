# Extracted layout views against the plain netlists and the kit's tables

Written by `wunoise views` from `out/` (plain view: the kit's schematic netlists) and `out/extracted/` (magic-extracted, netgen-LVS-checked layout netlists with every parasitic capacitance), both at typ (mos_tt, the shipped typ header's 1.2 V, 25 C). Every number is our own ngspice runs; the kit's tables are read for comparison only.

## Extraction and LVS per cell (`wunoise extract`)

magic 8.3 (`wunoise/tools/tcl/extract_cell.tcl`, the kit's magicrc, C only), netgen LVS against the kit's netlist with the kit's setup (W/L checked). `extract_s`: magic and netgen wall time when the cache entry was made. Parallel fingers are merged for the graph analysis (`merged_devices`).

| cell | lvs | extract_s | kit_devices | extracted_devices | merged_devices | capacitors | total_c_ff |
|---|---|---|---|---|---|---|---|
| sg13g2_dlhq_1 | Circuits match uniquely. | 1.03 | 18 | 18 | 18 | 56 | 9.356 |
| sg13g2_dllrq_1 | Circuits match uniquely. | 0.94 | 20 | 20 | 20 | 53 | 7.581 |
| sg13g2_dfrbp_2 | Circuits match uniquely. | 0.92 | 34 | 38 | 34 | 85 | 17.721 |
| sg13g2_sdfrbpq_1 | Circuits match uniquely. | 0.93 | 42 | 42 | 42 | 110 | 20.118 |
| sg13g2_sdfbbp_1 | Circuits match uniquely. | 0.9 | 48 | 48 | 48 | 138 | 21.73 |
| sg13g2_lgcp_1 | Circuits match uniquely. | 0.98 | 20 | 20 | 20 | 49 | 7.258 |
| sg13g2_inv_1 | Circuits match uniquely. | 1.46 | 2 | 2 | 2 | 6 | 0.893 |

## Delay tables: plain, extracted and the kit

Every point of the 7x7 cell_rise/cell_fall and transition tables of every arc; err = (ours - kit) / kit and (extracted - plain) / plain, in %. Median of |err|, worst signed.

Over all cell_rise/cell_fall points of the cells characterised in both views (sg13g2_dlhq_1, sg13g2_dllrq_1, sg13g2_lgcp_1): median |plain - kit| 2.0 %, median |extracted - kit| 8.7 %, median |extracted - plain| 10.6 %. **The kit's tables match the plain view**: measured as the smaller median |ours - kit| of the two views over the same points, cell by cell below.

Mission bound, extracted against the kit's tables, median within 10 % (cell_rise/cell_fall per cell): sg13g2_dlhq_1 12.2 %, sg13g2_dllrq_1 8.7 %, sg13g2_lgcp_1 2.2 %. Not met on every cell: UNMET.md.

| cell | plain_vs_kit median abs % | plain_vs_kit worst % | ext_vs_kit median abs % | ext_vs_kit worst % | ext_vs_plain median abs % | ext_vs_plain worst % | points |
|---|---|---|---|---|---|---|---|
| sg13g2_dlhq_1 | 2.4 | -8.1 | 12.2 | 30.4 | 15.9 | 36.7 | 196 |
| sg13g2_dllrq_1 | 2.0 | -8.4 | 8.7 | 22.7 | 10.6 | 29.5 | 294 |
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
| sg13g2_lgcp_1 | CLK->GCLK combinational | cell_rise | 1.4 | 6.2 | 1.8 | 13.0 | 2.6 | 9.2 | 49 |
| sg13g2_lgcp_1 | CLK->GCLK combinational | cell_fall | 1.0 | 4.3 | 2.4 | 9.4 | 2.6 | 8.1 | 49 |
| sg13g2_lgcp_1 | CLK->GCLK combinational | rise_transition | 0.6 | -7.3 | 0.3 | 15.1 | 0.9 | 16.0 | 49 |
| sg13g2_lgcp_1 | CLK->GCLK combinational | fall_transition | 1.1 | -10.8 | 0.6 | 13.3 | 0.9 | 14.3 | 49 |

## Immunity curves, plain against extracted

Each plain curve point (bisected critical height per width) against the extracted curve of the same pin and state, interpolated linearly in log(width) between the extracted grid's widths (the grids differ: each comes from its view's slowest edge). change = (extracted - plain) / plain.

Over 75 points finite in both views: median |change| 6.51 %, worst +16.33 %.

| cell | pin | polarity | points | both finite | median abs change % | worst change % | immune in one view only |
|---|---|---|---|---|---|---|---|
| sg13g2_dlhq_1 | D | low | 10 | 0 |  |  | 0 |
| sg13g2_dlhq_1 | D | high | 10 | 0 |  |  | 0 |
| sg13g2_dlhq_1 | GATE | low | 20 | 7 | 8.31 | 13.27 | 2 |
| sg13g2_dllrq_1 | D | low | 10 | 0 |  |  | 0 |
| sg13g2_dllrq_1 | D | high | 10 | 0 |  |  | 0 |
| sg13g2_dllrq_1 | GATE_N | high | 20 | 6 | 7.23 | 10.64 | 2 |
| sg13g2_dllrq_1 | RESET_B | high | 20 | 4 | 3.87 | 5.21 | 0 |
| sg13g2_dfrbp_2 | D | low | 20 | 0 |  |  | 0 |
| sg13g2_dfrbp_2 | D | high | 20 | 0 |  |  | 0 |
| sg13g2_dfrbp_2 | RESET_B | high | 40 | 4 | 6.79 | 8.75 | 2 |
| sg13g2_dfrbp_2 | CLK | low | 20 | 5 | 7.03 | 9.68 | 2 |
| sg13g2_dfrbp_2 | CLK | high | 20 | 4 | 7.35 | 9.79 | 2 |
| sg13g2_sdfrbpq_1 | D | low | 20 | 0 |  |  | 0 |
| sg13g2_sdfrbpq_1 | D | high | 20 | 0 |  |  | 0 |
| sg13g2_sdfrbpq_1 | RESET_B | high | 40 | 6 | 3.76 | 4.61 | 0 |
| sg13g2_sdfrbpq_1 | CLK | low | 20 | 8 | 6.48 | 10.19 | 0 |
| sg13g2_sdfrbpq_1 | CLK | high | 20 | 6 | 7.7 | 13.78 | 0 |
| sg13g2_sdfrbpq_1 | SCD | low | 20 | 0 |  |  | 0 |
| sg13g2_sdfrbpq_1 | SCD | high | 20 | 0 |  |  | 0 |
| sg13g2_sdfrbpq_1 | SCE | low | 40 | 0 |  |  | 0 |
| sg13g2_sdfbbp_1 | D | low | 18 | 0 |  |  | 0 |
| sg13g2_sdfbbp_1 | D | high | 18 | 0 |  |  | 0 |
| sg13g2_sdfbbp_1 | RESET_B | high | 36 | 2 | 7.41 | 7.71 | 2 |
| sg13g2_sdfbbp_1 | CLK | low | 18 | 4 | 8.71 | 10.13 | 2 |
| sg13g2_sdfbbp_1 | CLK | high | 18 | 4 | 10.96 | 16.33 | 2 |
| sg13g2_sdfbbp_1 | SCD | low | 18 | 0 |  |  | 0 |
| sg13g2_sdfbbp_1 | SCD | high | 18 | 0 |  |  | 0 |
| sg13g2_sdfbbp_1 | SCE | low | 36 | 0 |  |  | 0 |
| sg13g2_sdfbbp_1 | SET_B | high | 36 | 4 | 6.09 | 8.18 | 2 |
| sg13g2_lgcp_1 | GATE | low | 20 | 0 |  |  | 0 |
| sg13g2_lgcp_1 | GATE | high | 20 | 0 |  |  | 0 |
| sg13g2_lgcp_1 | CLK | low | 20 | 4 | 1.73 | 3.09 | 0 |
| sg13g2_lgcp_1 | CLK | high | 20 | 7 | 2.36 | 11.1 | 1 |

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
| sg13g2_dlhq_1 | dc_nm | 400 | 249 | 343.0 | 0 | 100 | 61 | 372.1 | 0 |
| sg13g2_dlhq_1 | dynamic_nm | 400 | 249 | 263.9 | 0 | 100 | 61 | 268.9 | 0 |
| sg13g2_dlhq_1 | keeper_nm | 400 | 249 | 263.9 | 0 | 100 | 61 | 268.9 | 0 |
| sg13g2_dllrq_1 | dc_nm | 400 | 347 | 372.3 | 0 | 100 | 86 | 381.4 | 0 |
| sg13g2_dllrq_1 | dynamic_nm | 400 | 347 | 235.2 | 0 | 100 | 86 | 225.6 | 0 |
| sg13g2_dllrq_1 | keeper_nm | 400 | 347 | 235.2 | 0 | 100 | 86 | 225.6 | 0 |
| sg13g2_dfrbp_2 | dc_nm | 400 | 681 | 378.0 | 0 | 100 | 169 | 376.9 | 0 |
| sg13g2_dfrbp_2 | dynamic_nm | 400 | 681 | 226.3 | 0 | 100 | 169 | 224.9 | 0 |
| sg13g2_dfrbp_2 | keeper_nm | 400 | 681 | 217.3 | 0 | 100 | 169 | 214.2 | 0 |
| sg13g2_sdfrbpq_1 | dc_nm | 400 | 720 | 604.4 | 0 | 100 | 159 | 708.2 | 0 |
| sg13g2_sdfrbpq_1 | dynamic_nm | 400 | 720 | 401.2 | 0 | 100 | 159 | 435.2 | 0 |
| sg13g2_sdfrbpq_1 | keeper_nm | 400 | 720 | 399.7 | 0 | 100 | 159 | 432.7 | 0 |
| sg13g2_sdfbbp_1 | dc_nm | 400 | 969 | 536.1 | 0 | 100 | 217 | 606.0 | 0 |
| sg13g2_sdfbbp_1 | dynamic_nm | 400 | 969 | 356.6 | 0 | 100 | 217 | 338.7 | 0 |
| sg13g2_sdfbbp_1 | keeper_nm | 400 | 969 | 341.3 | 0 | 100 | 217 | 319.4 | 0 |
| sg13g2_lgcp_1 | dc_nm | 400 | 356 | 484.6 | 0 | 100 | 98 | 442.9 | 0 |
| sg13g2_lgcp_1 | dynamic_nm | 400 | 356 | 346.6 | 0 | 100 | 98 | 287.8 | 0 |
| sg13g2_lgcp_1 | keeper_nm | 400 | 356 | 333.7 | 0 | 100 | 98 | 273.5 | 0 |

## Checks in both views

| view | check-liberty | yosys+sta | playback | arc playback | noise playback worst abs err % (governing) | arc playback worst abs err % |
|---|---|---|---|---|---|---|
| plain | ok | ok | ok | ok | 4.88 | 0.75 |
| extracted | ok | ok | ok | ok | 4.02 | 0.79 |

## Ring periods

Not in this report: `wunoise ro` wrote no ro.csv in both out and out/extracted.
