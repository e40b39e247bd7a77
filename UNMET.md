# Figures not yet met

Every target of the project that a measurement does not meet yet, one row each: the target, what
was measured (when, where), why, and the issue that carries it. `.ci/run` prints this file.
Nothing else may be skipped: a test skipped under `make test` fails the run unless its file
(`tests/test_x.py`) is named in a row here with the reason. No release is tagged while the table
holds a row (`make release TAG=...` refuses). A row goes when a measurement meets its target.

| figure | target | measured | why | issue |
|---|---|---|---|---|
| full cold `make study` (six cells, 400 shapes per pin-state, timing, Liberty, checks) | <= 20 min on 8 cores | 25.6 min on the 8-core VM, quiet, 2026-12-16, ngspice-45, clean clone (`/usr/bin/time make study`, venv set-up included): truth 9.9 min (31 574 runs, 4 170 s of ngspice analysis; the held start), NLDM and constraint timing 13.1 min (10 127 runs, 5 115 s), device sweeps, Liberty and the four checks the rest | the truth stages halved (20.3 to 9.9 min, analysis 9 157 to 4 170 s at equal answers); the timing stage is now the larger: its 8 620 constraint bisection runs (4 168 s of its 5 115 s) still run their full windows (only the 1 584 NLDM arc decks, 960 s, end when settled; issue 14 item 4), and the engine's wall is 1.14x (truth) and 1.23x (timing) its analysis limit (analysis / 8 cores) | 14 (target from 6) |
| SRAM bitline pass (issue 15): slow and fast corners | every source of both macros at slow and fast (`wunoise sram --corner slow fast`) | 2026-12-17 00:40-01:34 UTC, two pinned cores (`taskset -c 0,1`), ngspice-45, the selected-column chain: RM_IHPSG13_1P_64x64 at slow and fast every source, three alignments, 6 widths, 200 shapes (1 351 and 1 388 runs, 14.4 and 16.4 min; replay -6.1 mV / +27.2 ps and +6.7 mV / no crossing); RM_IHPSG13_1P_1024x32 at fast source (a) only at alignment 0.5 (5 widths, 50 shapes: 1.295 V at 4.74 ns, static 1.123 V; replay +0.0 mV, +7.1 ps; 86 runs, 8.7 min with its chain), at slow not run: its column deck's glitch-free read returns 0 (`wunoise: error: deck RM_IHPSG13_1P_1024x32_c2_bm_bist-read-truth ...`), its replay read 0.956 V of bitline difference at SAE against the chain's 0.339 V | the column deck starts 0.2 ns before the wordline rises, and at the large macro's slow corner PRE_N has risen 322 ps before the wordline (1.073 V at the deck's start), so the deck's initial operating point is the bitline with the precharge off, discharged by the 254 held rows' leakage at 125 C (BLC 0.047 V at t = 0); the fix (start before the earlier of the precharge's release and the wordline's rise) changes every deck's key and was not made in the session (every run would repeat: ~1.5 h on two cores); the large macro's other four sources at fast were not run for machine time | 15 |
| SRAM bitline pass (issue 15): Liberty noise_immunity on the macro's own pins | glitches on A_CLK / A_WEN during a read written as noise_immunity groups, read clean by OpenSTA | not written | the five sources attack internal nets (wordline, PRE_N, SEL_P, write enable, SAE); a glitch on a macro pin reaches them only through the whole control chain, which is one 2 min run per glitch at 64x64 typ: ~100 runs per curve | 15 |
| SRAM bitline pass (issue 15): 2P macros | the bitline pass on a dual-port macro | not run | not tried in the session | 15 |
| noise-table width axis to the DC asymptote: each finite curve's widest height within 1 mV of its static threshold (a DC sweep from the held branch) | within 1 mV for every finite curve, every corner | typ, six cells: met, 2026-12-17 00:22 UTC (`wunoise study`, issue 17 item 2's axes, ngspice-45, 3 cores of the shared 8-core machine): all 148 curves flat, the 28 finite ones within -0.30..+0.98 mV of their static thresholds at 4 096 ns (5 736 ns for sdfbbp_1), checked against 40 ps (and 20/80 ps) direct bisections at 4 096 ns on six of them (all within 1 mV; README, *Complete noise tables*); slow, fast and the higher-supply corners: PENDING | the other corners' studies with these axes are the session's last runs (item 5's row) | 17 |
| issue 17's tables and fourth rule at every corner: all six cells at slow and fast, typ_1p50/slow_1p35/fast_1p65 for dlhq_1 and dfrbp_2, `reports/corners.md` regenerated with them | every corner studied, its checks ok | typ only (six cells); slow, fast and the higher-supply corners not run with this code; `reports/corners.md` is still issue 8's (dlhq_1, dfrbp_2 at typ/slow/fast) | the 8-core machine ran at load 23-40 from 16:45 to 19:20 (the lead's three-corner prewarm and three other studies): the typ truth with the new axes took 42 min of wall at 5 jobs (its earlier attempts' decks cached) and `wunoise study` after it 48 min (3 257 playback runs), and the prewarm had not reached slow by 20:07 | 17 |
| extracted-view delay tables against the kit's shipped tables, median per cell (cell_rise/cell_fall points, typ) | <= 10 % | dlhq_1 12.2 % (not met); dllrq_1 8.7, dfrbp_2 7.8, sdfrbpq_1 8.9, sdfbbp_1 9.6, lgcp_1 2.2 % (8.8 % over all six cells' points); the plain view on the same points 2.4, 2.0, 2.8, 3.0, 3.5, 1.4 % (2.8 %) (2026-12-17 00:20 UTC, six-cell studies of both views on 3 pinned cores, `wunoise views`, reports/views.md) | the kit's shipped tables are plain-netlist tables: the plain view matches them within 2.8 % median, and the extracted view's layout capacitance (dlhq_1 9.4 fF over the cell) makes dlhq_1's GATE->Q and D->Q 14-20 % slower than plain (median per table), the most of the six cells (12.0 % median over all); the bound is not widened | 16 |

Withdrawn, not rows: the engine at >= 3x one `ngspice -b` process per deck (issue 6) was withdrawn
by issue 14: its ceiling, batch wall over batch analysis per core, measured 1.86-2.37x, because a
run's analysis at the 10 ps step is as long as the start-up the engine saves (README, "Throughput").
