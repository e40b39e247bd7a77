# Figures not yet met

Every target of the project that a measurement does not meet yet, one row each: the target, what
was measured (when, where), why, and the issue that carries it. `.ci/run` prints this file.
Nothing else may be skipped: a test skipped under `make test` fails the run unless its file
(`tests/test_x.py`) is named in a row here with the reason. No release is tagged while the table
holds a row (`make release TAG=...` refuses). A row goes when a measurement meets its target.

| figure | target | measured | why | issue |
|---|---|---|---|---|
| full cold `make study` (six cells, 400 shapes per pin-state, timing, Liberty, checks) | <= 20 min on 8 cores | 25.6 min on the 8-core VM, quiet, 2026-12-16, ngspice-45, clean clone (`/usr/bin/time make study`, venv set-up included): truth 9.9 min (31 574 runs, 4 170 s of ngspice analysis; the held start), NLDM and constraint timing 13.1 min (10 127 runs, 5 115 s), device sweeps, Liberty and the four checks the rest | the truth stages halved (20.3 to 9.9 min, analysis 9 157 to 4 170 s at equal answers); the timing stage is now the larger: its 8 620 constraint bisection runs (4 168 s of its 5 115 s) still run their full windows (only the 1 584 NLDM arc decks, 960 s, end when settled; issue 14 item 4), and the engine's wall is 1.14x (truth) and 1.23x (timing) its analysis limit (analysis / 8 cores) | 14 (target from 6) |
| crosstalk check: coupled glitches judged by the noise tables (`wunoise crosstalk`) | every victim pin with a glitch judged by its table (pass or fail) | 2026-12-16 20:50 UTC, `reports/crosstalk.md` after issue 17's per-table axes: 6 of 42 pin-levels of the routed design and 49 of 1 728 of the parametric lines are `beyond table` (decided by SPICE alone: no flip in any of the 55); before issue 17 it was 5 of 8 and 39 of 117, with flips among them | every one of the 55 sits on a table immune (VDD) at every width of its axis (D, SCD, SCE, lgcp_1 GATE): issue 17 keeps the 10-point log grid (to ~1 ns) for a table with no finite height, and nothing in the table says that its static sweep is immune too (which would make it hold at every width); that belongs to the width axis to the DC asymptote (issue 17 item 2); until then the crosstalk check decides them by SPICE, as it does | 17 |
| SRAM bitline pass (issue 15): slow and fast corners | every source of both macros at slow and fast (`wunoise sram --corner slow fast`) | 2026-12-17 00:40-01:34 UTC, two pinned cores (`taskset -c 0,1`), ngspice-45, the selected-column chain: RM_IHPSG13_1P_64x64 at slow and fast every source, three alignments, 6 widths, 200 shapes (1 351 and 1 388 runs, 14.4 and 16.4 min; replay -6.1 mV / +27.2 ps and +6.7 mV / no crossing); RM_IHPSG13_1P_1024x32 at fast source (a) only at alignment 0.5 (5 widths, 50 shapes: 1.295 V at 4.74 ns, static 1.123 V; replay +0.0 mV, +7.1 ps; 86 runs, 8.7 min with its chain), at slow not run: its column deck's glitch-free read returns 0 (`wunoise: error: deck RM_IHPSG13_1P_1024x32_c2_bm_bist-read-truth ...`), its replay read 0.956 V of bitline difference at SAE against the chain's 0.339 V | the column deck starts 0.2 ns before the wordline rises, and at the large macro's slow corner PRE_N has risen 322 ps before the wordline (1.073 V at the deck's start), so the deck's initial operating point is the bitline with the precharge off, discharged by the 254 held rows' leakage at 125 C (BLC 0.047 V at t = 0); the fix (start before the earlier of the precharge's release and the wordline's rise) changes every deck's key and was not made in the session (every run would repeat: ~1.5 h on two cores); the large macro's other four sources at fast were not run for machine time | 15 |
| SRAM bitline pass (issue 15): Liberty noise_immunity on the macro's own pins | glitches on A_CLK / A_WEN during a read written as noise_immunity groups, read clean by OpenSTA | not written | the five sources attack internal nets (wordline, PRE_N, SEL_P, write enable, SAE); a glitch on a macro pin reaches them only through the whole control chain, which is one 2 min run per glitch at 64x64 typ: ~100 runs per curve | 15 |
| SRAM bitline pass (issue 15): 2P macros | the bitline pass on a dual-port macro | not run | not tried in the session | 15 |
| CI cost of tests/test_sram.py (issue 15) | <= 8 min on 2 cores | 14.1 min cold pinned to 2 cores (`taskset -c 0,1`, with test_extracted's five quick tests; the other six cores ran a clean-clone CI), 2026-12-16 20:56-21:10 UTC: 16 passed in 844 s; 49.8 min earlier at load 25-29 | 238 column-deck runs of 5-10 s of analysis each (~650 time points at the 10 ps step over up to 2.5 ns; PSP) plus the read chain; the 200 shapes the issue asks for are most of it | 15 |
| noise-table width axis to the DC asymptote: each finite curve's widest height within 1 mV of its static threshold (a DC sweep from the held branch) | within 1 mV for every finite curve, every corner | typ, 2026-12-16 (`wunoise study`, ngspice-45): at 64x the log grid (64 ns; 89.6 ns for sdfbbp_1) 118 of 148 curves are flat (immune, static sweep too), the 27 finite ones with a static threshold end 6.4-26.7 mV above it, lgcp_1 CLK en0_clk1 flips (0.617 V) with no static threshold, sdfrbpq_1 D and SCD q0_clk1 hold to 64 ns while their static sweeps flip at 0.595 V (`static_fits.csv`); with wider glitches and larger steps, before the step cap: dlhq_1 GATE q1 within 1 mV at 1024 ns, dfrbp_2 CLK q0_clk0 at 4096 ns | beyond ~200 ns the steps that made a us glitch cheap (width/200, 1.28-20 ns) gave false flips (sdfrbpq_1 D q0_clk1 at 512 ns: a flip with 2 ns, none with 256 and 50 ps), and at the measured-safe 0.32 ns a 1-4 us glitch is 3 000-13 000 steps per run; a glitch wider than a table is read at its end, up to 27 mV (4.5 %) above the static threshold | 17 |
| issue 17's tables and fourth rule at every corner: all six cells at slow and fast, typ_1p50/slow_1p35/fast_1p65 for dlhq_1 and dfrbp_2, `reports/corners.md` regenerated with them | every corner studied, its checks ok | typ only (six cells); slow, fast and the higher-supply corners not run with this code; `reports/corners.md` is still issue 8's (dlhq_1, dfrbp_2 at typ/slow/fast) | the 8-core machine ran at load 23-40 from 16:45 to 19:20 (the lead's three-corner prewarm and three other studies): the typ truth with the new axes took 42 min of wall at 5 jobs (its earlier attempts' decks cached) and `wunoise study` after it 48 min (3 257 playback runs), and the prewarm had not reached slow by 20:07 | 17 |
| extracted-view delay tables against the kit's shipped tables, median per cell (cell_rise/cell_fall points, typ) | <= 10 % | dlhq_1 12.2 %, dllrq_1 8.7 %, lgcp_1 2.2 % (8.7 % over all their points); the plain view on the same points 2.4, 2.0, 1.4 % (2026-12-16, `wunoise views`, reports/views.md) | the kit's shipped tables are plain-netlist tables: the plain view matches them within 2.0 % median, and the extracted view's layout capacitance (dlhq_1 9.4 fF, dllrq_1 7.6 fF over the cell) makes the latches' clock-to-Q and D-to-Q 11-20 % slower than plain (median); the bound is not widened | 16 |
| the six cells' extracted Liberty with all checks ok (`make study VIEW=extracted`), ring periods (OpenSTA against ngspice, 10 %) in both views, a keeper sweep in the extracted view | six cells; four rings per view; one or two cells at two keeper points | extracted Liberty and all four checks ok for dlhq_1, dllrq_1, lgcp_1; extracted truth and rules for all six (74 held states); dfrbp_2, sdfrbpq_1, sdfbbp_1 extracted timing not finished; `wunoise ro` failed in both views (every ring deck over the engine's 120 s per-run limit: the extracted ring_dlhq deck took 534 s wall, 291 s CPU); keeper sweep not run (2026-12-16, 17:00-20:00) | machine time, not code: the 8 cores were shared at load 22-40 (the lead's three-corner study and three other engineers); the extracted six-cell truth alone took 50 min at 4 jobs. The commands are the documented ones; tests/test_extracted.py runs dlhq_1 end to end | 16 |
| `bash .ci/run` on a clean clone, 2 cores | <= 60 min | not measured on 2 cores after the merges of issues 15-18; on 6 cores (`taskset -c 2-7`, clean clone of ebd4c2a, 2026-12-16 20:33-21:25 UTC): 52.1 min wall, 248 tests in 2 965 s (test_ci's fixture 1 190 s, the SRAM sample 543 s, test_truth's path comparison 320 s, the extracted dlhq_1 277 s); test_sram alone 14.1 min on 2 cores | issue 17's axes and beyond-rail states roughly doubled the CI sample's truth (5 297 runs, 2 124 s of analysis), and issues 15 and 16 each added a fresh characterisation (the SRAM sample, an extracted dlhq_1); on 2 cores the run would take about three times the 6-core wall | 15, 16, 17 |

Withdrawn, not rows: the engine at >= 3x one `ngspice -b` process per deck (issue 6) was withdrawn
by issue 14: its ceiling, batch wall over batch analysis per core, measured 1.86-2.37x, because a
run's analysis at the 10 ps step is as long as the start-up the engine saves (README, "Throughput").
