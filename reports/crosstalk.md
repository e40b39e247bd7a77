# Crosstalk glitch check (issue 18)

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

This file: `wunoise crosstalk lines parametric gcd --lib out/ci/liberty/sg13g2_dlhq_1.lib out/ci/liberty/sg13g2_dfrbp_2.lib out/dfrbpq/liberty/sg13g2_dfrbpq_1.lib --cells sg13g2_dlhq_1 sg13g2_dfrbp_2 sg13g2_dfrbpq_1 --no-cache --jobs 3 --out out --quiet --report reports/crosstalk.md`, load average 26.5 before and 29.3 after on 8 cores, 2026-12-16 18:34 UTC.

| case | victim nets | pin-levels | judged by table | beyond table | no table | table fails | SPICE verdicts | SPICE flips | misses | OpenSTA on the SPEF | wall s (workers) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| lines | 19 | 42 | 3 | 5 | 34 | 0 | 8 | 0 | 0 | clean | 42.7 (3) |
| parametric | 75 | 396 | 285 | 39 | 72 | 0 | 59 | 7 | 0 | clean | 385.3 (3) |
| gcd | 78 | 175 | 175 | 0 | 0 | 0 | 20 | 0 | 0 | clean | 96.3 (3) |

## Crosstalk check: lines

Inputs: `xtalk_lines.v`, `xtalk_lines.spef`, `xtalk_lines.sdc` (top `xtalk_lines`), Liberty `sg13g2_dlhq_1.lib`, `sg13g2_dfrbp_2.lib`, `sg13g2_dfrbpq_1.lib` and the kit's for the other cells. 19 victim nets, 42 pin-levels: 3 judged by a table, 5 wider than their table's width axis (decided by SPICE), 34 without a table, 0 failing by table; 8 with a SPICE verdict. OpenSTA on the SPEF: clean. **Misses (table pass, SPICE flip): 0.**

Runtime per victim: table decks: 32 (net, level), ngspice analysis 0.079 s mean, 0.198 s max; wall per task 1.009 s mean; SPICE verdicts: 8 pins, analysis 3.489 s mean, 6.715 s max per pin (all its held states). Whole case 42.7 s with 3 workers (64 ngspice runs, 0 from the cache).

Agreement (pin-levels with a SPICE verdict):

| table \ SPICE | no flip | flip |
|---|---|---|
| pass | 3 | 0 |
| fail | 0 | 0 |
| beyond table | 5 | 0 |

Every victim pin, sorted by margin (the 30 lowest):

| net | pin | cell | quiet | aggressors (fF) | coupling fF | height V | width ns | table V | margin V | margin % | table | SPICE |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| v0 | r_dlhq/GATE | sg13g2_dlhq_1 | 0 | a0:21.38 v1:17.79 a0_out:0.08 | 39.25 | 0.2931 | 0.4313 | 0.8442 | 0.5511 | 65.3 | pass | no flip (q0:no q1:no) |
| v6 | r_dfrbp/CLK | sg13g2_dfrbp_2 | 1 | v5:77.58 v7:1.03 | 78.61 | 0.2197 | 2.0186 | 0.7758 | 0.5561 | 71.7 | beyond table | no flip (q0_clk1:no q1_clk1:no) |
| v6 | r_dfrbp/CLK | sg13g2_dfrbp_2 | 0 | v5:77.58 v7:1.03 | 78.61 | 0.1174 | 2.4341 | 0.7676 | 0.6502 | 84.7 | beyond table | no flip (q0_clk0:no q1_clk0:no) |
| v7 | r_dfrbp/RESET_B | sg13g2_dfrbp_2 | 1 | v6:1.03 | 1.03 | 0.0023 | 1.9106 | 0.8215 | 0.8192 | 99.7 | beyond table | no flip (q0_clk0:no q1_clk0:no q0_clk1:no q1_clk1:no) |
| v5 | r_dfrbp/D | sg13g2_dfrbp_2 | 1 | v6:77.58 a5_out:0.72 | 78.30 | 0.2170 | 2.0341 | 1.2000 | 0.9830 | 81.9 | beyond table | no flip (q1_clk0:no q1_clk1:no) |
| v1 | r_dlhq/D | sg13g2_dlhq_1 | 1 | v0:17.79 v1_in:1.19 | 18.98 | 0.1190 | 0.7510 | 1.2000 | 1.0810 | 90.1 | pass | no flip (q1:no) |
| v5 | r_dfrbp/D | sg13g2_dfrbp_2 | 0 | v6:77.58 a5_out:0.72 | 78.30 | 0.1153 | 2.4640 | 1.2000 | 1.0847 | 90.4 | beyond table | no flip (q0_clk0:no q0_clk1:no) |
| v1 | r_dlhq/D | sg13g2_dlhq_1 | 0 | v0:17.79 v1_in:1.19 | 18.98 | 0.0596 | 0.8768 | 1.2000 | 1.1404 | 95.0 | pass | no flip (q0:no) |
| scd | r_sdfbbp/SCD | sg13g2_sdfbbp_1 | 0 | v9:15.72 | 15.72 | 0.0201 | 1.9814 |  |  |  | no table |  |
| scd | r_sdfbbp/SCD | sg13g2_sdfbbp_1 | 1 | v9:15.72 | 15.72 | 0.0458 | 1.5096 |  |  |  | no table |  |
| scd | r_sdfrbpq/SCD | sg13g2_sdfrbpq_1 | 0 | v9:15.72 | 15.72 | 0.0217 | 1.9815 |  |  |  | no table |  |
| scd | r_sdfrbpq/SCD | sg13g2_sdfrbpq_1 | 1 | v9:15.72 | 15.72 | 0.0479 | 1.5098 |  |  |  | no table |  |
| sce | r_sdfbbp/SCE | sg13g2_sdfbbp_1 | 0 |  | 0.00 | 0.0000 | 0.0000 |  |  |  | no table |  |
| sce | r_sdfbbp/SCE | sg13g2_sdfbbp_1 | 1 |  | 0.00 | 0.0000 | 0.0000 |  |  |  | no table |  |
| sce | r_sdfrbpq/SCE | sg13g2_sdfrbpq_1 | 0 |  | 0.00 | 0.0000 | 0.0000 |  |  |  | no table |  |
| sce | r_sdfrbpq/SCE | sg13g2_sdfrbpq_1 | 1 |  | 0.00 | 0.0000 | 0.0000 |  |  |  | no table |  |
| set_n | r_sdfbbp/SET_B | sg13g2_sdfbbp_1 | 0 |  | 0.00 | 0.0000 | 0.0000 |  |  |  | no table |  |
| set_n | r_sdfbbp/SET_B | sg13g2_sdfbbp_1 | 1 |  | 0.00 | 0.0000 | 0.0000 |  |  |  | no table |  |
| v0 | r_dlhq/GATE | sg13g2_dlhq_1 | 1 | a0:21.38 v1:17.79 a0_out:0.08 | 39.25 | 0.3716 | 0.5659 |  |  |  | no table |  |
| v10 | r_sdfrbpq/RESET_B | sg13g2_sdfrbpq_1 | 0 | v8:62.18 a8:61.27 v9:1.08 | 124.54 | 0.3334 | 1.3859 |  |  |  | no table |  |
| v10 | r_sdfrbpq/RESET_B | sg13g2_sdfrbpq_1 | 1 | v8:62.18 a8:61.27 v9:1.08 | 124.54 | 0.3899 | 1.8648 |  |  |  | no table |  |
| v11 | r_sdfbbp/D | sg13g2_sdfbbp_1 | 0 | a11:45.78 v12:1.45 | 47.23 | 0.3317 | 0.5110 |  |  |  | no table |  |
| v11 | r_sdfbbp/D | sg13g2_sdfbbp_1 | 1 | a11:45.78 v12:1.45 | 47.23 | 0.4126 | 0.6404 |  |  |  | no table |  |
| v12 | r_sdfbbp/CLK | sg13g2_sdfbbp_1 | 0 | v13:46.31 v11:1.45 | 47.76 | 0.1155 | 1.3273 |  |  |  | no table |  |
| v12 | r_sdfbbp/CLK | sg13g2_sdfbbp_1 | 1 | v13:46.31 v11:1.45 | 47.76 | 0.2218 | 1.1282 |  |  |  | no table |  |
| v13 | r_sdfbbp/RESET_B | sg13g2_sdfbbp_1 | 0 | v12:46.31 | 46.31 | 0.1002 | 1.4928 |  |  |  | no table |  |
| v13 | r_sdfbbp/RESET_B | sg13g2_sdfbbp_1 | 1 | v12:46.31 | 46.31 | 0.2033 | 1.1979 |  |  |  | no table |  |
| v14 | r_lgcp/GATE | sg13g2_lgcp_1 | 0 | a14:30.58 | 30.58 | 0.2937 | 0.3512 |  |  |  | no table |  |
| v14 | r_lgcp/GATE | sg13g2_lgcp_1 | 1 | a14:30.58 | 30.58 | 0.3983 | 0.4164 |  |  |  | no table |  |
| v15 | r_lgcp/CLK | sg13g2_lgcp_1 | 0 |  | 0.00 | 0.0000 | 0.0000 |  |  |  | no table |  |

## Parametric lines: the length at which each pin first fails

Per-length RC: setRC.tcl Metal3 R 1.543 ohm/um, C 0.1828 fF/um; rcx_patterns.rules Metal 3 OVER 0 at 0.21 um: Cc 0.1181 fF/um. Victim driver sg13g2_inv_1, aggressor driver sg13g2_buf_4 (its slew from OpenSTA on the SPEF), lengths 50, 100, 200, 300, 500, 700, 1000, 1400, 2000 um. SPICE: per pin and level from 2 mm down to the first length that does not flip (the glitch grows with length), besides the check's own selection. Empty: none up to 2 mm. Beyond the table: the glitch is wider than the table's width axis and below its last height (not judged by it).

| cell | pin | quiet | first fail by table (um) | first beyond the table (um) | first flip in SPICE (um) | glitch at 2 mm (V) |
|---|---|---|---|---|---|---|
| sg13g2_dfrbp_2 | CLK | 0 |  | 1000 | 2000 | 0.714 |
| sg13g2_dfrbp_2 | CLK | 1 |  | 1000 | 2000 | 0.747 |
| sg13g2_dfrbp_2 | D | 0 |  | 1000 |  | 0.722 |
| sg13g2_dfrbp_2 | D | 1 |  | 1000 |  | 0.757 |
| sg13g2_dfrbp_2 | RESET_B | 1 |  | 1000 | 2000 | 0.746 |
| sg13g2_dfrbpq_1 | CLK | 0 |  | 1000 | 2000 | 0.714 |
| sg13g2_dfrbpq_1 | CLK | 1 |  | 1000 | 2000 | 0.747 |
| sg13g2_dfrbpq_1 | D | 0 |  | 1000 |  | 0.722 |
| sg13g2_dfrbpq_1 | D | 1 |  | 1000 |  | 0.757 |
| sg13g2_dfrbpq_1 | RESET_B | 1 |  | 1000 | 2000 | 0.746 |
| sg13g2_dlhq_1 | D | 0 |  | 1000 |  | 0.718 |
| sg13g2_dlhq_1 | D | 1 |  | 1000 |  | 0.752 |
| sg13g2_dlhq_1 | GATE | 0 |  | 1000 | 2000 | 0.716 |

### The real waveform against its triangle (equal peak, equal area)

The real glitch's flipping height: its aggressors' swing scaled until the cell's output switches (bisected to 1 mV of glitch height); the triangle's: bisected directly at the same base width in the same held state. ratio = real / triangle: above 1 the triangle (so the table) is pessimistic.

| net | pin | quiet | state | height V | width ns | real flips at V | triangle flips at V | ratio |
|---|---|---|---|---|---|---|---|---|
| v_dlhq_1_GATE_L2000 | rcv_dlhq_1_GATE_L2000/GATE | 0 | q0 | 0.7159 | 2.0802 | 0.7082 | 0.6996 | 1.012 |
| v_dfrbpq_1_CLK_L2000 | rcv_dfrbpq_1_CLK_L2000/CLK | 1 | q0_clk1 | 0.7486 | 2.3728 | 0.7033 | 0.7031 | 1.000 |
| v_dfrbp_2_CLK_L2000 | rcv_dfrbp_2_CLK_L2000/CLK | 1 | q0_clk1 | 0.7486 | 2.3728 | 0.7040 | 0.7043 | 1.000 |
| v_dfrbpq_1_CLK_L2000 | rcv_dfrbpq_1_CLK_L2000/CLK | 0 | q1_clk0 | 0.7144 | 2.0832 | 0.7102 | 0.7020 | 1.012 |
| v_dfrbp_2_CLK_L2000 | rcv_dfrbp_2_CLK_L2000/CLK | 0 | q1_clk0 | 0.7144 | 2.0832 | 0.7130 | 0.7049 | 1.012 |
| v_dfrbpq_1_RESET_B_L2000 | rcv_dfrbpq_1_RESET_B_L2000/RESET_B | 1 | q1_clk0 | 0.7450 | 2.3783 | 0.7151 | 0.7184 | 0.996 |
| v_dfrbp_2_RESET_B_L2000 | rcv_dfrbp_2_RESET_B_L2000/RESET_B | 1 | q1_clk0 | 0.7450 | 2.3782 | 0.7232 | 0.7266 | 0.995 |

## Crosstalk check: parametric

Inputs: `parametric.v`, `parametric.spef`, `parametric.sdc` (top `parametric`), Liberty `sg13g2_dlhq_1.lib`, `sg13g2_dfrbp_2.lib`, `sg13g2_dfrbpq_1.lib` and the kit's for the other cells. 75 victim nets, 396 pin-levels: 285 judged by a table, 39 wider than their table's width axis (decided by SPICE), 72 without a table, 0 failing by table; 59 with a SPICE verdict. OpenSTA on the SPEF: clean. **Misses (table pass, SPICE flip): 0.**

Runtime per victim: table decks: 144 (net, level), ngspice analysis 0.165 s mean, 0.536 s max; wall per task 1.319 s mean; SPICE verdicts: 59 pins, analysis 7.157 s mean, 70.353 s max per pin (all its held states). Whole case 385.3 s with 3 workers (539 ngspice runs, 204 from the cache).

Agreement (pin-levels with a SPICE verdict):

| table \ SPICE | no flip | flip |
|---|---|---|
| pass | 20 | 0 |
| fail | 0 | 0 |
| beyond table | 32 | 7 |

Every victim pin, sorted by margin (the 30 lowest):

| net | pin | cell | quiet | aggressors (fF) | coupling fF | height V | width ns | table V | margin V | margin % | table | SPICE |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| v_dlhq_1_GATE_L2000 | rcv_dlhq_1_GATE_L2000/GATE | sg13g2_dlhq_1 | 0 | a_dlhq_1_GATE_L2000:236.19 | 236.19 | 0.7161 | 2.2455 | 0.7354 | 0.0193 | 2.6 | beyond table | flip (q0:flip q1:flip) |
| v_dfrbpq_1_CLK_L2000 | rcv_dfrbpq_1_CLK_L2000/CLK | sg13g2_dfrbpq_1 | 1 | a_dfrbpq_1_CLK_L2000:236.19 | 236.19 | 0.7472 | 2.8196 | 0.7746 | 0.0274 | 3.5 | beyond table | flip (q0_clk1:flip q1_clk1:flip) |
| v_dfrbp_2_CLK_L2000 | rcv_dfrbp_2_CLK_L2000/CLK | sg13g2_dfrbp_2 | 1 | a_dfrbp_2_CLK_L2000:236.19 | 236.19 | 0.7472 | 2.8196 | 0.7758 | 0.0286 | 3.7 | beyond table | flip (q0_clk1:flip q1_clk1:flip) |
| v_dfrbpq_1_CLK_L2000 | rcv_dfrbpq_1_CLK_L2000/CLK | sg13g2_dfrbpq_1 | 0 | a_dfrbpq_1_CLK_L2000:236.19 | 236.19 | 0.7141 | 2.2512 | 0.7617 | 0.0476 | 6.2 | beyond table | flip (q0_clk0:no q1_clk0:flip) |
| v_dfrbp_2_CLK_L2000 | rcv_dfrbp_2_CLK_L2000/CLK | sg13g2_dfrbp_2 | 0 | a_dfrbp_2_CLK_L2000:236.19 | 236.19 | 0.7141 | 2.2512 | 0.7676 | 0.0535 | 7.0 | beyond table | flip (q0_clk0:no q1_clk0:flip) |
| v_dfrbpq_1_RESET_B_L2000 | rcv_dfrbpq_1_RESET_B_L2000/RESET_B | sg13g2_dfrbpq_1 | 1 | a_dfrbpq_1_RESET_B_L2000:236.19 | 236.19 | 0.7462 | 2.8231 | 0.8051 | 0.0589 | 7.3 | beyond table | flip (q0_clk0:no q1_clk0:flip q0_clk1:no q1_clk1:no) |
| v_dfrbpq_1_CLK_L1400 | rcv_dfrbpq_1_CLK_L1400/CLK | sg13g2_dfrbpq_1 | 1 | a_dfrbpq_1_CLK_L1400:165.33 | 165.33 | 0.7075 | 1.8384 | 0.7746 | 0.0671 | 8.7 | beyond table | no flip (q0_clk1:no q1_clk1:no) |
| v_dfrbp_2_CLK_L1400 | rcv_dfrbp_2_CLK_L1400/CLK | sg13g2_dfrbp_2 | 1 | a_dfrbp_2_CLK_L1400:165.33 | 165.33 | 0.7075 | 1.8384 | 0.7758 | 0.0683 | 8.8 | beyond table | no flip (q0_clk1:no q1_clk1:no) |
| v_dfrbp_2_RESET_B_L2000 | rcv_dfrbp_2_RESET_B_L2000/RESET_B | sg13g2_dfrbp_2 | 1 | a_dfrbp_2_RESET_B_L2000:236.19 | 236.19 | 0.7461 | 2.8233 | 0.8215 | 0.0754 | 9.2 | beyond table | flip (q0_clk0:no q1_clk0:flip q0_clk1:no q1_clk1:no) |
| v_dfrbpq_1_RESET_B_L1400 | rcv_dfrbpq_1_RESET_B_L1400/RESET_B | sg13g2_dfrbpq_1 | 1 | a_dfrbpq_1_RESET_B_L1400:165.33 | 165.33 | 0.7064 | 1.8408 | 0.8051 | 0.0987 | 12.3 | beyond table | no flip (q0_clk0:no q1_clk0:no q0_clk1:no q1_clk1:no) |
| v_dlhq_1_GATE_L1400 | rcv_dlhq_1_GATE_L1400/GATE | sg13g2_dlhq_1 | 0 | a_dlhq_1_GATE_L1400:165.33 | 165.33 | 0.6360 | 1.4742 | 0.7354 | 0.0993 | 13.5 | beyond table | no flip (q0:no q1:no) |
| v_dfrbpq_1_CLK_L1000 | rcv_dfrbpq_1_CLK_L1000/CLK | sg13g2_dfrbpq_1 | 1 | a_dfrbpq_1_CLK_L1000:118.10 | 118.10 | 0.6600 | 1.2689 | 0.7746 | 0.1147 | 14.8 | beyond table | no flip (q0_clk1:no q1_clk1:no) |
| v_dfrbp_2_RESET_B_L1400 | rcv_dfrbp_2_RESET_B_L1400/RESET_B | sg13g2_dfrbp_2 | 1 | a_dfrbp_2_RESET_B_L1400:165.33 | 165.33 | 0.7064 | 1.8409 | 0.8215 | 0.1151 | 14.0 | beyond table | no flip (q0_clk0:no q1_clk0:no q0_clk1:no q1_clk1:no) |
| v_dfrbp_2_CLK_L1000 | rcv_dfrbp_2_CLK_L1000/CLK | sg13g2_dfrbp_2 | 1 | a_dfrbp_2_CLK_L1000:118.10 | 118.10 | 0.6599 | 1.2689 | 0.7758 | 0.1158 | 14.9 | beyond table | no flip (q0_clk1:no q1_clk1:no) |
| v_dfrbpq_1_CLK_L1400 | rcv_dfrbpq_1_CLK_L1400/CLK | sg13g2_dfrbpq_1 | 0 | a_dfrbpq_1_CLK_L1400:165.33 | 165.33 | 0.6343 | 1.4774 | 0.7617 | 0.1274 | 16.7 | beyond table | no flip (q0_clk0:no q1_clk0:no) |
| v_dfrbp_2_CLK_L1400 | rcv_dfrbp_2_CLK_L1400/CLK | sg13g2_dfrbp_2 | 0 | a_dfrbp_2_CLK_L1400:165.33 | 165.33 | 0.6343 | 1.4775 | 0.7676 | 0.1333 | 17.4 | beyond table | no flip (q0_clk0:no q1_clk0:no) |
| v_dfrbpq_1_RESET_B_L1000 | rcv_dfrbpq_1_RESET_B_L1000/RESET_B | sg13g2_dfrbpq_1 | 1 | a_dfrbpq_1_RESET_B_L1000:118.10 | 118.10 | 0.6588 | 1.2706 | 0.8051 | 0.1462 | 18.2 | beyond table | no flip (q0_clk0:no q1_clk0:no q0_clk1:no q1_clk1:no) |
| v_dlhq_1_GATE_L1000 | rcv_dlhq_1_GATE_L1000/GATE | sg13g2_dlhq_1 | 0 | a_dlhq_1_GATE_L1000:118.10 | 118.10 | 0.5739 | 1.0353 | 0.7354 | 0.1615 | 22.0 | beyond table | no flip (q0:no q1:no) |
| v_dfrbp_2_RESET_B_L1000 | rcv_dfrbp_2_RESET_B_L1000/RESET_B | sg13g2_dfrbp_2 | 1 | a_dfrbp_2_RESET_B_L1000:118.10 | 118.10 | 0.6588 | 1.2707 | 0.8215 | 0.1627 | 19.8 | beyond table | no flip (q0_clk0:no q1_clk0:no q0_clk1:no q1_clk1:no) |
| v_dfrbpq_1_CLK_L700 | rcv_dfrbpq_1_CLK_L700/CLK | sg13g2_dfrbpq_1 | 1 | a_dfrbpq_1_CLK_L700:82.67 | 82.67 | 0.6177 | 0.8853 | 0.7947 | 0.1771 | 22.3 | pass |  |
| v_dfrbp_2_CLK_L700 | rcv_dfrbp_2_CLK_L700/CLK | sg13g2_dfrbp_2 | 1 | a_dfrbp_2_CLK_L700:82.67 | 82.67 | 0.6176 | 0.8853 | 0.7965 | 0.1788 | 22.4 | pass |  |
| v_dfrbpq_1_CLK_L1000 | rcv_dfrbpq_1_CLK_L1000/CLK | sg13g2_dfrbpq_1 | 0 | a_dfrbpq_1_CLK_L1000:118.10 | 118.10 | 0.5721 | 1.0378 | 0.7617 | 0.1896 | 24.9 | beyond table | no flip (q0_clk0:no q1_clk0:no) |
| v_dfrbp_2_CLK_L1000 | rcv_dfrbp_2_CLK_L1000/CLK | sg13g2_dfrbp_2 | 0 | a_dfrbp_2_CLK_L1000:118.10 | 118.10 | 0.5721 | 1.0378 | 0.7676 | 0.1955 | 25.5 | beyond table | no flip (q0_clk0:no q1_clk0:no) |
| v_dfrbpq_1_RESET_B_L700 | rcv_dfrbpq_1_RESET_B_L700/RESET_B | sg13g2_dfrbpq_1 | 1 | a_dfrbpq_1_RESET_B_L700:82.67 | 82.67 | 0.6164 | 0.8867 | 0.8244 | 0.2079 | 25.2 | pass |  |
| v_dfrbp_2_RESET_B_L700 | rcv_dfrbp_2_RESET_B_L700/RESET_B | sg13g2_dfrbp_2 | 1 | a_dfrbp_2_RESET_B_L700:82.67 | 82.67 | 0.6164 | 0.8868 | 0.8427 | 0.2264 | 26.9 | pass |  |
| v_dlhq_1_GATE_L700 | rcv_dlhq_1_GATE_L700/GATE | sg13g2_dlhq_1 | 0 | a_dlhq_1_GATE_L700:82.67 | 82.67 | 0.5227 | 0.7131 | 0.7730 | 0.2503 | 32.4 | pass |  |
| v_dfrbpq_1_CLK_L500 | rcv_dfrbpq_1_CLK_L500/CLK | sg13g2_dfrbpq_1 | 1 | a_dfrbpq_1_CLK_L500:59.05 | 59.05 | 0.5849 | 0.6310 | 0.8507 | 0.2657 | 31.2 | pass | no flip (q0_clk1:no q1_clk1:no) |
| v_dfrbp_2_CLK_L500 | rcv_dfrbp_2_CLK_L500/CLK | sg13g2_dfrbp_2 | 1 | a_dfrbp_2_CLK_L500:59.05 | 59.05 | 0.5849 | 0.6310 | 0.8541 | 0.2692 | 31.5 | pass |  |
| v_dfrbpq_1_CLK_L700 | rcv_dfrbpq_1_CLK_L700/CLK | sg13g2_dfrbpq_1 | 0 | a_dfrbpq_1_CLK_L700:82.67 | 82.67 | 0.5208 | 0.7150 | 0.8034 | 0.2826 | 35.2 | pass |  |
| v_dfrbp_2_CLK_L700 | rcv_dfrbp_2_CLK_L700/CLK | sg13g2_dfrbp_2 | 0 | a_dfrbp_2_CLK_L700:82.67 | 82.67 | 0.5207 | 0.7150 | 0.8112 | 0.2904 | 35.8 | pass |  |

## Crosstalk check: gcd

Inputs: `gcd.v`, `gcd.spef`, `gcd.sdc` (top `gcd`), Liberty `sg13g2_dlhq_1.lib`, `sg13g2_dfrbp_2.lib`, `sg13g2_dfrbpq_1.lib` and the kit's for the other cells. 78 victim nets, 175 pin-levels: 175 judged by a table, 0 wider than their table's width axis (decided by SPICE), 0 without a table, 0 failing by table; 20 with a SPICE verdict. OpenSTA on the SPEF: clean. **Misses (table pass, SPICE flip): 0.**

Runtime per victim: table decks: 68 (net, level), ngspice analysis 0.352 s mean, 1.522 s max; wall per task 1.319 s mean; SPICE verdicts: 20 pins, analysis 6.459 s mean, 12.505 s max per pin (all its held states). Whole case 96.3 s with 3 workers (112 ngspice runs, 44 from the cache).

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
| clknet_3_7__leaf_clk | dpath.b_reg.out[8]$_DFFE_PP_/CLK | sg13g2_dfrbpq_1 | 0 | net136:0.41 net147:0.40 net64:0.39 _028_:0.24 | 1.60 | 0.0021 | 0.2895 | 0.9699 | 0.9677 | 99.8 | pass |  |
| clknet_3_7__leaf_clk | dpath.a_reg.out[8]$_DFFE_PP_/CLK | sg13g2_dfrbpq_1 | 0 | net136:0.41 net147:0.40 net64:0.39 _028_:0.24 | 1.60 | 0.0021 | 0.2895 | 0.9699 | 0.9677 | 99.8 | pass |  |
| clknet_3_6__leaf_clk | dpath.a_reg.out[9]$_DFFE_PP_/CLK | sg13g2_dfrbpq_1 | 0 | _249_:0.08 | 0.07 | 0.0001 | 0.2887 | 0.9706 | 0.9705 | 100.0 | pass |  |
| clknet_3_6__leaf_clk | dpath.b_reg.out[9]$_DFFE_PP_/CLK | sg13g2_dfrbpq_1 | 0 | _249_:0.08 | 0.07 | 0.0001 | 0.2887 | 0.9706 | 0.9705 | 100.0 | pass |  |
| clknet_3_6__leaf_clk | dpath.a_reg.out[11]$_DFFE_PP_/CLK | sg13g2_dfrbpq_1 | 0 | _249_:0.08 | 0.07 | 0.0001 | 0.2887 | 0.9707 | 0.9706 | 100.0 | pass |  |
| clknet_3_6__leaf_clk | dpath.b_reg.out[11]$_DFFE_PP_/CLK | sg13g2_dfrbpq_1 | 0 | _249_:0.08 | 0.07 | 0.0001 | 0.2886 | 0.9707 | 0.9706 | 100.0 | pass | no flip (q0_clk0:no q1_clk0:no) |
| clknet_3_7__leaf_clk | dpath.a_reg.out[0]$_DFFE_PP_/CLK | sg13g2_dfrbpq_1 | 0 | net136:0.41 net147:0.40 net64:0.39 _028_:0.24 | 1.60 | 0.0024 | 0.2851 | 0.9738 | 0.9714 | 99.8 | pass |  |
| clknet_3_7__leaf_clk | dpath.b_reg.out[1]$_DFFE_PP_/CLK | sg13g2_dfrbpq_1 | 0 | net136:0.41 net147:0.40 net64:0.39 _028_:0.24 | 1.60 | 0.0027 | 0.2760 | 0.9821 | 0.9794 | 99.7 | pass |  |
| clknet_3_0__leaf_clk | dpath.b_reg.out[15]$_DFFE_PP_/CLK | sg13g2_dfrbpq_1 | 0 | net68:0.68 _173_:0.45 net150:0.39 net87:0.23 | 1.78 | 0.0023 | 0.2629 | 0.9944 | 0.9921 | 99.8 | pass |  |
| clknet_3_0__leaf_clk | ctrl.state.out[0]$_DFF_P_/CLK | sg13g2_dfrbpq_1 | 0 | net68:0.68 _173_:0.45 net150:0.39 net87:0.23 | 1.78 | 0.0028 | 0.2622 | 0.9951 | 0.9923 | 99.7 | pass |  |
| clknet_3_0__leaf_clk | ctrl.state.out[2]$_DFF_P_/CLK | sg13g2_dfrbpq_1 | 0 | net68:0.68 _173_:0.45 net150:0.39 net87:0.23 | 1.78 | 0.0024 | 0.2626 | 0.9947 | 0.9923 | 99.8 | pass | no flip (q0_clk0:no q1_clk0:no) |
| clknet_3_0__leaf_clk | dpath.a_reg.out[15]$_DFFE_PP_/CLK | sg13g2_dfrbpq_1 | 0 | net68:0.68 _173_:0.45 net150:0.39 net87:0.23 | 1.78 | 0.0020 | 0.2629 | 0.9944 | 0.9924 | 99.8 | pass |  |
| clknet_3_0__leaf_clk | ctrl.state.out[1]$_DFF_P_/CLK | sg13g2_dfrbpq_1 | 0 | net68:0.68 _173_:0.45 net150:0.39 net87:0.23 | 1.78 | 0.0027 | 0.2606 | 0.9966 | 0.9939 | 99.7 | pass |  |
| net5 | dpath.a_reg.out[11]$_DFFE_PP_/RESET_B | sg13g2_dfrbpq_1 | 1 | _228_:0.18 dpath.a_lt_b$in0[9]:0.13 | 0.31 | 0.0036 | 0.3681 | 0.9986 | 0.9950 | 99.6 | pass |  |
| clknet_3_1__leaf_clk | dpath.b_reg.out[0]$_DFFE_PP_/CLK | sg13g2_dfrbpq_1 | 0 | _199_:0.87 net134:0.51 dpath.a_lt_b$in1[0]:0.47 _190_:0.45 | 2.82 | 0.0042 | 0.2563 | 1.0009 | 0.9967 | 99.6 | pass |  |
| clknet_3_1__leaf_clk | dpath.b_reg.out[7]$_DFFE_PP_/CLK | sg13g2_dfrbpq_1 | 0 | _199_:0.87 net134:0.51 dpath.a_lt_b$in1[0]:0.47 _190_:0.45 | 2.82 | 0.0043 | 0.2537 | 1.0035 | 0.9992 | 99.6 | pass |  |
| clknet_3_1__leaf_clk | dpath.a_reg.out[4]$_DFFE_PP_/CLK | sg13g2_dfrbpq_1 | 0 | _199_:0.87 net134:0.51 dpath.a_lt_b$in1[0]:0.47 _190_:0.45 | 2.82 | 0.0041 | 0.2271 | 1.0316 | 1.0276 | 99.6 | pass |  |
| clknet_3_1__leaf_clk | dpath.b_reg.out[4]$_DFFE_PP_/CLK | sg13g2_dfrbpq_1 | 0 | _199_:0.87 net134:0.51 dpath.a_lt_b$in1[0]:0.47 _190_:0.45 | 2.82 | 0.0041 | 0.2271 | 1.0317 | 1.0276 | 99.6 | pass |  |
| clknet_3_5__leaf_clk | dpath.a_reg.out[1]$_DFFE_PP_/CLK | sg13g2_dfrbpq_1 | 0 | clknet_3_4__leaf_clk:0.70 _156_:0.52 _160_:0.44 dpath.a_lt_b$in1[2]:0.29 | 2.81 | 0.0055 | 0.2009 | 1.0661 | 1.0607 | 99.5 | pass | no flip (q0_clk0:no q1_clk0:no) |
| clknet_3_5__leaf_clk | dpath.a_reg.out[6]$_DFFE_PP_/CLK | sg13g2_dfrbpq_1 | 0 | clknet_3_4__leaf_clk:0.70 _156_:0.52 _160_:0.44 dpath.a_lt_b$in1[2]:0.29 | 2.81 | 0.0056 | 0.2004 | 1.0669 | 1.0613 | 99.5 | pass |  |
| net25 | dpath.b_reg.out[15]$_DFFE_PP_/RESET_B | sg13g2_dfrbpq_1 | 1 | net77:0.14 | 0.14 | 0.0021 | 0.3000 | 1.0647 | 1.0625 | 99.8 | pass |  |
| clknet_3_3__leaf_clk | dpath.a_reg.out[10]$_DFFE_PP_/CLK | sg13g2_dfrbpq_1 | 1 | dpath.a_lt_b$in1[9]:0.95 net142:0.91 _231_:0.65 dpath.a_lt_b$in0[11]:0.56 | 4.56 | 0.0087 | 0.3002 | 1.0740 | 1.0653 | 99.2 | pass |  |
| clknet_3_5__leaf_clk | dpath.a_reg.out[2]$_DFFE_PP_/CLK | sg13g2_dfrbpq_1 | 0 | clknet_3_4__leaf_clk:0.70 _156_:0.52 _160_:0.44 dpath.a_lt_b$in1[2]:0.29 | 2.81 | 0.0055 | 0.1977 | 1.0711 | 1.0656 | 99.5 | pass |  |
| clknet_3_3__leaf_clk | dpath.a_reg.out[7]$_DFFE_PP_/CLK | sg13g2_dfrbpq_1 | 1 | dpath.a_lt_b$in1[9]:0.95 net142:0.91 _231_:0.65 dpath.a_lt_b$in0[11]:0.56 | 4.56 | 0.0092 | 0.2995 | 1.0749 | 1.0657 | 99.2 | pass |  |
| clknet_3_5__leaf_clk | dpath.a_reg.out[3]$_DFFE_PP_/CLK | sg13g2_dfrbpq_1 | 0 | clknet_3_4__leaf_clk:0.70 _156_:0.52 _160_:0.44 dpath.a_lt_b$in1[2]:0.29 | 2.81 | 0.0057 | 0.1949 | 1.0754 | 1.0698 | 99.5 | pass |  |
| clknet_3_3__leaf_clk | dpath.b_reg.out[10]$_DFFE_PP_/CLK | sg13g2_dfrbpq_1 | 1 | dpath.a_lt_b$in1[9]:0.95 net142:0.91 _231_:0.65 dpath.a_lt_b$in0[11]:0.56 | 4.56 | 0.0089 | 0.2963 | 1.0790 | 1.0701 | 99.2 | pass |  |

## The routed case on the study's six-cell typ Liberty

Made at 19:20-19:23 UTC by `wunoise crosstalk lines --lib out/mainlib/wunoise_sg13g2_typ.lib
out/dfrbpq/liberty/sg13g2_dfrbpq_1.lib --cells sg13g2_dlhq_1 sg13g2_dllrq_1 sg13g2_dfrbp_2
sg13g2_sdfrbpq_1 sg13g2_sdfbbp_1 sg13g2_lgcp_1 sg13g2_dfrbpq_1 --no-cache --jobs 3 --out out/full`
(the lead's six-cell study Liberty, written after the report above; load average ~30), its
`crosstalk.md` appended here. The parametric lines and gcd on it were stopped at load 35 so that
`make test` could finish before the deadline (`UNMET.md`).

### Crosstalk check: lines, on the six cells' tables

Inputs: `xtalk_lines.v`, `xtalk_lines.spef`, `xtalk_lines.sdc` (top `xtalk_lines`), Liberty `wunoise_sg13g2_typ.lib`, `sg13g2_dfrbpq_1.lib` and the kit's for the other cells. 19 victim nets, 42 pin-levels: 19 judged by a table, 14 wider than their table's width axis (decided by SPICE), 9 without a table, 0 failing by table; 28 with a SPICE verdict. OpenSTA on the SPEF: clean. **Misses (table pass, SPICE flip): 0.**

Runtime per victim: table decks: 32 (net, level), ngspice analysis 0.091 s mean, 0.220 s max; wall per task 1.329 s mean; SPICE verdicts: 28 pins, analysis 6.036 s mean, 12.302 s max per pin (all its held states). Whole case 168.3 s with 3 workers (148 ngspice runs, 0 from the cache).

Agreement (pin-levels with a SPICE verdict):

| table \ SPICE | no flip | flip |
|---|---|---|
| pass | 14 | 0 |
| fail | 0 | 0 |
| beyond table | 14 | 0 |

Every victim pin, sorted by margin:

| net | pin | cell | quiet | aggressors (fF) | coupling fF | height V | width ns | table V | margin V | margin % | table | SPICE |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| v10 | r_sdfrbpq/RESET_B | sg13g2_sdfrbpq_1 | 1 | v8:62.18 a8:61.27 v9:1.08 | 124.54 | 0.3918 | 1.8568 | 0.8736 | 0.4819 | 55.2 | beyond table | no flip (q0_clk0:no q1_clk0:no q0_clk1:no q1_clk1:no) |
| v12 | r_sdfbbp/CLK | sg13g2_sdfbbp_1 | 1 | v13:46.31 v11:1.45 | 47.76 | 0.2209 | 1.1331 | 0.7541 | 0.5333 | 70.7 | pass | no flip (q0_clk1:no q1_clk1:no) |
| v0 | r_dlhq/GATE | sg13g2_dlhq_1 | 0 | a0:21.38 v1:17.79 a0_out:0.08 | 39.25 | 0.2931 | 0.4313 | 0.8442 | 0.5511 | 65.3 | pass | no flip (q0:no q1:no) |
| v6 | r_dfrbp/CLK | sg13g2_dfrbp_2 | 1 | v5:77.58 v7:1.03 | 78.61 | 0.2197 | 2.0186 | 0.7758 | 0.5561 | 71.7 | beyond table | no flip (q0_clk1:no q1_clk1:no) |
| v9 | r_sdfrbpq/CLK | sg13g2_sdfrbpq_1 | 1 | v8:62.21 scd:15.72 v10:1.08 | 79.02 | 0.1786 | 2.4189 | 0.7746 | 0.5960 | 77.0 | beyond table | no flip (q0_clk1:no q1_clk1:no) |
| v13 | r_sdfbbp/RESET_B | sg13g2_sdfbbp_1 | 1 | v12:46.31 | 46.31 | 0.2023 | 1.2037 | 0.8032 | 0.6010 | 74.8 | pass | no flip (q0_clk0:no q1_clk0:no q0_clk1:no q1_clk1:no) |
| v9 | r_sdfrbpq/CLK | sg13g2_sdfrbpq_1 | 0 | v8:62.21 scd:15.72 v10:1.08 | 79.02 | 0.1444 | 1.8794 | 0.7594 | 0.6149 | 81.0 | beyond table | no flip (q0_clk0:no q1_clk0:no) |
| v12 | r_sdfbbp/CLK | sg13g2_sdfbbp_1 | 0 | v13:46.31 v11:1.45 | 47.76 | 0.1150 | 1.3325 | 0.7381 | 0.6231 | 84.4 | pass | no flip (q0_clk0:no q1_clk0:no) |
| v6 | r_dfrbp/CLK | sg13g2_dfrbp_2 | 0 | v5:77.58 v7:1.03 | 78.61 | 0.1174 | 2.4341 | 0.7676 | 0.6502 | 84.7 | beyond table | no flip (q0_clk0:no q1_clk0:no) |
| v11 | r_sdfbbp/D | sg13g2_sdfbbp_1 | 1 | a11:45.78 v12:1.45 | 47.23 | 0.4125 | 0.6406 | 1.2000 | 0.7875 | 65.6 | pass | no flip (q1_clk0:no q1_clk1:no) |
| v14 | r_lgcp/GATE | sg13g2_lgcp_1 | 1 | a14:30.58 | 30.58 | 0.3950 | 0.4192 | 1.2000 | 0.8050 | 67.1 | pass | no flip (en1_clk0:no en1_clk1:no) |
| v3 | r_dllrq/GATE_N | sg13g2_dllrq_1 | 1 | v4:1.09 v2:0.00 | 1.09 | 0.0064 | 0.7021 | 0.8133 | 0.8069 | 99.2 | pass | no flip (q0:no q1:no) |
| v2 | r_dllrq/D | sg13g2_dllrq_1 | 1 | a2:38.34 v3:0.00 | 38.34 | 0.3881 | 0.5395 | 1.2000 | 0.8119 | 67.7 | pass | no flip (q1:no) |
| v7 | r_dfrbp/RESET_B | sg13g2_dfrbp_2 | 1 | v6:1.03 | 1.03 | 0.0023 | 1.9106 | 0.8215 | 0.8192 | 99.7 | beyond table | no flip (q0_clk0:no q1_clk0:no q0_clk1:no q1_clk1:no) |
| v4 | r_dllrq/RESET_B | sg13g2_dllrq_1 | 1 | v3:1.09 | 1.08 | 0.0071 | 0.6498 | 0.8440 | 0.8369 | 99.2 | pass | no flip (q0:no q1:no) |
| v8 | r_sdfrbpq/D | sg13g2_sdfrbpq_1 | 1 | v9:62.21 v10:62.18 | 124.40 | 0.3494 | 2.0541 | 1.2000 | 0.8506 | 70.9 | beyond table | no flip (q1_clk0:no q1_clk1:no) |
| v11 | r_sdfbbp/D | sg13g2_sdfbbp_1 | 0 | a11:45.78 v12:1.45 | 47.23 | 0.3316 | 0.5111 | 1.2000 | 0.8684 | 72.4 | pass | no flip (q0_clk0:no q0_clk1:no) |
| v2 | r_dllrq/D | sg13g2_dllrq_1 | 0 | a2:38.34 v3:0.00 | 38.34 | 0.3048 | 0.4351 | 1.2000 | 0.8952 | 74.6 | pass | no flip (q0:no) |
| v14 | r_lgcp/GATE | sg13g2_lgcp_1 | 0 | a14:30.58 | 30.58 | 0.2920 | 0.3527 | 1.2000 | 0.9080 | 75.7 | pass | no flip (en0_clk0:no en0_clk1:no) |
| v5 | r_dfrbp/D | sg13g2_dfrbp_2 | 1 | v6:77.58 a5_out:0.72 | 78.30 | 0.2170 | 2.0341 | 1.2000 | 0.9830 | 81.9 | beyond table | no flip (q1_clk0:no q1_clk1:no) |
| v8 | r_sdfrbpq/D | sg13g2_sdfrbpq_1 | 0 | v9:62.21 v10:62.18 | 124.40 | 0.1977 | 2.2535 | 1.2000 | 1.0023 | 83.5 | beyond table | no flip (q0_clk0:no q0_clk1:no) |
| v1 | r_dlhq/D | sg13g2_dlhq_1 | 1 | v0:17.79 v1_in:1.19 | 18.98 | 0.1190 | 0.7510 | 1.2000 | 1.0810 | 90.1 | pass | no flip (q1:no) |
| v5 | r_dfrbp/D | sg13g2_dfrbp_2 | 0 | v6:77.58 a5_out:0.72 | 78.30 | 0.1153 | 2.4640 | 1.2000 | 1.0847 | 90.4 | beyond table | no flip (q0_clk0:no q0_clk1:no) |
| v1 | r_dlhq/D | sg13g2_dlhq_1 | 0 | v0:17.79 v1_in:1.19 | 18.98 | 0.0596 | 0.8768 | 1.2000 | 1.1404 | 95.0 | pass | no flip (q0:no) |
| scd | r_sdfrbpq/SCD | sg13g2_sdfrbpq_1 | 1 | v9:15.72 | 15.72 | 0.0477 | 1.5148 | 1.2000 | 1.1523 | 96.0 | beyond table | no flip (q1_clk0:no q1_clk1:no) |
| scd | r_sdfbbp/SCD | sg13g2_sdfbbp_1 | 1 | v9:15.72 | 15.72 | 0.0456 | 1.5146 | 1.2000 | 1.1544 | 96.2 | beyond table | no flip (q1_clk0:no q1_clk1:no) |
| scd | r_sdfrbpq/SCD | sg13g2_sdfrbpq_1 | 0 | v9:15.72 | 15.72 | 0.0216 | 1.9891 | 1.2000 | 1.1784 | 98.2 | beyond table | no flip (q0_clk0:no q0_clk1:no) |
| scd | r_sdfbbp/SCD | sg13g2_sdfbbp_1 | 0 | v9:15.72 | 15.72 | 0.0200 | 1.9890 | 1.2000 | 1.1800 | 98.3 | beyond table | no flip (q0_clk0:no q0_clk1:no) |
| sce | r_sdfbbp/SCE | sg13g2_sdfbbp_1 | 0 |  | 0.00 | 0.0000 | 0.0000 | 1.2000 | 1.2000 | 100.0 | pass |  |
| sce | r_sdfrbpq/SCE | sg13g2_sdfrbpq_1 | 0 |  | 0.00 | 0.0000 | 0.0000 | 1.2000 | 1.2000 | 100.0 | pass |  |
| set_n | r_sdfbbp/SET_B | sg13g2_sdfbbp_1 | 1 |  | 0.00 | 0.0000 | 0.0000 | 1.2000 | 1.2000 | 100.0 | pass |  |
| v15 | r_lgcp/CLK | sg13g2_lgcp_1 | 0 |  | 0.00 | 0.0000 | 0.0000 | 1.2000 | 1.2000 | 100.0 | pass |  |
| v15 | r_lgcp/CLK | sg13g2_lgcp_1 | 1 |  | 0.00 | 0.0000 | 0.0000 | 1.2000 | 1.2000 | 100.0 | pass |  |
| sce | r_sdfbbp/SCE | sg13g2_sdfbbp_1 | 1 |  | 0.00 | 0.0000 | 0.0000 |  |  |  | no table |  |
| sce | r_sdfrbpq/SCE | sg13g2_sdfrbpq_1 | 1 |  | 0.00 | 0.0000 | 0.0000 |  |  |  | no table |  |
| set_n | r_sdfbbp/SET_B | sg13g2_sdfbbp_1 | 0 |  | 0.00 | 0.0000 | 0.0000 |  |  |  | no table |  |
| v0 | r_dlhq/GATE | sg13g2_dlhq_1 | 1 | a0:21.38 v1:17.79 a0_out:0.08 | 39.25 | 0.3716 | 0.5659 |  |  |  | no table |  |
| v10 | r_sdfrbpq/RESET_B | sg13g2_sdfrbpq_1 | 0 | v8:62.18 a8:61.27 v9:1.08 | 124.54 | 0.3348 | 1.3808 |  |  |  | no table |  |
| v13 | r_sdfbbp/RESET_B | sg13g2_sdfbbp_1 | 0 | v12:46.31 | 46.31 | 0.0997 | 1.4993 |  |  |  | no table |  |
| v3 | r_dllrq/GATE_N | sg13g2_dllrq_1 | 0 | v4:1.09 v2:0.00 | 1.09 | 0.0029 | 0.8925 |  |  |  | no table |  |
| v4 | r_dllrq/RESET_B | sg13g2_dllrq_1 | 0 | v3:1.09 | 1.08 | 0.0035 | 0.7538 |  |  |  | no table |  |
| v7 | r_dfrbp/RESET_B | sg13g2_dfrbp_2 | 0 | v6:1.03 | 1.03 | 0.0010 | 2.4540 |  |  |  | no table |  |
