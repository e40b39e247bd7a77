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
| SRAM bitline pass (issue 15): 2P macros, the large one | the bitline pass on a large-rows dual-port macro (RM_IHPSG13_2P_1024x32_c2_bm_bist, 256 rows per bitline), as on the small one | facts only (2026-12-17, `wunoise sram --facts-only`): 256 rows, 4:1 mux, 128 bitline pairs per port, C_BL 141.6 fF (port A) and 148.3 fF (port B), no keeper; its chain and truth not run. The small 2P macro (RM_IHPSG13_2P_64x32_c2, 16 rows) is run with every source including (f) the other port's wordline: typ and slow with 200 shapes per source, fast with 100 (reports/sram.md) | machine time: the small macro took 63 min at typ on the one core the session had (1 573 runs), slow 65.8 min, fast (100 shapes) 38.9 min; the 1P large macro's chain alone took 7.9 min and its five sources ~32 min on two cores, the 2P chain carries port B's half as well | 15 |
| SRAM bitline pass (issue 15): source (e) with the sense flip-flop's previous decision opposite | the truth of SAE glitches when the sense amplifier's previous read returned the other value (its worst case) | not modelled: the column deck's operating point leaves the sense flip-flop (RSC_IHPSG13_DFPQD_MSAFFX2, whose output holds its last decision through its reset) at the value being read (data out 1.2 V at t = 0 on the 1P 64x64 and 2P 64x32 typ decks, 2026-12-17), so a glitch that only stops SAE's reset returns the right value; 2P 64x32 typ: (e) immune within the rail at every width and statically | the fix (the flip-flop's latch set to the opposite value by .ic and checked before the glitch) changes every 1P column deck's key, so every 1P run would repeat (~3 h on two cores); not made in the 2P session | 15 |
| noise-table width axis to the DC asymptote: each finite curve's widest height within 1 mV of its static threshold (a DC sweep from the held branch) | within 1 mV for every finite curve, every corner | met where run (issue 17 item 2's axes, ngspice-45, 3 jobs on 3 of the 8 shared cores, 2026-12-17): typ, six cells: all 148 curves flat, the 28 finite ones -0.30..+0.98 mV from their static thresholds at 4 096 ns (5 736 ns for sdfbbp_1; `wunoise study`, reports/study_typ.md), checked against 40 ps (and 20/80 ps) direct bisections at 4 096 ns on six of them (all within 1 mV); slow and fast, dlhq_1 and dfrbp_2: all 32 curves flat at each, the 8 finite ones within 1 mV at 4 096/6 144 ns (slow) and 1 024-4 096 ns (fast) (`reports/corners.md`); typ_1p50, dlhq_1 and dfrbp_2: all 32 curves flat, the 8 finite ones within 1 mV at 1 024-4 096 ns | the six cells at slow and fast and the higher-supply corners were not run with these axes (machine time: a six-cell corner is ~1.5 h cold on 3 cores; slow_1p35 and fast_1p65 not run at all; the corners row) | 17 |
| issue 17's tables and fourth rule at every corner: all six cells at slow and fast, typ_1p50/slow_1p35/fast_1p65 for dlhq_1 and dfrbp_2, `reports/corners.md` regenerated with them | every corner studied, its checks ok | 2026-12-17, 3 jobs on 3 of the 8 shared cores (load ~8-9): typ, six cells, all four checks ok (main's code 82.3 min cold; with issue 17 item 2's axes 42.4 min more); dlhq_1 and dfrbp_2 at slow (23.4 min) and fast (15.0 min), all four checks ok at each, `reports/corners.md` regenerated with typ/slow/fast for them (clock-to-Q 0 of 294 points out of order; table_nm %con 10.9/19.8 slow, 9.4/21.9 fast); typ_1p50 (dlhq_1, dfrbp_2): 25.5 min, all four checks ok, its section appended to `reports/corners.md`; slow_1p35 (dlhq_1, dfrbp_2; the lead, 02:22-02:53 UTC, 3 pinned cores): 30.8 min, all four checks ok, every finite curve within 1 mV of its static threshold at 4 096 ns, clock-to-Q median 2.0 %, playback worst 0.58/0.89 %, table_nm %con 11.8/20.8 (4/4 misses), its section appended; fast_1p65 (dlhq_1, dfrbp_2; 2 pinned cores, 02:22-03:00 UTC): all four checks ok, every finite curve within 0.71 mV of its static threshold, clock-to-Q median 2.9 %, playback worst 0.66/0.99 %, table_nm %con 11.8/22.5 (3/5 misses), its section appended (so every higher-supply variant of the issue is done for dlhq_1 and dfrbp_2); the six cells at fast: truth done with these axes (38 730 runs, 9 948 s of analysis, 65 min on 3 cores, cached), stopped in its timing stage; the six cells at slow not run | machine time: main's cold six-cell typ study took 82 min on the 3 cores, so each six-cell corner needs ~1.5 h plus ~25 min for the new axes, and the session had ~4 h for typ twice, the crosstalk rerun and the corners | 17 |
| extracted-view delay tables against the kit's shipped tables, median per cell (cell_rise/cell_fall points, typ) | <= 10 % | dlhq_1 12.2 % (not met); dllrq_1 8.7, dfrbp_2 7.8, sdfrbpq_1 8.9, sdfbbp_1 9.6, lgcp_1 2.2 % (8.8 % over all six cells' points); the plain view on the same points 2.4, 2.0, 2.8, 3.0, 3.5, 1.4 % (2.8 %) (2026-12-17 00:20 UTC, six-cell studies of both views on 3 pinned cores, `wunoise views`, reports/views.md) | the kit's shipped tables are plain-netlist tables: the plain view matches them within 2.8 % median, and the extracted view's layout capacitance (dlhq_1 9.4 fF over the cell) makes dlhq_1's GATE->Q and D->Q 14-20 % slower than plain (median per table), the most of the six cells (12.0 % median over all); the bound is not widened | 16 |

Withdrawn, not rows: the engine at >= 3x one `ngspice -b` process per deck (issue 6) was withdrawn
by issue 14: its ceiling, batch wall over batch analysis per core, measured 1.86-2.37x, because a
run's analysis at the 10 ps step is as long as the start-up the engine saves (README, "Throughput").
