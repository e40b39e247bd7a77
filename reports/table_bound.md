# Noise tables read as bounds

Per cell and corner, the noise tables before and after the axis rule that adds a midpoint where a
table's log-linear reading stands more than 1 mV above the lowest direct height there
(noise/grid.py `TABLE_OVER_V`), and after each value is written at the bisection's lower bracket,
1 mV under the lowest flipping height (liberty/writer.py). Made by
`python reports/make_table_bound.py typ=OUT slow=OUT fast=OUT`, which replays the older axis
rule (a midpoint added only where a state's interpolation missed by more than 1 % and 1 mV) from
the same `width_checks.csv`: the newer rule checks every midpoint the older one did.

Runs, each a cold truth of the six cells (noise tables to the DC asymptote, 400 evaluation shapes
per pin-state, the device sweeps and the rules), 2026-12-17, ngspice-45, the 8-core machine
shared with other runs (load 9-15):
- typ: `wunoise study --corner typ --jobs 6` pinned to 6 cores, code at ec24cae: truth 3 328 s
  wall (46 811 runs, 15 477 s of analysis); its truth and rules then rewritten from the cache by
  the code at 6f34e35 (0 runs), which records each midpoint check's runs;
- slow: `run_truth` and `run_rules` (the study's truth and rules stages) at 81ef3e3, 6 jobs:
  4 004 s wall (47 675 runs, 16 704 s);
- fast: as slow: 3 801 s wall (46 381 runs, 17 146 s).

Columns: `tables` per cell; `widths_before` / `widths_after` the table points summed over the
cell's tables, the older axis and the written one; `added` the widths only the newer rule added;
`added_sims` the ngspice runs of the midpoint checks only it made (its whole cost); `over_log_*`
the largest overshoot (mV) of the table's log-linear reading over the lowest direct height at the
geometric midpoints of the final intervals (the flipping heights as written before; the written
table is 1 mV lower: `over_log_written`); `over_lin_*` the same read linearly in width, as a plain
Liberty reader may (the written comment promises the log-linear reading only); `misses_*` the
table rule's misses on the same 400 shapes per pin-state (true flips the table calls safe): the
older axis, the newer axis alone, the written table; `con_*` its %con (Table 1's measure).

| corner | cell | tables | widths_before | widths_after | added | added_sims | over_log_before | over_log_after | over_log_written | over_lin_before | over_lin_after | misses_before | misses_axis | misses_after | con_before | con_axis | con_after |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typ | sg13g2_dfrbp_2 | 10 | 153 | 201 | 48 | 1321 | 6.91 | 1.0 | 0.0 | 15.44 | 3.56 | 4 | 2 | 0 | 20.56 | 21.29 | 21.73 |
| typ | sg13g2_dlhq_1 | 6 | 86 | 102 | 16 | 427 | 5.52 | 1.0 | 0.0 | 12.88 | 1.8 | 6 | 2 | 0 | 10.04 | 12.05 | 13.25 |
| typ | sg13g2_dllrq_1 | 8 | 116 | 152 | 36 | 776 | 6.45 | 1.0 | 0.0 | 15.8 | 2.95 | 5 | 1 | 1 | 16.43 | 18.16 | 18.44 |
| typ | sg13g2_lgcp_1 | 8 | 117 | 149 | 32 | 718 | 5.78 | 1.0 | 0.0 | 12.39 | 2.36 | 4 | 1 | 0 | 15.45 | 16.57 | 17.42 |
| typ | sg13g2_sdfbbp_1 | 18 | 262 | 333 | 71 | 1892 | 7.92 | 1.0 | 0.0 | 17.64 | 1.91 | 6 | 0 | 0 | 21.16 | 22.19 | 22.6 |
| typ | sg13g2_sdfrbpq_1 | 16 | 226 | 276 | 50 | 1450 | 6.06 | 0.92 | -0.08 | 14.81 | 2.52 | 5 | 1 | 0 | 7.92 | 8.89 | 9.31 |
| slow | sg13g2_dfrbp_2 | 10 | 151 | 197 | 46 | 1257 | 7.81 | 0.9 | -0.1 | 17.54 | 2.08 | 6 | 0 | 0 | 20.0 | 21.5 | 21.65 |
| slow | sg13g2_dlhq_1 | 6 | 87 | 103 | 16 | 419 | 4.93 | 0.87 | -0.13 | 11.51 | 2.15 | 3 | 0 | 0 | 10.46 | 12.55 | 12.55 |
| slow | sg13g2_dllrq_1 | 8 | 119 | 151 | 32 | 712 | 5.13 | 0.95 | -0.05 | 12.96 | 2.53 | 7 | 1 | 0 | 13.98 | 15.81 | 16.11 |
| slow | sg13g2_lgcp_1 | 8 | 117 | 147 | 30 | 678 | 8.63 | 0.94 | -0.06 | 17.28 | 2.3 | 5 | 0 | 0 | 11.11 | 12.61 | 12.91 |
| slow | sg13g2_sdfbbp_1 | 18 | 263 | 326 | 63 | 1904 | 7.92 | 0.95 | -0.05 | 16.4 | 12.62 | 4 | 1 | 0 | 15.12 | 15.8 | 16.37 |
| slow | sg13g2_sdfrbpq_1 | 16 | 228 | 276 | 48 | 1444 | 6.94 | 0.97 | -0.03 | 14.82 | 2.12 | 7 | 0 | 0 | 4.99 | 7.2 | 7.34 |
| fast | sg13g2_dfrbp_2 | 10 | 156 | 210 | 54 | 1278 | 10.29 | 1.0 | 0.0 | 20.64 | 2.79 | 7 | 0 | 0 | 21.89 | 23.26 | 23.39 |
| fast | sg13g2_dlhq_1 | 6 | 85 | 97 | 12 | 341 | 4.43 | 1.0 | 0.0 | 10.32 | 2.81 | 4 | 1 | 0 | 9.36 | 10.86 | 11.99 |
| fast | sg13g2_dllrq_1 | 8 | 115 | 153 | 38 | 710 | 9.64 | 0.96 | -0.04 | 19.79 | 2.1 | 6 | 1 | 0 | 19.09 | 21.24 | 22.04 |
| fast | sg13g2_lgcp_1 | 8 | 116 | 146 | 30 | 579 | 6.28 | 1.0 | 0.0 | 13.45 | 2.99 | 5 | 1 | 0 | 19.85 | 21.12 | 21.63 |
| fast | sg13g2_sdfbbp_1 | 18 | 266 | 336 | 70 | 1892 | 7.42 | 1.0 | 0.0 | 15.14 | 2.65 | 6 | 1 | 0 | 23.9 | 25.1 | 25.3 |
| fast | sg13g2_sdfrbpq_1 | 16 | 229 | 279 | 50 | 1397 | 7.99 | 1.0 | 0.0 | 18.7 | 2.29 | 4 | 0 | 0 | 11.59 | 13.15 | 13.67 |

Shapes that flip the cell under the written table (its table rule's misses):

| corner | cell | pin | state | width_ns | height_v | table_v |
|---|---|---|---|---|---|---|
| typ | sg13g2_dllrq_1 | GATE_N | q0 | 0.267 | 1.0375 | 1.0377 |
