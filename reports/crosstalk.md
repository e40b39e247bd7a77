# Crosstalk glitch check

`make crosstalk` makes it on a study of the six cells and gcd's flop (`wunoise crosstalk lines
parametric gcd --report reports/crosstalk.md`); the full per-pin tables are
`out/xtalk/<case>/crosstalk.csv`.

What the check does, for every net that drives an input pin of a sequential cell (a victim):
- the victim's driver (the kit's transistor netlist) holds its quiet level, each level in turn,
  its inputs at the combination that holds it most weakly; an input port is driven by sg13g2_buf_1;
- the net's resistors and ground capacitances from the SPEF, each coupling capacitance to a ramp
  of its aggressor net; **all aggressors switch together toward the other rail, with no timing
  windows** (this version: a pessimistic bound), each with the slew OpenSTA gives its driver on
  the same design, SDC and SPEF (a full-swing ramp of slew / (0.8 - 0.2));
- the other pins of the net load it with their Liberty input capacitance; the glitch at each
  sequential pin is reduced to (height, base width) by equal peak and equal area above the quiet
  level (width = 2 area / height), the convention of the tables' `input_noise_width`, and
  compared with our noise table of that pin and level (`noise_immunity_low` for a pin held low);
- SPICE verdict: the same deck with the receiving cell at transistor level, started in each held
  state that shares the table (`wunoise states`, the study's held run), its other inputs at their
  held levels: a flip is its output crossing VDD/2, the tables' true violation. Pins within 20 %
  of their table height (or read beyond the table's width axis), plus 20 others at random
  (seeded), get one; on the parametric lines each pin and level also gets them from its 2 mm line
  down to the first length that does not flip.

A miss is a pin the table passes and SPICE flips: the check fails on any, and on any OpenSTA
warning while reading the SPEF.

This file: `wunoise crosstalk lines parametric gcd --lib <the typ study's sg13g2_dlhq_1.lib sg13g2_dllrq_1.lib sg13g2_dfrbp_2.lib sg13g2_sdfrbpq_1.lib sg13g2_sdfbbp_1.lib sg13g2_lgcp_1.lib> <sg13g2_dfrbpq_1.lib of `wunoise study --cells sg13g2_dfrbpq_1`> --cells <the six cells> sg13g2_dfrbpq_1 --jobs 2 --report reports/crosstalk.md` on main once each table had its own width axis (to 64x the log grid, beyond-rail tables), the six cells' Liberty from the typ study of that code (`wunoise study`, all four checks ok), gcd routed by `make xtalk-gcd`; load average 8.4 before and 8.1 after on 8 cores, 2026-12-16 20:50 UTC.

| case | victim nets | pin-levels | judged by table | beyond table | no table | table fails | SPICE verdicts | SPICE flips | misses | OpenSTA on the SPEF | wall s (workers) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| lines | 19 | 42 | 27 | 6 | 9 | 0 | 26 | 0 | 0 | clean | 7.4 (2) |
| parametric | 222 | 1728 | 1301 | 49 | 378 | 17 | 118 | 16 | 0 | clean | 35.1 (2) |
| gcd | 78 | 175 | 175 | 0 | 0 | 0 | 20 | 0 | 0 | clean | 42.5 (2) |

## Crosstalk check: lines

Inputs: `xtalk_lines.v`, `xtalk_lines.spef`, `xtalk_lines.sdc` (top `xtalk_lines`), Liberty `sg13g2_dlhq_1.lib`, `sg13g2_dllrq_1.lib`, `sg13g2_dfrbp_2.lib`, `sg13g2_sdfrbpq_1.lib`, `sg13g2_sdfbbp_1.lib`, `sg13g2_lgcp_1.lib`, `sg13g2_dfrbpq_1.lib` and the kit's for the other cells. 19 victim nets, 42 pin-levels: 27 judged by a table, 6 wider than their table's width axis (decided by SPICE), 9 without a table, 0 failing by table; 26 with a SPICE verdict. OpenSTA on the SPEF: clean. **Misses (table pass, SPICE flip): 0.**

Runtime per victim: table decks: 32 (net, level), ngspice analysis 0.000 s mean, 0.000 s max; wall per task 0.002 s mean; SPICE verdicts: 26 pins, analysis 0.000 s mean, 0.000 s max per pin (all its held states). Whole case 7.4 s with 2 workers (0 ngspice runs, 142 from the cache).

Agreement (pin-levels with a SPICE verdict):

| table \ SPICE | no flip | flip |
|---|---|---|
| pass | 20 | 0 |
| fail | 0 | 0 |
| beyond table | 6 | 0 |

Every victim pin, sorted by margin (the 30 lowest):

| net | pin | cell | quiet | aggressors (fF) | coupling fF | height V | width ns | table V | margin V | margin % | table | SPICE |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| v10 | r_sdfrbpq/RESET_B | sg13g2_sdfrbpq_1 | 1 | v8:62.18 a8:61.27 v9:1.08 | 124.54 | 0.3918 | 1.8568 | 0.7879 | 0.3962 | 50.3 | pass | no flip (q0_clk0:no q1_clk0:no q0_clk1:no q1_clk1:no) |
| v6 | r_dfrbp/CLK | sg13g2_dfrbp_2 | 1 | v5:77.58 v7:1.03 | 78.61 | 0.2197 | 2.0186 | 0.7057 | 0.4861 | 68.9 | pass | no flip (q0_clk1:no q1_clk1:no) |
| v9 | r_sdfrbpq/CLK | sg13g2_sdfrbpq_1 | 1 | v8:62.21 scd:15.72 v10:1.08 | 79.02 | 0.1786 | 2.4189 | 0.6939 | 0.5154 | 74.3 | pass | no flip (q0_clk1:no q1_clk1:no) |
| v12 | r_sdfbbp/CLK | sg13g2_sdfbbp_1 | 1 | v13:46.31 v11:1.45 | 47.76 | 0.2209 | 1.1331 | 0.7541 | 0.5333 | 70.7 | pass | no flip (q0_clk1:no q1_clk1:no) |
| v0 | r_dlhq/GATE | sg13g2_dlhq_1 | 0 | a0:21.38 v1:17.79 a0_out:0.08 | 39.25 | 0.2931 | 0.4313 | 0.8442 | 0.5511 | 65.3 | pass | no flip (q0:no q1:no) |
| v9 | r_sdfrbpq/CLK | sg13g2_sdfrbpq_1 | 0 | v8:62.21 scd:15.72 v10:1.08 | 79.02 | 0.1444 | 1.8794 | 0.7080 | 0.5635 | 79.6 | pass | no flip (q0_clk0:no q1_clk0:no) |
| v6 | r_dfrbp/CLK | sg13g2_dfrbp_2 | 0 | v5:77.58 v7:1.03 | 78.61 | 0.1174 | 2.4341 | 0.6970 | 0.5796 | 83.2 | pass | no flip (q0_clk0:no q1_clk0:no) |
| v13 | r_sdfbbp/RESET_B | sg13g2_sdfbbp_1 | 1 | v12:46.31 | 46.31 | 0.2023 | 1.2037 | 0.8032 | 0.6010 | 74.8 | pass | no flip (q0_clk0:no q1_clk0:no q0_clk1:no q1_clk1:no) |
| v12 | r_sdfbbp/CLK | sg13g2_sdfbbp_1 | 0 | v13:46.31 v11:1.45 | 47.76 | 0.1150 | 1.3325 | 0.7381 | 0.6231 | 84.4 | pass | no flip (q0_clk0:no q1_clk0:no) |
| v7 | r_dfrbp/RESET_B | sg13g2_dfrbp_2 | 1 | v6:1.03 | 1.03 | 0.0023 | 1.9106 | 0.7461 | 0.7439 | 99.7 | pass | no flip (q0_clk0:no q1_clk0:no q0_clk1:no q1_clk1:no) |
| v11 | r_sdfbbp/D | sg13g2_sdfbbp_1 | 1 | a11:45.78 v12:1.45 | 47.23 | 0.4125 | 0.6406 | 1.2000 | 0.7875 | 65.6 | pass | no flip (q1_clk0:no q1_clk1:no) |
| v14 | r_lgcp/GATE | sg13g2_lgcp_1 | 1 | a14:30.58 | 30.58 | 0.3950 | 0.4192 | 1.2000 | 0.8050 | 67.1 | pass | no flip (en1_clk0:no en1_clk1:no) |
| v3 | r_dllrq/GATE_N | sg13g2_dllrq_1 | 1 | v4:1.09 v2:0.00 | 1.09 | 0.0064 | 0.7021 | 0.8133 | 0.8069 | 99.2 | pass | no flip (q0:no q1:no) |
| v2 | r_dllrq/D | sg13g2_dllrq_1 | 1 | a2:38.34 v3:0.00 | 38.34 | 0.3881 | 0.5395 | 1.2000 | 0.8119 | 67.7 | pass | no flip (q1:no) |
| v4 | r_dllrq/RESET_B | sg13g2_dllrq_1 | 1 | v3:1.09 | 1.08 | 0.0071 | 0.6498 | 0.8440 | 0.8369 | 99.2 | pass | no flip (q0:no q1:no) |
| v8 | r_sdfrbpq/D | sg13g2_sdfrbpq_1 | 1 | v9:62.21 v10:62.18 | 124.40 | 0.3494 | 2.0541 | 1.2000 | 0.8506 | 70.9 | beyond table | no flip (q1_clk0:no q1_clk1:no) |
| v11 | r_sdfbbp/D | sg13g2_sdfbbp_1 | 0 | a11:45.78 v12:1.45 | 47.23 | 0.3316 | 0.5111 | 1.2000 | 0.8684 | 72.4 | pass | no flip (q0_clk0:no q0_clk1:no) |
| v2 | r_dllrq/D | sg13g2_dllrq_1 | 0 | a2:38.34 v3:0.00 | 38.34 | 0.3048 | 0.4351 | 1.2000 | 0.8952 | 74.6 | pass |  |
| v14 | r_lgcp/GATE | sg13g2_lgcp_1 | 0 | a14:30.58 | 30.58 | 0.2920 | 0.3527 | 1.2000 | 0.9080 | 75.7 | pass | no flip (en0_clk0:no en0_clk1:no) |
| v5 | r_dfrbp/D | sg13g2_dfrbp_2 | 1 | v6:77.58 a5_out:0.72 | 78.30 | 0.2170 | 2.0341 | 1.2000 | 0.9830 | 81.9 | beyond table | no flip (q1_clk0:no q1_clk1:no) |
| v8 | r_sdfrbpq/D | sg13g2_sdfrbpq_1 | 0 | v9:62.21 v10:62.18 | 124.40 | 0.1977 | 2.2535 | 1.2000 | 1.0023 | 83.5 | pass |  |
| v1 | r_dlhq/D | sg13g2_dlhq_1 | 1 | v0:17.79 v1_in:1.19 | 18.98 | 0.1190 | 0.7510 | 1.2000 | 1.0810 | 90.1 | pass | no flip (q1:no) |
| v5 | r_dfrbp/D | sg13g2_dfrbp_2 | 0 | v6:77.58 a5_out:0.72 | 78.30 | 0.1153 | 2.4640 | 1.2000 | 1.0847 | 90.4 | beyond table | no flip (q0_clk0:no q0_clk1:no) |
| v1 | r_dlhq/D | sg13g2_dlhq_1 | 0 | v0:17.79 v1_in:1.19 | 18.98 | 0.0596 | 0.8768 | 1.2000 | 1.1404 | 95.0 | pass | no flip (q0:no) |
| scd | r_sdfrbpq/SCD | sg13g2_sdfrbpq_1 | 1 | v9:15.72 | 15.72 | 0.0477 | 1.5148 | 1.2000 | 1.1523 | 96.0 | beyond table | no flip (q1_clk0:no q1_clk1:no) |
| scd | r_sdfbbp/SCD | sg13g2_sdfbbp_1 | 1 | v9:15.72 | 15.72 | 0.0456 | 1.5146 | 1.2000 | 1.1544 | 96.2 | beyond table | no flip (q1_clk0:no q1_clk1:no) |
| scd | r_sdfrbpq/SCD | sg13g2_sdfrbpq_1 | 0 | v9:15.72 | 15.72 | 0.0216 | 1.9891 | 1.2000 | 1.1784 | 98.2 | pass | no flip (q0_clk0:no q0_clk1:no) |
| scd | r_sdfbbp/SCD | sg13g2_sdfbbp_1 | 0 | v9:15.72 | 15.72 | 0.0200 | 1.9890 | 1.2000 | 1.1800 | 98.3 | beyond table | no flip (q0_clk0:no q0_clk1:no) |
| sce | r_sdfbbp/SCE | sg13g2_sdfbbp_1 | 0 |  | 0.00 | 0.0000 | 0.0000 | 1.2000 | 1.2000 | 100.0 | pass |  |
| sce | r_sdfrbpq/SCE | sg13g2_sdfrbpq_1 | 0 |  | 0.00 | 0.0000 | 0.0000 | 1.2000 | 1.2000 | 100.0 | pass |  |

## Parametric lines: the length at which each pin first fails

Per-length RC: setRC.tcl Metal3 R 1.543 ohm/um, C 0.1828 fF/um; rcx_patterns.rules Metal 3 OVER 0 at 0.21 um: Cc 0.1181 fF/um. Victim driver sg13g2_inv_1, aggressor driver sg13g2_buf_4 (its slew from OpenSTA on the SPEF), lengths 50, 100, 200, 300, 500, 700, 1000, 1400, 2000 um. SPICE: per pin and level from 2 mm down to the first length that does not flip (the glitch grows with length), besides the check's own selection. Empty: none up to 2 mm. Beyond the table: the glitch is wider than the table's width axis and below its last height (not judged by it).

| cell | pin | quiet | first fail by table (um) | first beyond the table (um) | first flip in SPICE (um) | glitch at 2 mm (V) |
|---|---|---|---|---|---|---|
| sg13g2_dfrbp_2 | CLK | 0 | 2000 |  | 2000 | 0.714 |
| sg13g2_dfrbp_2 | CLK | 1 | 2000 |  | 2000 | 0.747 |
| sg13g2_dfrbp_2 | D | 0 |  | 1000 |  | 0.722 |
| sg13g2_dfrbp_2 | D | 1 |  | 1000 |  | 0.757 |
| sg13g2_dfrbp_2 | RESET_B | 1 | 2000 |  | 2000 | 0.746 |
| sg13g2_dfrbpq_1 | CLK | 0 | 2000 |  | 2000 | 0.714 |
| sg13g2_dfrbpq_1 | CLK | 1 | 2000 |  | 2000 | 0.747 |
| sg13g2_dfrbpq_1 | D | 0 |  | 1000 |  | 0.722 |
| sg13g2_dfrbpq_1 | D | 1 |  | 1000 |  | 0.757 |
| sg13g2_dfrbpq_1 | RESET_B | 1 | 2000 |  | 2000 | 0.746 |
| sg13g2_dlhq_1 | D | 0 |  | 1000 |  | 0.718 |
| sg13g2_dlhq_1 | D | 1 |  | 1000 |  | 0.752 |
| sg13g2_dlhq_1 | GATE | 0 | 2000 |  | 2000 | 0.716 |
| sg13g2_dllrq_1 | D | 0 |  | 1000 |  | 0.718 |
| sg13g2_dllrq_1 | D | 1 |  | 1000 |  | 0.752 |
| sg13g2_dllrq_1 | GATE_N | 1 | 2000 |  | 2000 | 0.750 |
| sg13g2_dllrq_1 | RESET_B | 1 | 2000 |  | 2000 | 0.751 |
| sg13g2_lgcp_1 | CLK | 0 | 2000 |  |  | 0.708 |
| sg13g2_lgcp_1 | CLK | 1 | 2000 |  | 2000 | 0.740 |
| sg13g2_lgcp_1 | GATE | 0 |  | 1000 |  | 0.717 |
| sg13g2_lgcp_1 | GATE | 1 |  | 1000 |  | 0.750 |
| sg13g2_sdfbbp_1 | CLK | 0 | 2000 |  | 2000 | 0.714 |
| sg13g2_sdfbbp_1 | CLK | 1 | 2000 |  | 2000 | 0.747 |
| sg13g2_sdfbbp_1 | D | 0 |  | 1400 |  | 0.721 |
| sg13g2_sdfbbp_1 | D | 1 |  | 1400 |  | 0.755 |
| sg13g2_sdfbbp_1 | RESET_B | 1 | 2000 |  | 2000 | 0.755 |
| sg13g2_sdfbbp_1 | SCD | 0 |  | 1400 |  | 0.723 |
| sg13g2_sdfbbp_1 | SCD | 1 |  | 1400 |  | 0.758 |
| sg13g2_sdfbbp_1 | SCE | 0 |  | 1400 |  | 0.715 |
| sg13g2_sdfbbp_1 | SET_B | 1 | 2000 |  | 2000 | 0.740 |
| sg13g2_sdfrbpq_1 | CLK | 0 | 2000 |  | 2000 | 0.714 |
| sg13g2_sdfrbpq_1 | CLK | 1 | 2000 |  | 2000 | 0.747 |
| sg13g2_sdfrbpq_1 | D | 0 |  |  |  | 0.715 |
| sg13g2_sdfrbpq_1 | D | 1 |  | 1000 |  | 0.748 |
| sg13g2_sdfrbpq_1 | RESET_B | 1 |  |  |  | 0.746 |
| sg13g2_sdfrbpq_1 | SCD | 0 |  |  |  | 0.720 |
| sg13g2_sdfrbpq_1 | SCD | 1 |  | 1000 |  | 0.755 |
| sg13g2_sdfrbpq_1 | SCE | 0 |  | 1000 |  | 0.708 |

### The real waveform against its triangle (equal peak, equal area)

The real glitch's flipping height: its aggressors' swing scaled until the cell's output switches (bisected to 1 mV of glitch height); the triangle's: bisected directly at the same base width in the same held state. ratio = real / triangle: above 1 the triangle (so the table) is pessimistic.

| net | pin | quiet | state | height V | width ns | real flips at V | triangle flips at V | ratio |
|---|---|---|---|---|---|---|---|---|
| v_sdfbbp_1_CLK_L2000 | rcv_sdfbbp_1_CLK_L2000/CLK | 1 | q0_clk1 | 0.7487 | 2.3728 | 0.7026 | 0.7025 | 1.000 |
| v_sdfrbpq_1_CLK_L2000 | rcv_sdfrbpq_1_CLK_L2000/CLK | 1 | q0_clk1 | 0.7486 | 2.3728 | 0.7033 | 0.7031 | 1.000 |
| v_dfrbpq_1_CLK_L2000 | rcv_dfrbpq_1_CLK_L2000/CLK | 1 | q0_clk1 | 0.7486 | 2.3728 | 0.7033 | 0.7031 | 1.000 |
| v_dllrq_1_GATE_N_L2000 | rcv_dllrq_1_GATE_N_L2000/GATE_N | 1 | q0 | 0.7506 | 2.3684 | 0.6941 | 0.6943 | 1.000 |
| v_dfrbp_2_CLK_L2000 | rcv_dfrbp_2_CLK_L2000/CLK | 1 | q0_clk1 | 0.7486 | 2.3728 | 0.7040 | 0.7043 | 1.000 |
| v_dllrq_1_RESET_B_L2000 | rcv_dllrq_1_RESET_B_L2000/RESET_B | 1 | q1 | 0.7501 | 2.3642 | 0.7039 | 0.7020 | 1.003 |
| v_lgcp_1_CLK_L2000 | rcv_lgcp_1_CLK_L2000/CLK | 1 | en0_clk1 | 0.7398 | 2.3974 | 0.7081 | 0.7119 | 0.995 |
| v_sdfbbp_1_SET_B_L2000 | rcv_sdfbbp_1_SET_B_L2000/SET_B | 1 | q0_clk0 | 0.7409 | 2.3845 | 0.7315 | 0.7324 | 0.999 |

## Crosstalk check: parametric

Inputs: `parametric.v`, `parametric.spef`, `parametric.sdc` (top `parametric`), Liberty `sg13g2_dlhq_1.lib`, `sg13g2_dllrq_1.lib`, `sg13g2_dfrbp_2.lib`, `sg13g2_sdfrbpq_1.lib`, `sg13g2_sdfbbp_1.lib`, `sg13g2_lgcp_1.lib`, `sg13g2_dfrbpq_1.lib` and the kit's for the other cells. 222 victim nets, 1728 pin-levels: 1301 judged by a table, 49 wider than their table's width axis (decided by SPICE), 378 without a table, 17 failing by table; 118 with a SPICE verdict. OpenSTA on the SPEF: clean. **Misses (table pass, SPICE flip): 0.**

Runtime per victim: table decks: 432 (net, level), ngspice analysis 0.000 s mean, 0.000 s max; wall per task 0.004 s mean; SPICE verdicts: 118 pins, analysis 0.156 s mean, 3.936 s max per pin (all its held states). Whole case 35.1 s with 2 workers (37 ngspice runs, 1419 from the cache).

Agreement (pin-levels with a SPICE verdict):

| table \ SPICE | no flip | flip |
|---|---|---|
| pass | 52 | 0 |
| fail | 1 | 16 |
| beyond table | 49 | 0 |

Every victim pin, sorted by margin (the 30 lowest):

| net | pin | cell | quiet | aggressors (fF) | coupling fF | height V | width ns | table V | margin V | margin % | table | SPICE |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| v_sdfbbp_1_CLK_L2000 | rcv_sdfbbp_1_CLK_L2000/CLK | sg13g2_sdfbbp_1 | 1 | a_sdfbbp_1_CLK_L2000:236.19 | 236.19 | 0.7472 | 2.8196 | 0.6779 | -0.0692 | -10.2 | fail | flip (q0_clk1:flip q1_clk1:flip) |
| v_sdfrbpq_1_CLK_L2000 | rcv_sdfrbpq_1_CLK_L2000/CLK | sg13g2_sdfrbpq_1 | 1 | a_sdfrbpq_1_CLK_L2000:236.19 | 236.19 | 0.7472 | 2.8196 | 0.6846 | -0.0626 | -9.2 | fail | flip (q0_clk1:flip q1_clk1:flip) |
| v_dfrbpq_1_CLK_L2000 | rcv_dfrbpq_1_CLK_L2000/CLK | sg13g2_dfrbpq_1 | 1 | a_dfrbpq_1_CLK_L2000:236.19 | 236.19 | 0.7472 | 2.8196 | 0.6845 | -0.0626 | -9.2 | fail | flip (q0_clk1:flip q1_clk1:flip) |
| v_dllrq_1_GATE_N_L2000 | rcv_dllrq_1_GATE_N_L2000/GATE_N | sg13g2_dllrq_1 | 1 | a_dllrq_1_GATE_N_L2000:236.19 | 236.19 | 0.7496 | 2.8114 | 0.6875 | -0.0621 | -9.0 | fail | flip (q0:flip q1:flip) |
| v_dfrbp_2_CLK_L2000 | rcv_dfrbp_2_CLK_L2000/CLK | sg13g2_dfrbp_2 | 1 | a_dfrbp_2_CLK_L2000:236.19 | 236.19 | 0.7472 | 2.8196 | 0.6851 | -0.0620 | -9.1 | fail | flip (q0_clk1:flip q1_clk1:flip) |
| v_dllrq_1_RESET_B_L2000 | rcv_dllrq_1_RESET_B_L2000/RESET_B | sg13g2_dllrq_1 | 1 | a_dllrq_1_RESET_B_L2000:236.19 | 236.19 | 0.7507 | 2.8075 | 0.6932 | -0.0575 | -8.3 | fail | flip (q0:no q1:flip) |
| v_lgcp_1_CLK_L2000 | rcv_lgcp_1_CLK_L2000/CLK | sg13g2_lgcp_1 | 1 | a_lgcp_1_CLK_L2000:236.19 | 236.19 | 0.7397 | 2.8456 | 0.6864 | -0.0533 | -7.8 | fail | flip (en0_clk1:flip en1_clk1:flip) |
| v_sdfbbp_1_SET_B_L2000 | rcv_sdfbbp_1_SET_B_L2000/SET_B | sg13g2_sdfbbp_1 | 1 | a_sdfbbp_1_SET_B_L2000:236.19 | 236.19 | 0.7399 | 2.8450 | 0.6870 | -0.0529 | -7.7 | fail | flip (q0_clk0:flip q1_clk0:no q0_clk1:flip q1_clk1:no) |
| v_sdfbbp_1_RESET_B_L2000 | rcv_sdfbbp_1_RESET_B_L2000/RESET_B | sg13g2_sdfbbp_1 | 1 | a_sdfbbp_1_RESET_B_L2000:236.19 | 236.19 | 0.7548 | 2.7936 | 0.7093 | -0.0455 | -6.4 | fail | flip (q0_clk0:no q1_clk0:flip q0_clk1:no q1_clk1:flip) |
| v_dlhq_1_GATE_L2000 | rcv_dlhq_1_GATE_L2000/GATE | sg13g2_dlhq_1 | 0 | a_dlhq_1_GATE_L2000:236.19 | 236.19 | 0.7161 | 2.2455 | 0.6769 | -0.0391 | -5.8 | fail | flip (q0:flip q1:flip) |
| v_dfrbpq_1_RESET_B_L2000 | rcv_dfrbpq_1_RESET_B_L2000/RESET_B | sg13g2_dfrbpq_1 | 1 | a_dfrbpq_1_RESET_B_L2000:236.19 | 236.19 | 0.7462 | 2.8231 | 0.7091 | -0.0371 | -5.2 | fail | flip (q0_clk0:no q1_clk0:flip q0_clk1:no q1_clk1:no) |
| v_dfrbp_2_RESET_B_L2000 | rcv_dfrbp_2_RESET_B_L2000/RESET_B | sg13g2_dfrbp_2 | 1 | a_dfrbp_2_RESET_B_L2000:236.19 | 236.19 | 0.7461 | 2.8233 | 0.7165 | -0.0296 | -4.1 | fail | flip (q0_clk0:no q1_clk0:flip q0_clk1:no q1_clk1:no) |
| v_sdfrbpq_1_CLK_L2000 | rcv_sdfrbpq_1_CLK_L2000/CLK | sg13g2_sdfrbpq_1 | 0 | a_sdfrbpq_1_CLK_L2000:236.19 | 236.19 | 0.7141 | 2.2511 | 0.6968 | -0.0173 | -2.5 | fail | flip (q0_clk0:no q1_clk0:flip) |
| v_dfrbpq_1_CLK_L2000 | rcv_dfrbpq_1_CLK_L2000/CLK | sg13g2_dfrbpq_1 | 0 | a_dfrbpq_1_CLK_L2000:236.19 | 236.19 | 0.7141 | 2.2512 | 0.6982 | -0.0159 | -2.3 | fail | flip (q0_clk0:no q1_clk0:flip) |
| v_sdfbbp_1_CLK_L2000 | rcv_sdfbbp_1_CLK_L2000/CLK | sg13g2_sdfbbp_1 | 0 | a_sdfbbp_1_CLK_L2000:236.19 | 236.19 | 0.7141 | 2.2511 | 0.7007 | -0.0134 | -1.9 | fail | flip (q0_clk0:flip q1_clk0:no) |
| v_dfrbp_2_CLK_L2000 | rcv_dfrbp_2_CLK_L2000/CLK | sg13g2_dfrbp_2 | 0 | a_dfrbp_2_CLK_L2000:236.19 | 236.19 | 0.7141 | 2.2512 | 0.7013 | -0.0128 | -1.8 | fail | flip (q0_clk0:no q1_clk0:flip) |
| v_lgcp_1_CLK_L2000 | rcv_lgcp_1_CLK_L2000/CLK | sg13g2_lgcp_1 | 0 | a_lgcp_1_CLK_L2000:236.19 | 236.19 | 0.7077 | 2.2694 | 0.6993 | -0.0084 | -1.2 | fail | no flip (en0_clk0:no en1_clk0:no) |
| v_sdfbbp_1_CLK_L1400 | rcv_sdfbbp_1_CLK_L1400/CLK | sg13g2_sdfbbp_1 | 1 | a_sdfbbp_1_CLK_L1400:165.33 | 165.33 | 0.7075 | 1.8384 | 0.7090 | 0.0015 | 0.2 | pass | no flip (q0_clk1:no q1_clk1:no) |
| v_sdfrbpq_1_RESET_B_L2000 | rcv_sdfrbpq_1_RESET_B_L2000/RESET_B | sg13g2_sdfrbpq_1 | 1 | a_sdfrbpq_1_RESET_B_L2000:236.19 | 236.19 | 0.7461 | 2.8232 | 0.7477 | 0.0016 | 0.2 | pass | no flip (q0_clk0:no q1_clk0:no q0_clk1:no q1_clk1:no) |
| v_dllrq_1_GATE_N_L1400 | rcv_dllrq_1_GATE_N_L1400/GATE_N | sg13g2_dllrq_1 | 1 | a_dllrq_1_GATE_N_L1400:165.33 | 165.33 | 0.7099 | 1.8330 | 0.7130 | 0.0031 | 0.4 | pass | no flip (q0:no q1:no) |
| v_sdfrbpq_1_CLK_L1400 | rcv_sdfrbpq_1_CLK_L1400/CLK | sg13g2_sdfrbpq_1 | 1 | a_sdfrbpq_1_CLK_L1400:165.33 | 165.33 | 0.7075 | 1.8384 | 0.7140 | 0.0065 | 0.9 | pass | no flip (q0_clk1:no q1_clk1:no) |
| v_dfrbpq_1_CLK_L1400 | rcv_dfrbpq_1_CLK_L1400/CLK | sg13g2_dfrbpq_1 | 1 | a_dfrbpq_1_CLK_L1400:165.33 | 165.33 | 0.7075 | 1.8384 | 0.7140 | 0.0065 | 0.9 | pass | no flip (q0_clk1:no q1_clk1:no) |
| v_dfrbp_2_CLK_L1400 | rcv_dfrbp_2_CLK_L1400/CLK | sg13g2_dfrbp_2 | 1 | a_dfrbp_2_CLK_L1400:165.33 | 165.33 | 0.7075 | 1.8384 | 0.7147 | 0.0073 | 1.0 | pass | no flip (q0_clk1:no q1_clk1:no) |
| v_lgcp_1_CLK_L1400 | rcv_lgcp_1_CLK_L1400/CLK | sg13g2_lgcp_1 | 1 | a_lgcp_1_CLK_L1400:165.33 | 165.33 | 0.6999 | 1.8554 | 0.7115 | 0.0115 | 1.6 | pass | no flip (en0_clk1:no en1_clk1:no) |
| v_dllrq_1_RESET_B_L1400 | rcv_dllrq_1_RESET_B_L1400/RESET_B | sg13g2_dllrq_1 | 1 | a_dllrq_1_RESET_B_L1400:165.33 | 165.33 | 0.7110 | 1.8305 | 0.7228 | 0.0118 | 1.6 | pass | no flip (q0:no q1:no) |
| v_sdfbbp_1_SET_B_L1400 | rcv_sdfbbp_1_SET_B_L1400/SET_B | sg13g2_sdfbbp_1 | 1 | a_sdfbbp_1_SET_B_L1400:165.33 | 165.33 | 0.7001 | 1.8550 | 0.7234 | 0.0232 | 3.2 | pass | no flip (q0_clk0:no q1_clk0:no q0_clk1:no q1_clk1:no) |
| v_dfrbpq_1_RESET_B_L1400 | rcv_dfrbpq_1_RESET_B_L1400/RESET_B | sg13g2_dfrbpq_1 | 1 | a_dfrbpq_1_RESET_B_L1400:165.33 | 165.33 | 0.7064 | 1.8408 | 0.7404 | 0.0340 | 4.6 | pass | no flip (q0_clk0:no q1_clk0:no q0_clk1:no q1_clk1:no) |
| v_sdfbbp_1_RESET_B_L1400 | rcv_sdfbbp_1_RESET_B_L1400/RESET_B | sg13g2_sdfbbp_1 | 1 | a_sdfbbp_1_RESET_B_L1400:165.33 | 165.33 | 0.7149 | 1.8218 | 0.7526 | 0.0377 | 5.0 | pass | no flip (q0_clk0:no q1_clk0:no q0_clk1:no q1_clk1:no) |
| v_dfrbp_2_RESET_B_L1400 | rcv_dfrbp_2_RESET_B_L1400/RESET_B | sg13g2_dfrbp_2 | 1 | a_dfrbp_2_RESET_B_L1400:165.33 | 165.33 | 0.7064 | 1.8409 | 0.7505 | 0.0441 | 5.9 | pass | no flip (q0_clk0:no q1_clk0:no q0_clk1:no q1_clk1:no) |
| v_dlhq_1_GATE_L1400 | rcv_dlhq_1_GATE_L1400/GATE | sg13g2_dlhq_1 | 0 | a_dlhq_1_GATE_L1400:165.33 | 165.33 | 0.6360 | 1.4742 | 0.7058 | 0.0697 | 9.9 | pass | no flip (q0:no q1:no) |

## Crosstalk check: gcd

Inputs: `gcd.v`, `gcd.spef`, `gcd.sdc` (top `gcd`), Liberty `sg13g2_dlhq_1.lib`, `sg13g2_dllrq_1.lib`, `sg13g2_dfrbp_2.lib`, `sg13g2_sdfrbpq_1.lib`, `sg13g2_sdfbbp_1.lib`, `sg13g2_lgcp_1.lib`, `sg13g2_dfrbpq_1.lib` and the kit's for the other cells. 78 victim nets, 175 pin-levels: 175 judged by a table, 0 wider than their table's width axis (decided by SPICE), 0 without a table, 0 failing by table; 20 with a SPICE verdict. OpenSTA on the SPEF: clean. **Misses (table pass, SPICE flip): 0.**

Runtime per victim: table decks: 68 (net, level), ngspice analysis 0.000 s mean, 0.000 s max; wall per task 0.003 s mean; SPICE verdicts: 20 pins, analysis 2.608 s mean, 9.574 s max per pin (all its held states). Whole case 42.5 s with 2 workers (34 ngspice runs, 138 from the cache).

Agreement (pin-levels with a SPICE verdict):

| table \ SPICE | no flip | flip |
|---|---|---|
| pass | 20 | 0 |
| fail | 0 | 0 |
| beyond table | 0 | 0 |

Every victim pin, sorted by margin (the 30 lowest):

| net | pin | cell | quiet | aggressors (fF) | coupling fF | height V | width ns | table V | margin V | margin % | table | SPICE |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| clknet_3_3__leaf_clk | dpath.a_reg.out[10]$_DFFE_PP_/CLK | sg13g2_dfrbpq_1 | 0 | dpath.a_lt_b$in1[9]:0.95 net142:0.91 _231_:0.65 dpath.a_lt_b$in0[11]:0.56 | 4.56 | 0.0036 | 0.4087 | 0.8924 | 0.8888 | 99.6 | pass |  |
| clknet_3_3__leaf_clk | dpath.a_reg.out[7]$_DFFE_PP_/CLK | sg13g2_dfrbpq_1 | 0 | dpath.a_lt_b$in1[9]:0.95 net142:0.91 _231_:0.65 dpath.a_lt_b$in0[11]:0.56 | 4.56 | 0.0040 | 0.4034 | 0.8947 | 0.8907 | 99.5 | pass |  |
| clknet_3_3__leaf_clk | dpath.b_reg.out[12]$_DFFE_PP_/CLK | sg13g2_dfrbpq_1 | 0 | dpath.a_lt_b$in1[9]:0.95 net142:0.91 _231_:0.65 dpath.a_lt_b$in0[11]:0.56 | 4.56 | 0.0037 | 0.4029 | 0.8949 | 0.8912 | 99.6 | pass |  |
| clknet_3_3__leaf_clk | dpath.b_reg.out[10]$_DFFE_PP_/CLK | sg13g2_dfrbpq_1 | 0 | dpath.a_lt_b$in1[9]:0.95 net142:0.91 _231_:0.65 dpath.a_lt_b$in0[11]:0.56 | 4.56 | 0.0037 | 0.4028 | 0.8949 | 0.8912 | 99.6 | pass |  |
| clknet_3_7__leaf_clk | dpath.a_reg.out[8]$_DFFE_PP_/CLK | sg13g2_dfrbpq_1 | 0 | net136:0.41 net147:0.40 net64:0.39 _028_:0.24 | 1.60 | 0.0021 | 0.2895 | 0.9647 | 0.9625 | 99.8 | pass |  |
| clknet_3_7__leaf_clk | dpath.b_reg.out[8]$_DFFE_PP_/CLK | sg13g2_dfrbpq_1 | 0 | net136:0.41 net147:0.40 net64:0.39 _028_:0.24 | 1.60 | 0.0021 | 0.2895 | 0.9647 | 0.9625 | 99.8 | pass |  |
| clknet_3_6__leaf_clk | dpath.a_reg.out[9]$_DFFE_PP_/CLK | sg13g2_dfrbpq_1 | 0 | _249_:0.08 | 0.07 | 0.0001 | 0.2887 | 0.9653 | 0.9652 | 100.0 | pass |  |
| clknet_3_6__leaf_clk | dpath.b_reg.out[9]$_DFFE_PP_/CLK | sg13g2_dfrbpq_1 | 0 | _249_:0.08 | 0.07 | 0.0001 | 0.2887 | 0.9653 | 0.9652 | 100.0 | pass |  |
| clknet_3_6__leaf_clk | dpath.a_reg.out[11]$_DFFE_PP_/CLK | sg13g2_dfrbpq_1 | 0 | _249_:0.08 | 0.07 | 0.0001 | 0.2887 | 0.9653 | 0.9653 | 100.0 | pass |  |
| clknet_3_6__leaf_clk | dpath.b_reg.out[11]$_DFFE_PP_/CLK | sg13g2_dfrbpq_1 | 0 | _249_:0.08 | 0.07 | 0.0001 | 0.2886 | 0.9654 | 0.9653 | 100.0 | pass | no flip (q0_clk0:no q1_clk0:no) |
| clknet_3_7__leaf_clk | dpath.a_reg.out[0]$_DFFE_PP_/CLK | sg13g2_dfrbpq_1 | 0 | net136:0.41 net147:0.40 net64:0.39 _028_:0.24 | 1.60 | 0.0024 | 0.2851 | 0.9682 | 0.9658 | 99.8 | pass |  |
| clknet_3_7__leaf_clk | dpath.b_reg.out[1]$_DFFE_PP_/CLK | sg13g2_dfrbpq_1 | 0 | net136:0.41 net147:0.40 net64:0.39 _028_:0.24 | 1.60 | 0.0027 | 0.2760 | 0.9761 | 0.9734 | 99.7 | pass |  |
| clknet_3_0__leaf_clk | dpath.b_reg.out[15]$_DFFE_PP_/CLK | sg13g2_dfrbpq_1 | 0 | net68:0.68 _173_:0.45 net150:0.39 net87:0.23 | 1.78 | 0.0023 | 0.2629 | 0.9896 | 0.9873 | 99.8 | pass |  |
| clknet_3_0__leaf_clk | ctrl.state.out[2]$_DFF_P_/CLK | sg13g2_dfrbpq_1 | 0 | net68:0.68 _173_:0.45 net150:0.39 net87:0.23 | 1.78 | 0.0024 | 0.2626 | 0.9899 | 0.9875 | 99.8 | pass |  |
| clknet_3_0__leaf_clk | ctrl.state.out[0]$_DFF_P_/CLK | sg13g2_dfrbpq_1 | 0 | net68:0.68 _173_:0.45 net150:0.39 net87:0.23 | 1.78 | 0.0028 | 0.2622 | 0.9904 | 0.9875 | 99.7 | pass | no flip (q0_clk0:no q1_clk0:no) |
| clknet_3_0__leaf_clk | dpath.a_reg.out[15]$_DFFE_PP_/CLK | sg13g2_dfrbpq_1 | 0 | net68:0.68 _173_:0.45 net150:0.39 net87:0.23 | 1.78 | 0.0020 | 0.2629 | 0.9896 | 0.9876 | 99.8 | pass |  |
| clknet_3_0__leaf_clk | ctrl.state.out[1]$_DFF_P_/CLK | sg13g2_dfrbpq_1 | 0 | net68:0.68 _173_:0.45 net150:0.39 net87:0.23 | 1.78 | 0.0027 | 0.2606 | 0.9920 | 0.9893 | 99.7 | pass |  |
| clknet_3_1__leaf_clk | dpath.b_reg.out[0]$_DFFE_PP_/CLK | sg13g2_dfrbpq_1 | 0 | _199_:0.87 net134:0.51 dpath.a_lt_b$in1[0]:0.47 _190_:0.45 | 2.82 | 0.0042 | 0.2563 | 0.9967 | 0.9925 | 99.6 | pass |  |
| net5 | dpath.a_reg.out[11]$_DFFE_PP_/RESET_B | sg13g2_dfrbpq_1 | 1 | _228_:0.18 dpath.a_lt_b$in0[9]:0.13 | 0.31 | 0.0036 | 0.3681 | 0.9986 | 0.9950 | 99.6 | pass |  |
| clknet_3_1__leaf_clk | dpath.b_reg.out[7]$_DFFE_PP_/CLK | sg13g2_dfrbpq_1 | 0 | _199_:0.87 net134:0.51 dpath.a_lt_b$in1[0]:0.47 _190_:0.45 | 2.82 | 0.0043 | 0.2537 | 0.9995 | 0.9952 | 99.6 | pass |  |
| clknet_3_1__leaf_clk | dpath.a_reg.out[4]$_DFFE_PP_/CLK | sg13g2_dfrbpq_1 | 0 | _199_:0.87 net134:0.51 dpath.a_lt_b$in1[0]:0.47 _190_:0.45 | 2.82 | 0.0041 | 0.2271 | 1.0304 | 1.0263 | 99.6 | pass |  |
| clknet_3_1__leaf_clk | dpath.b_reg.out[4]$_DFFE_PP_/CLK | sg13g2_dfrbpq_1 | 0 | _199_:0.87 net134:0.51 dpath.a_lt_b$in1[0]:0.47 _190_:0.45 | 2.82 | 0.0041 | 0.2271 | 1.0304 | 1.0263 | 99.6 | pass |  |
| net25 | dpath.b_reg.out[15]$_DFFE_PP_/RESET_B | sg13g2_dfrbpq_1 | 1 | net77:0.14 | 0.14 | 0.0021 | 0.3000 | 1.0574 | 1.0552 | 99.8 | pass | no flip (q0_clk0:no q1_clk0:no q0_clk1:no q1_clk1:no) |
| clknet_3_5__leaf_clk | dpath.a_reg.out[1]$_DFFE_PP_/CLK | sg13g2_dfrbpq_1 | 0 | clknet_3_4__leaf_clk:0.70 _156_:0.52 _160_:0.44 dpath.a_lt_b$in1[2]:0.29 | 2.81 | 0.0055 | 0.2009 | 1.0676 | 1.0621 | 99.5 | pass |  |
| clknet_3_5__leaf_clk | dpath.a_reg.out[6]$_DFFE_PP_/CLK | sg13g2_dfrbpq_1 | 0 | clknet_3_4__leaf_clk:0.70 _156_:0.52 _160_:0.44 dpath.a_lt_b$in1[2]:0.29 | 2.81 | 0.0056 | 0.2004 | 1.0684 | 1.0628 | 99.5 | pass |  |
| clknet_3_5__leaf_clk | dpath.a_reg.out[2]$_DFFE_PP_/CLK | sg13g2_dfrbpq_1 | 0 | clknet_3_4__leaf_clk:0.70 _156_:0.52 _160_:0.44 dpath.a_lt_b$in1[2]:0.29 | 2.81 | 0.0055 | 0.1977 | 1.0729 | 1.0674 | 99.5 | pass |  |
| net2 | ctrl.state.out[2]$_DFF_P_/RESET_B | sg13g2_dfrbpq_1 | 1 | net77:0.39 | 0.39 | 0.0059 | 0.2828 | 1.0760 | 1.0701 | 99.5 | pass |  |
| clknet_3_5__leaf_clk | dpath.a_reg.out[3]$_DFFE_PP_/CLK | sg13g2_dfrbpq_1 | 0 | clknet_3_4__leaf_clk:0.70 _156_:0.52 _160_:0.44 dpath.a_lt_b$in1[2]:0.29 | 2.81 | 0.0057 | 0.1949 | 1.0776 | 1.0719 | 99.5 | pass |  |
| clknet_3_3__leaf_clk | dpath.a_reg.out[10]$_DFFE_PP_/CLK | sg13g2_dfrbpq_1 | 1 | dpath.a_lt_b$in1[9]:0.95 net142:0.91 _231_:0.65 dpath.a_lt_b$in0[11]:0.56 | 4.56 | 0.0087 | 0.3002 | 1.0852 | 1.0765 | 99.2 | pass |  |
| clknet_3_3__leaf_clk | dpath.a_reg.out[7]$_DFFE_PP_/CLK | sg13g2_dfrbpq_1 | 1 | dpath.a_lt_b$in1[9]:0.95 net142:0.91 _231_:0.65 dpath.a_lt_b$in0[11]:0.56 | 4.56 | 0.0092 | 0.2995 | 1.0863 | 1.0771 | 99.2 | pass |  |

## With the full width axes (2026-12-17)

`wunoise crosstalk lines parametric --lib out/liberty/<the six cells>.lib out/xt/liberty/sg13g2_dfrbpq_1.lib --cells <the six> sg13g2_dfrbpq_1 --jobs 3 --report out/crosstalk_report.md`,
on the libraries of the typ study with the full axes (every table to at least 64x the log grid's widest,
a table with finite heights to where they are within 1 mV of its static thresholds,
[glitch truth](../docs/glitch-truth.md#each-tables-width-axis)) and of
`wunoise study --cells sg13g2_dfrbpq_1 --out out/xt` on the same code; 3 workers on 3 of the 8 shared cores:

| case | victim nets | pin-levels | judged by table | beyond table | no table | table fails | SPICE verdicts | SPICE flips | misses | OpenSTA on the SPEF | wall s (workers) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| lines | 19 | 42 | 33 | 0 | 9 | 0 | 20 | 0 | 0 | clean | 11.5 (3) |
| parametric | 222 | 1728 | 1350 | 0 | 378 | 17 | 87 | 16 | 0 | clean | 129.4 (3) |

The 55 pin-levels that were `beyond table` above (D, SCD, SCE, lgcp_1 GATE: glitches of 1.5-3 ns on
tables immune at every width of their 10-point axis, to 1-1.4 ns) are now judged by their tables, which
reach 64 ns (89.6 ns for sdfbbp_1) by direct runs, immune there as in their static sweeps: all pass
(table fails 0 and 17, as before), as the SPICE verdicts above found (no flip in any of the 55); this
run has no miss. gcd was not rerun (0 beyond table before).

## Summary of the three cases (2026-12-16 20:50 UTC)

Recorded beside the run above (the typ Liberty of the six cells with per-table width axes and
dfrbpq_1's, 2 workers, load 8): 0 misses on the three cases, OpenSTA read every SPEF clean.
`lines`: 42 pin-levels, 27 judged by a table (all pass), 6 beyond the table, 9 without one; 26
SPICE verdicts, no flip; the largest glitch 0.41 V (sdfrbpq_1 RESET_B held high, 0.39 V at 1.86 ns,
margin 0.40 V). `parametric` (1 728 pin-levels over the seven cells): the glitch grows to
0.71-0.76 V at 2 mm; 17 pin-levels fail by table, all at 2 mm and none shorter, and 16 of them flip
in SPICE at 2 mm and not at 1.4 mm (dlhq_1 GATE held low, dllrq_1 GATE_N and RESET_B, CLK of the
four flops at both levels, their RESET_B and SET_B); lgcp_1 CLK held low fails by table and does not
flip (a false alarm); no D pin flips. `gcd`: 78 victim nets, 175 pin-levels, the largest glitch
47 mV (a D net, 1.35 fF), all pass by table, 20 SPICE verdicts without a flip. The equal-area
triangle against the real waveform on 7 pins: the real glitch flips at 0.995-1.012 times the
triangle's height (within 0.5 % optimistic on RESET_B, 1.2 % pessimistic on GATE and CLK).
sg13g2_dfrbpq_1 characterised (`wunoise study --cells sg13g2_dfrbpq_1`): playback worst 1.49 %,
CLK->Q against the kit's median 2.1-3.2 %, worst -8.8 %.
