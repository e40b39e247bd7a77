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
| SRAM bitline pass (issue 15): Liberty noise_immunity on the macro's own pins | glitches on the macro's control pins (A_CLK, A_MEN, A_REN, A_WEN) written as noise_immunity groups, the truth an A_DOUT switch or a stored bit flip, read clean by OpenSTA, both macros at typ, slow and fast | met for RM_IHPSG13_1P_64x64 at typ (2026-12-17, ngspice-45, one pinned core, `wunoise sram-pins`, reports/sram_pins.md, README "SRAM macro pins"): 9 held states, 8 widths (20 ps-4 ns), worst alignment, bisected to 1 mV on the control deck (the control block and its delay loop whole, 334 devices: 829 decks, 3 358 s of analysis, 51 min), checked in the read chain on 5 points (25 decks, 1 665 s, ~35 min): A_CLK held low 0.0 mV at 0.88 and 4 ns (A_DOUT switches: a spurious read), A_WEN held low in a read 0.0 mV (the cell flips; its data and mask registers loaded as a previous write left them), A_MEN held high -0.9 mV at 0.88 ns (a missed read); the Liberty (our scalar clock-to-A_DOUT and setup arcs hosting the tables) reads clean in OpenSTA; and at slow (2026-12-17 06:01-07:02 UTC, two pinned cores, reports/sram_pins_slow.md): every pin immune up to 0.41 ns, 0.893-0.965 V at 0.88 ns, 0.674-0.706 V at 4 ns (768 control decks, 4 071 s; 15 chain decks, 1 475 s), the chain 0.0 mV on the four checks where its truth follows the access, OpenSTA clean (the deck's instants per corner: slow's `uic` pulse ends at 2.669 ns, typ's 1.696 ns) | fast (run separately on main's code, not recorded here) and the 1024x32 macro not run (each ~85 min on one core); one state's table is the control deck's access change, not the truth of its held data: A_CLK held high in a read (a second access re-reads the same word: no A_DOUT change up to the rail at 0.88 ns; an address change after hold would make it a wrong read, not simulated: every read-column cell stores one value); A_DLY, address, data and mask pins not studied | 15 |
| SRAM bitline pass (issue 15): 2P macros | the bitline pass on a dual-port macro | not run | not tried in the session | 15 |
| noise-table width axis to the DC asymptote: each finite curve's widest height within 1 mV of its static threshold (a DC sweep from the held branch) | within 1 mV for every finite curve, every corner | met where run (issue 17 item 2's axes, ngspice-45, 3 jobs on 3 of the 8 shared cores, 2026-12-17): typ, six cells: all 148 curves flat, the 28 finite ones -0.30..+0.98 mV from their static thresholds at 4 096 ns (5 736 ns for sdfbbp_1; `wunoise study`, reports/study_typ.md), checked against 40 ps (and 20/80 ps) direct bisections at 4 096 ns on six of them (all within 1 mV); slow and fast, dlhq_1 and dfrbp_2: all 32 curves flat at each, the 8 finite ones within 1 mV at 4 096/6 144 ns (slow) and 1 024-4 096 ns (fast) (`reports/corners.md`); typ_1p50, dlhq_1 and dfrbp_2: all 32 curves flat, the 8 finite ones within 1 mV at 1 024-4 096 ns | the six cells at slow and fast and the higher-supply corners were not run with these axes (machine time: a six-cell corner is ~1.5 h cold on 3 cores; slow_1p35 and fast_1p65 not run at all; the corners row) | 17 |
| issue 17's tables and fourth rule at every corner: all six cells at slow and fast, typ_1p50/slow_1p35/fast_1p65 for dlhq_1 and dfrbp_2, `reports/corners.md` regenerated with them | every corner studied, its checks ok | 2026-12-17, 3 jobs on 3 of the 8 shared cores (load ~8-9): typ, six cells, all four checks ok (main's code 82.3 min cold; with issue 17 item 2's axes 42.4 min more); dlhq_1 and dfrbp_2 at slow (23.4 min) and fast (15.0 min), all four checks ok at each, `reports/corners.md` regenerated with typ/slow/fast for them (clock-to-Q 0 of 294 points out of order; table_nm %con 10.9/19.8 slow, 9.4/21.9 fast); typ_1p50 (dlhq_1, dfrbp_2): 25.5 min, all four checks ok, its section appended to `reports/corners.md`; slow_1p35 (dlhq_1, dfrbp_2; the lead, 02:22-02:53 UTC, 3 pinned cores): 30.8 min, all four checks ok, every finite curve within 1 mV of its static threshold at 4 096 ns, clock-to-Q median 2.0 %, playback worst 0.58/0.89 %, table_nm %con 11.8/20.8 (4/4 misses), its section appended; fast_1p65 (dlhq_1, dfrbp_2; 2 pinned cores, 02:22-03:00 UTC): all four checks ok, every finite curve within 0.71 mV of its static threshold, clock-to-Q median 2.9 %, playback worst 0.66/0.99 %, table_nm %con 11.8/22.5 (3/5 misses), its section appended (so every higher-supply variant of the issue is done for dlhq_1 and dfrbp_2); the six cells at fast: truth done with these axes (38 730 runs, 9 948 s of analysis, 65 min on 3 cores, cached), stopped in its timing stage; the six cells at slow not run | machine time: main's cold six-cell typ study took 82 min on the 3 cores, so each six-cell corner needs ~1.5 h plus ~25 min for the new axes, and the session had ~4 h for typ twice, the crosstalk rerun and the corners | 17 |
| extracted-view delay tables against the kit's shipped tables, median per cell (cell_rise/cell_fall points, typ) | <= 10 % | dlhq_1 12.2 % (not met); dllrq_1 8.7, dfrbp_2 7.8, sdfrbpq_1 8.9, sdfbbp_1 9.6, lgcp_1 2.2 % (8.8 % over all six cells' points); the plain view on the same points 2.4, 2.0, 2.8, 3.0, 3.5, 1.4 % (2.8 %) (2026-12-17 00:20 UTC, six-cell studies of both views on 3 pinned cores, `wunoise views`, reports/views.md) | the kit's shipped tables are plain-netlist tables: the plain view matches them within 2.8 % median, and the extracted view's layout capacitance (dlhq_1 9.4 fF over the cell) makes dlhq_1's GATE->Q and D->Q 14-20 % slower than plain (median per table), the most of the six cells (12.0 % median over all); the bound is not widened | 16 |

Withdrawn, not rows: the engine at >= 3x one `ngspice -b` process per deck (issue 6) was withdrawn
by issue 14: its ceiling, batch wall over batch analysis per core, measured 1.86-2.37x, because a
run's analysis at the 10 ps step is as long as the start-up the engine saves (README, "Throughput").
