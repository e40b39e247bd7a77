# Figures not yet met

Every target of the project that a measurement does not meet yet, one row each: the target, what
was measured (when, where), why, and the issue that carries it. `.ci/run` prints this file.
Nothing else may be skipped: a test skipped under `make test` fails the run unless its file
(`tests/test_x.py`) is named in a row here with the reason. No release is tagged while the table
holds a row (`make release TAG=...` refuses). A row goes when a measurement meets its target.

| figure | target | measured | why | issue |
|---|---|---|---|---|
| full cold `make study` (six cells, 400 shapes per pin-state, timing, Liberty, checks) | <= 20 min on 8 cores | 25.6 min on the 8-core VM, quiet, 2026-12-16, ngspice-45, clean clone (`/usr/bin/time make study`, venv set-up included): truth 9.9 min (31 574 runs, 4 170 s of ngspice analysis; the held start), NLDM and constraint timing 13.1 min (10 127 runs, 5 115 s), device sweeps, Liberty and the four checks the rest | the truth stages halved (20.3 to 9.9 min, analysis 9 157 to 4 170 s at equal answers); the timing stage is now the larger: its 8 620 constraint bisection runs (4 168 s of its 5 115 s) still run their full windows (only the 1 584 NLDM arc decks, 960 s, end when settled; issue 14 item 4), and the engine's wall is 1.14x (truth) and 1.23x (timing) its analysis limit (analysis / 8 cores) | 14 (target from 6) |
| SRAM bitline pass (issue 15): slow and fast corners | every source of both macros at slow and fast (`wunoise sram --corner slow fast`) | slow: small macro, source (a) only, at alignment 0.5 with 5 widths and 50 shapes; fast: not run (its first attempt stopped at the replay check, the data output not crossing, fixed; the rerun was stopped to leave the cores to `make test`), 2026-12-16. The macro's own slow/fast Liberty header gives VDD and temperature, mos_ss/mos_ff the models | the session's machine ran at load 25-35 on 8 cores; the full typ pass of the small macro took 1 h 42 min with 3 jobs (1 402 runs) | 15 |
| SRAM bitline pass (issue 15): the large macro's truth and rules | five sources x three alignments x 200 shapes on RM_IHPSG13_1P_1024x32 (256 rows per bitline) | circuit facts, keepers and C_BL only (`--facts-only`, reports/sram.md); its reduced read chain (the four read columns' 1024 bitcells whole, ~15 k devices, 1.5 GB) did not finish in 60 min (the chain's timeout; 21 min of one core at load 25-30 on 8 cores), 2026-12-16 | the 64x64 chain (64 whole cells) takes 2 min of one core; the large one's cost is in the whole cells: keeping only the column address 0 selects whole (256 cells) is the next step (it changes every deck's key, so it was not started this session) | 15 |
| SRAM bitline pass (issue 15): Liberty noise_immunity on the macro's own pins | glitches on A_CLK / A_WEN during a read written as noise_immunity groups, read clean by OpenSTA | not written | the five sources attack internal nets (wordline, PRE_N, SEL_P, write enable, SAE); a glitch on a macro pin reaches them only through the whole control chain, which is one 2 min run per glitch at 64x64 typ: ~100 runs per curve | 15 |
| SRAM bitline pass (issue 15): 2P macros | the bitline pass on a dual-port macro | not run | not tried in the session | 15 |
| CI cost of tests/test_sram.py (issue 15) | <= 8 min on 2 cores | 14.1 min cold pinned to 2 cores (`taskset -c 0,1`, with test_extracted's five quick tests; the other six cores ran a clean-clone CI), 2026-12-16 20:56-21:10 UTC: 16 passed in 844 s; 49.8 min earlier at load 25-29 | 238 column-deck runs of 5-10 s of analysis each (~650 time points at the 10 ps step over up to 2.5 ns; PSP) plus the read chain; the 200 shapes the issue asks for are most of it | 15 |
| noise-table width axis to the DC asymptote: each finite curve's widest height within 1 mV of its static threshold (a DC sweep from the held branch) | within 1 mV for every finite curve, every corner | met where run (issue 17 item 2's axes, ngspice-45, 3 jobs on 3 of the 8 shared cores, 2026-12-17): typ, six cells: all 148 curves flat, the 28 finite ones -0.30..+0.98 mV from their static thresholds at 4 096 ns (5 736 ns for sdfbbp_1; `wunoise study`, reports/study_typ.md), checked against 40 ps (and 20/80 ps) direct bisections at 4 096 ns on six of them (all within 1 mV); slow and fast, dlhq_1 and dfrbp_2: all 32 curves flat at each, the 8 finite ones within 1 mV at 4 096/6 144 ns (slow) and 1 024-4 096 ns (fast) (`reports/corners.md`); typ_1p50, dlhq_1 and dfrbp_2: all 32 curves flat, the 8 finite ones within 1 mV at 1 024-4 096 ns | the six cells at slow and fast and the higher-supply corners were not run with these axes (machine time: a six-cell corner is ~1.5 h cold on 3 cores; slow_1p35 and fast_1p65 not run at all; the corners row) | 17 |
| issue 17's tables and fourth rule at every corner: all six cells at slow and fast, typ_1p50/slow_1p35/fast_1p65 for dlhq_1 and dfrbp_2, `reports/corners.md` regenerated with them | every corner studied, its checks ok | 2026-12-17, 3 jobs on 3 of the 8 shared cores (load ~8-9): typ, six cells, all four checks ok (main's code 82.3 min cold; with issue 17 item 2's axes 42.4 min more); dlhq_1 and dfrbp_2 at slow (23.4 min) and fast (15.0 min), all four checks ok at each, `reports/corners.md` regenerated with typ/slow/fast for them (clock-to-Q 0 of 294 points out of order; table_nm %con 10.9/19.8 slow, 9.4/21.9 fast); typ_1p50 (dlhq_1, dfrbp_2): 25.5 min, all four checks ok, its section appended to `reports/corners.md`; slow_1p35 and fast_1p65 not run; the six cells at slow and fast not run | machine time: main's cold six-cell typ study took 82 min on the 3 cores, so each six-cell corner needs ~1.5 h plus ~25 min for the new axes, and the session had ~4 h for typ twice, the crosstalk rerun and the corners | 17 |
| extracted-view delay tables against the kit's shipped tables, median per cell (cell_rise/cell_fall points, typ) | <= 10 % | dlhq_1 12.2 %, dllrq_1 8.7 %, lgcp_1 2.2 % (8.7 % over all their points); the plain view on the same points 2.4, 2.0, 1.4 % (2026-12-16, `wunoise views`, reports/views.md) | the kit's shipped tables are plain-netlist tables: the plain view matches them within 2.0 % median, and the extracted view's layout capacitance (dlhq_1 9.4 fF, dllrq_1 7.6 fF over the cell) makes the latches' clock-to-Q and D-to-Q 11-20 % slower than plain (median); the bound is not widened | 16 |
| the six cells' extracted Liberty with all checks ok (`make study VIEW=extracted`), ring periods (OpenSTA against ngspice, 10 %) in both views, a keeper sweep in the extracted view | six cells; four rings per view; one or two cells at two keeper points | extracted Liberty and all four checks ok for dlhq_1, dllrq_1, lgcp_1; extracted truth and rules for all six (74 held states); dfrbp_2, sdfrbpq_1, sdfbbp_1 extracted timing not finished; `wunoise ro` failed in both views (every ring deck over the engine's 120 s per-run limit: the extracted ring_dlhq deck took 534 s wall, 291 s CPU); keeper sweep not run (2026-12-16, 17:00-20:00) | machine time, not code: the 8 cores were shared at load 22-40 (the lead's three-corner study and three other engineers); the extracted six-cell truth alone took 50 min at 4 jobs. The commands are the documented ones; tests/test_extracted.py runs dlhq_1 end to end | 16 |
| `bash .ci/run` on a clean clone, 2 cores | <= 60 min | not measured on 2 cores after the merges of issues 15-18; on 6 cores (`taskset -c 2-7`, clean clone of ebd4c2a, 2026-12-16 20:33-21:25 UTC): 52.1 min wall, 248 tests in 2 965 s (test_ci's fixture 1 190 s, the SRAM sample 543 s, test_truth's path comparison 320 s, the extracted dlhq_1 277 s); test_sram alone 14.1 min on 2 cores | issue 17's axes and beyond-rail states roughly doubled the CI sample's truth (5 297 runs, 2 124 s of analysis), and issues 15 and 16 each added a fresh characterisation (the SRAM sample, an extracted dlhq_1); on 2 cores the run would take about three times the 6-core wall | 15, 16, 17 |

Withdrawn, not rows: the engine at >= 3x one `ngspice -b` process per deck (issue 6) was withdrawn
by issue 14: its ceiling, batch wall over batch analysis per core, measured 1.86-2.37x, because a
run's analysis at the 10 ps step is as long as the start-up the engine saves (README, "Throughput").
