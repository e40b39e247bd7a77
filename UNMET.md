# Figures not yet met

Every target of the project that a measurement does not meet yet, one row each: the target, what
was measured (when, where), why, and the issue that carries it. `.ci/run` prints this file.
Nothing else may be skipped: a test skipped under `make test` fails the run unless its file
(`tests/test_x.py`) is named in a row here with the reason. No release is tagged while the table
holds a row (`make release TAG=...` refuses). A row goes when a measurement meets its target.

| figure | target | measured | why | issue |
|---|---|---|---|---|
| full cold `make study` (six cells, 400 shapes per pin-state, issue 17's axes to the DC asymptote, timing, Liberty, checks) | <= 20 min on 8 cores | 65.7 min on the 8-core VM, 2026-12-17 03:33-04:39 UTC, a clean clone of 2b59976 (`/usr/bin/time make study`, its venv set-up included, cold cache), the machine not quiet (load 15-19: the SRAM pass on 2 pinned cores, the slow and fast studies beside it, two helper sessions); all four checks ok, reports/study_typ.md reproduced byte for byte. Stages: the truth 31.6 min (noise tables on the axes to the DC asymptote 18.3, evaluation shapes 13.3; 40 112 runs, 11 050 s of ngspice analysis), timing 17.9 min (10 126 runs, 6 905 s), noise playback 14.6 min (2 474 bisections on the longer axes). Before issue 17's axes, quiet: 25.6 min (truth 31 574 runs, 4 170 s) | issue 17's axes to the DC asymptote more than doubled the truth's analysis (11 050 s: 23 min on 8 fully used cores for the truth alone) and lengthened the playback; the timing stage's 8 620 constraint bisection runs still run their full windows (issue 14 item 4); not measured on a quiet machine this session | 14 (target from 6) |
| SRAM bitline pass (issue 15): Liberty noise_immunity on the macro's own pins | glitches on the macro's control pins (A_CLK, A_MEN, A_REN, A_WEN) written as noise_immunity groups, the truth an A_DOUT switch or a stored bit flip, read clean by OpenSTA, both macros at typ, slow and fast | met for RM_IHPSG13_1P_64x64 at typ (2026-12-17, ngspice-45, one pinned core, `wunoise sram-pins`, reports/sram_pins.md, README "SRAM macro pins"): 9 held states, 8 widths (20 ps-4 ns), worst alignment, bisected to 1 mV on the control deck (the control block and its delay loop whole, 334 devices: 829 decks, 3 358 s of analysis, 51 min), checked in the read chain on 5 points (25 decks, 1 665 s, ~35 min): A_CLK held low 0.0 mV at 0.88 and 4 ns (A_DOUT switches: a spurious read), A_WEN held low in a read 0.0 mV (the cell flips; its data and mask registers loaded as a previous write left them), A_MEN held high -0.9 mV at 0.88 ns (a missed read); the Liberty (our scalar clock-to-A_DOUT and setup arcs hosting the tables) reads clean in OpenSTA; and at slow (2026-12-17 06:01-07:02 UTC, two pinned cores, reports/sram_pins_slow.md): every pin immune up to 0.41 ns, 0.893-0.965 V at 0.88 ns, 0.674-0.706 V at 4 ns (768 control decks, 4 071 s; 15 chain decks, 1 475 s), the chain 0.0 mV on the four checks where its truth follows the access, OpenSTA clean (the deck's instants per corner: slow's `uic` pulse ends at 2.669 ns, typ's 1.696 ns); and at fast (2026-12-17, main, 3 jobs, reports/sram_pins_fast.md, 49 min): every pin immune up to 0.19 ns (A_WEN held low in a read 1.318 V there), 0.849-0.887 V at 0.88 ns, 0.730-0.767 V at 4 ns, the chain 0.0 mV on the four checks where its truth follows the access, OpenSTA clean | the 1024x32 macro not run (its chain is ~7 min a run: the five chain checks alone ~25 decks, ~3 h on one core); one state's table is the control deck's access change, not the truth of its held data: A_CLK held high in a read (a second access re-reads the same word: no A_DOUT change up to the rail at 0.88 ns; an address change after hold would make it a wrong read, not simulated: every read-column cell stores one value); A_DLY, address, data and mask pins not studied | 15 |
| SRAM bitline pass (issue 15): 2P macros, the large one | the bitline pass on a large-rows dual-port macro (RM_IHPSG13_2P_1024x32_c2_bm_bist, 256 rows per bitline), as on the small one | facts only (2026-12-17, `wunoise sram --facts-only`): 256 rows, 4:1 mux, 128 bitline pairs per port, C_BL 141.6 fF (port A) and 148.3 fF (port B), no keeper; its chain and truth not run. The small 2P macro (RM_IHPSG13_2P_64x32_c2, 16 rows) is run with every source including (f) the other port's wordline: typ, slow and fast with 200 shapes per source (reports/sram.md) | machine time: the small macro took 63 min at typ on the one core the session had (1 573 runs), slow 65.8 min, fast (100 shapes) 38.9 min; the 1P large macro's chain alone took 7.9 min and its five sources ~32 min on two cores, the 2P chain carries port B's half as well | 15 |
| SRAM bitline pass (issue 15): source (e) with the sense flip-flop's previous decision opposite | the truth of SAE glitches when the sense amplifier's previous read returned the other value (its worst case) | not modelled: the column deck's operating point leaves the sense flip-flop (RSC_IHPSG13_DFPQD_MSAFFX2, whose output holds its last decision through its reset) at the value being read (data out 1.2 V at t = 0 on the 1P 64x64 and 2P 64x32 typ decks, 2026-12-17), so a glitch that only stops SAE's reset returns the right value; 2P 64x32 typ: (e) immune within the rail at every width and statically | the fix (the flip-flop's latch set to the opposite value by .ic and checked before the glitch) changes every 1P column deck's key, so every 1P run would repeat (~3 h on two cores); not made in the 2P session | 15 |
| extracted-view delay tables against the kit's shipped tables, median per cell (cell_rise/cell_fall points, typ) | <= 10 % | dlhq_1 12.2 % (not met); dllrq_1 8.7, dfrbp_2 7.8, sdfrbpq_1 8.9, sdfbbp_1 9.6, lgcp_1 2.2 % (8.8 % over all six cells' points); the plain view on the same points 2.4, 2.0, 2.8, 3.0, 3.5, 1.4 % (2.8 %) (2026-12-17 00:20 UTC, six-cell studies of both views on 3 pinned cores, `wunoise views`, reports/views.md) | the kit's shipped tables are plain-netlist tables: the plain view matches them within 2.8 % median, and the extracted view's layout capacitance (dlhq_1 9.4 fF over the cell) makes dlhq_1's GATE->Q and D->Q 14-20 % slower than plain (median per table), the most of the six cells (12.0 % median over all); the bound is not widened | 16 |

Withdrawn, not rows: the engine at >= 3x one `ngspice -b` process per deck (issue 6) was withdrawn
by issue 14: its ceiling, batch wall over batch analysis per core, measured 1.86-2.37x, because a
run's analysis at the 10 ps step is as long as the start-up the engine saves (README, "Throughput").
