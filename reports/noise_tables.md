# Glitch truth: held states, width axes, static thresholds, beyond the rails, the table rule

Hand-written record of the measured figures behind the noise tables' method
([glitch truth](../docs/glitch-truth.md#each-tables-width-axis),
[screening rules](../docs/screening-rules.md)); each names its run as it was recorded. The
current typ study's own figures are in [the typ study](study_typ.md#noise-table-width-axes)
(main at 4d9f824); the figures below come from the earlier runs named, on code whose midpoint
rule added a midpoint where interpolation missed a state's direct height by more than 1 % and
1 mV (the rule that a table reading stand at most 1 mV above the truth came after them).

## Glitch instant per corner

Measured 2026-12-17 on the held decks of all 74 states: at slow, sdfrbpq_1's master net6 still
moved 73.9 mV in the last 0.1 ns before 1.1 ns and 0.8 mV before 1.4 ns; slow_1p35 3.1 mV at
1.1 ns, 0.4 mV at 1.2 ns. So slow 1.4 ns, slow_1p35 1.2 ns, the others 1.1 ns, each the first
0.1 ns step under 2 mV at worst. 0.6 ns of hold is what the scan flops' muxed D path needs.

## Axes at typ

`wunoise study`, 2026-12-17, ngspice-45, 3 jobs on 3 cores of the shared 8-core machine (load
~8-9, so wall times are not comparable with quiet figures): every table starts from its cell's 10
log-grid points, equal point for point to main's typ study of the same night (its decks were cache
hits; of the 1 746 points both have, only dfrbp_2 CLK q1_clk1 at 64 ns moved: 0.6217 V to 0.6042 V,
the step check below). The 15 tables with finite heights extend 6 times, to 4 096 ns (5 736 ns for
sdfbbp_1), with 17-22 widths each; the 51 tables immune everywhere extend 3 times, to 64 ns
(89.6 ns), 13 widths. 2 146 midpoint checks (941 midpoints), 57 added. **All 148 curves are flat at
their widest**: the 28 finite ones end within 1 mV of their static thresholds (0.585-0.610 V;
widest minus static -0.30 to +0.98 mV, `static_fits.csv`), the 120 others are immune there and
their static sweeps hold too. Where per cell: 4 096 ns for dlhq_1, dllrq_1, dfrbp_2, sdfrbpq_1 and
lgcp_1, 5 736 ns for sdfbbp_1 (1 024x gave up to 1.5 mV). At 64x the finite curves stood 4-18 mV
above their static thresholds.

**Against direct bisection with a finer step at 4 096 ns** (40 ps, 100 000 steps): dfrbp_2 CLK
q0_clk1 0.5935 V (table 0.5939), q1_clk1 0.5950 (0.5951), lgcp_1 CLK en0_clk1 0.6075 (0.6072),
en1_clk1 0.5985 (0.5989), dlhq_1 GATE q0 0.5890 (0.5891); with 80 and 20 ps dlhq_1 GATE q1 0.591
(0.5909): every one within 1 mV.

## Static thresholds

- sdfrbpq_1 D and SCD q0_clk1 "flipped" at 0.595 V in 1 mV points, where the D path's inverters
  switch and a failed Newton step was solved afresh on the other state; in 0.1 mV points they hold
  to VDD.
- lgcp_1 CLK en0_clk1 holds on the one-way sweep (GCLK gated low), but the latch captured the
  enable and GCLK rises when CLK comes back: the round trip gives 0.607 V.
- dlhq_1 D q0 (latch closed): a round trip "flips" out to 1.162 V and back, none at 1.17 V, and no
  glitch flips it to 16 us; so the round trip is used only where glitches flip at the grid's
  widest while the one-way sweep holds.

## Step check

dfrbp_2 CLK q1_clk1 at 64 ns: 0.6212 V did not flip with a 0.32 ns step and flips with 160, 80, 40
and 10 ps (the flop's internal clock pulse lasts ~2 ns there), so the unchecked bisection ended at
0.6217 V against 0.6042 V checked (the "26.7 mV above the static threshold at 64 ns" of the first
typ study). Hence every bisection wider than 2 ns on the full axis checks its bracket at half the
step.

## Beyond the rails

Clamp limits at typ: 0.946 V above VDD (PMOS drain, 237 uA on-current) and 0.941 V below VSS (NMOS
drain, 290 uA). Every pin of the six cells is immune up to them at every width, held state and
polarity (74 beyond-rail states). No input pin of the six reaches a channel (each drives only
gates: D goes through an inverter before the clocked stage), so an excursion beyond a rail only
drives those gates harder.

## The table rule and playback

On the same 29 600 shapes (same run): `table_nm` %con 7.9-21.2 % per cell (the paper's
keeper-aware rule 217-400 %), 4-6 misses per cell (30 in all), each within 0.49 % (4.5 mV) of the
table. Its flags on states without any flip (31-124 per cell) come from the table being the
lowest over the held states. Noise playback (tolerance 2 %, full axes): worst |error| per cell
0.64 % (dlhq_1), 0.74 % (dllrq_1), 0.76 % (dfrbp_2), 0.94 % (sdfrbpq_1), 0.99 % (sdfbbp_1), 1.03 %
(lgcp_1), over 2 474 off-axis bisections (1 092 governing points, 223 finite; 66 governing beyond
64 ns, to 2 868 ns, worst 0.17 %: the 1 mV step); it was 4.6-4.9 % on three cells with the fixed
10-point grid. check-liberty, Yosys+OpenSTA and arc playback ok.

## Across corners

2026-12-17, ngspice-45, the 8-core machine shared with the SRAM pass (load 8-19): typ 65.7 min at
8 jobs, fast 90.6 min at 3 jobs, slow about 60 min at 4 then 6 jobs, slow_1p35 19.6 min at 3. Every
corner's four checks ok; noise playback worst 0.49-0.99 % per cell and corner; clock-to-Q median
|error| against each corner's shipped tables 1.9 % (typ), 1.8 % (slow), 2.2 % (fast); 0 of 1 176
clock-to-Q points break slow > typ > fast; the paper's three rules miss no true violation at any
corner; `table_nm` %con 7.9-21.2 (typ), 5.0-20.0 (slow), 9.4-23.9 % (fast), 30/32/32 misses, each
shape at most 0.49/0.49/0.79 % (4.5/4.6/7.7 mV) under the table. All 148 curves of each corner are
flat, the 28 finite ones within 1 mV of their static thresholds; where, per cell (dlhq_1, dllrq_1,
dfrbp_2, sdfrbpq_1, sdfbbp_1, lgcp_1): typ 4 096 ns each, 5 736 ns for sdfbbp_1; slow 4 096,
4 096, 6 144, 18 020, 16 380, 4 096 ns; fast 1 024, 1 024, 4 096, 4 096, 4 096, 1 024 ns. The
report: [across corners](corners.md).

## Cost

main's typ study from a nearly cold cache on 3 cores: 82.3 min (truth 48.5 min, 37 215 runs,
7 572 s of analysis; timing 27.8 min, 9 447 runs). The full axes on top of it: the truth stage
23.4 min, 2 141 runs, 3 139 s of analysis (static confirmations, 3 extensions of the 51 immune
tables, 3 more of the 15 finite ones, each wide bracket at half its step); for the CI sample's two
cells (`StudyConfig(cells=(dlhq_1, dfrbp_2), shapes=200)`, its own 200 shapes included) 3 670
runs, 888 s of analysis, 7.8 min. With `axis_to_dc=False` a table's decks are the log grid's: four
tables of dlhq_1 and dfrbp_2 rebuilt that way ran no new deck. The whole `wunoise study` with the
full axes after main's took 42.4 min (its playback 17 min).
