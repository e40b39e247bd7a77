# Constraint tables against the kit: why sg13g2_lgcp_1 GATE is 20-46 ps off, and SCE hold

Typ corner, plain view, the kit's `sg13g2_stdcell_typ_1p20V_25C.lib`. Every number below is ours
minus the kit's, in ps, from bisections run by the product's own `bisect_constraint` on the decks
`constraint_run` renders; a variant changes one thing in those decks or in the judge, patched in
the measuring process only (nothing in `wunoise/` was changed).

## What was run
- `tests/cases/constraints_vs_kit/measure.py`: bisects chosen table points under a variant
  (edge shape, push-out, stay limit, output load, a clock pulse before the test, the extracted
  view, or a criterion on an internal node of the cell); `probe` mode runs the far reference and
  one run at the kit's separation and prints the push-out and the internal nodes there.
- `tests/cases/constraints_vs_kit/run_all.sh OUT`: every run of this note into
  `OUT/constraints_vs_kit.csv` and `OUT/constraints_vs_kit_probe.csv`;
  `summarise.py OUT/constraints_vs_kit.csv` prints the tables of the appendix.
  Here: `PDK=ihp-sg13g2 CORE=7 sh tests/cases/constraints_vs_kit/run_all.sh /work/wt/i25-cons-out`.
- About 3 900 ngspice runs in all (0.2-1 s each, one job on one core, under an hour); from the
  warm cache the whole script replays in 16 s and reprints the appendix unchanged.
- The product's own tables (the "product" column) are from `wunoise timing --cells
  sg13g2_lgcp_1` (typ, plain) in the same out folder; our `base` variant reproduces them point
  for point (e.g. hold rise 00: -0.0528 ns against the JSON's -0.053).

Variants (in `measure.py`): `pushNN` push-out limit NN % instead of 10 %; `stayNN` GCLK stay limit
NN % of VDD instead of 10 %; `loadNNf` NN fF on GCLK instead of 1 fF; `clkpulse` a 0.2 ns CLK
pulse 0.4 ns before the test; `extracted` the magic-extracted netlist; edge shapes with the same
50 % crossing and 20-80 % time, on GATE (`_con`), CLK (`_rel`) or both: `drv` (output of the third
of three sg13g2_inv_1 at 10 fF), `rc` (1 - exp(-t/RC)), `tanh` and `erf` (S-curves, steeper at 50 %
than a ramp); `int_gate10` the must-stay runs judged on the latch output int_GATE (within 10 % VDD)
instead of GCLK (`int_gate10h`: also the runs whose GCLK must move); `int_gate_fall` the runs
where GCLK must stay (setup fall) judged by int_GATE's fall, 10 % push-out from GATE, GCLK
ignored; `net6_10` the same stay criterion on sg13g2_dfrbp_2's master storage node.

## Question 1: sg13g2_lgcp_1 GATE

Median |ours - kit| over the 16 points of each table (range in brackets):

| table | product (GCLK, 10 %) | latch-node / 20 % criterion, linear edges | same + tanh edges on GATE and CLK |
|---|---|---|---|
| setup_rising rise | 39.3 (+15.5..+75.4) | `push20` 6.0 (-2.0..+32.0) | `tanh_push20` 5.0 (-13.0..+8.0) |
| setup_rising fall | 19.8 (-13.1..+31.0) | `int_gate_fall` 6.5 (-16.0..+3.0) | `tanh_push20_int_gate_fall` 8.0 (-29.0..+7.0) |
| hold_rising rise | 45.5 (-74.1..-16.2) | `int_gate10` 8.8 (-21.0..-2.5) | `tanh_push20_int_gate10h` 5.5 (-12.0..+15.0) |
| hold_rising fall | 27.2 (-58.8..-11.9) | `int_gate10h` 3.5 (-6.0..+16.0) | `tanh_push20_int_gate10h` 9.4 (-14.5..+30.0) |

What the measurements show, hypothesis by hypothesis (corner points 00, 03, 30, 33 in the appendix):

1. **Input waveform shape: a small part, on the rising-GATE tables only.** At 18.6 ps slews no
   shape closes anything (00: -16..-21 / +21..+26). At GATE slew 2.5 ns, shaped GATE edges close
   part of the slew-growing term: hold rise 30: -74 -> -60 (driver), -62 (RC), -50 (tanh); setup
   rise 30: +45 -> +30, +34, +18. Shaping CLK moves nothing by more than 5 ps (`tanh_rel`). On the
   falling-GATE tables the tanh edge makes column 0 worse (setup fall 30: -10 -> -27). Edge shape
   closes at most ~25 of the 74 ps and none of the constant term.
2. **The GCLK criterion: the stay limit does nothing; the push-out limit explains setup rise.**
   The hold-rise boundary is bistable: with the stay limit at 5, 20 or 50 % VDD, with 1, 23 or
   108 fF on GCLK, every bisection lands on the same picosecond. With the GATE edge 1 ps
   before our boundary GCLK makes a full pulse; at our boundary it moves 1-4 mV while
   int_GATE has swung to 0.61-0.64 V and back (the latch is metastable there). The setup-rise
   table is a push-out: at the kit's separations GCLK is pushed out by 30, 22, 69, 27 % (corners,
   linear edges) or 30, 21, 22, 18 % (tanh edges); a 20 % limit brings all 16 points to a median
   of 6.0 ps. A 10 % limit at 108 fF on GCLK does the same (-10..+8 at the corners): from the
   kit's numbers alone these two cannot be told apart (both raise the push-out the check allows).
3. **Something else: the kit's holds match where the latch output int_GATE stays within ~10 %
   VDD, not where GCLK stays.** At the kit's hold-rise separations GCLK moves <= 3 mV, int_GATE rises
   28-89 mV and the latch node net1 dips to 0.54-0.69 V, and it all recovers. Judging the must-stay
   runs on int_GATE at 10 % VDD instead of GCLK brings the hold-rise corners from -16/-37/-74/-72
   to -2.5/-14/-9/-21, and hold fall (judged the same way while GCLK still makes its move) from
   -19.5/-12/-14/-46.5 to 0/-3/+16/+3. At 50 % VDD on int_GATE (-15/-36/-70/-68) or 10-30 % on
   net1 (+17..+495) it does not land; 50 % on net1 comes near (+4/-17/+14/-31). Setup fall
   (GCLK stays low while int_GATE must fall) lands within -16..+3 over all 16 points when judged
   by int_GATE's fall (10 % push-out from GATE) instead of GCLK's glitch.
   Not the cause (corners, hold / setup rise): a clock pulse before the test (<= 3 ps), the
   extracted netlist (-103..-1 / +52..+128).

**Explanation.** The 20-46 ps medians are a difference of criterion, not of stimulus or netlist:
our checks judge GCLK (push-out 10 %, stay 10 % VDD), the kit's lgcp_1 GATE values are reproduced
by judging the clock gate's latch output int_GATE (stays within 10 % VDD; falls within 10 %
push-out) and by a 20 % GCLK push-out (or an equivalently heavier GCLK load). Those two criterion
changes close the medians from 20-46 ps to 3.5-8.8 ps; tanh-shaped edges then move the rising-GATE
tables by up to 25 ps more at 2.5 ns slews (hold rise 8.8 -> 5.5, setup rise 6.0 -> 5.0) and the
falling ones away (hold fall 3.5 -> 9.4, setup fall 6.5 -> 8.0), so the shape is not supported as
a cause. No defect in the product: its values follow its stated criterion, and the runs reach
the end of their window with the latch resolved (int_GATE back at 0 V, net1 at 1.2 V). One
consequence for whoever sets the criterion: for lgcp_1 hold rise the stay limit on GCLK carries
no margin (it cannot: GCLK is either still or a full pulse), so our hold sits on the latch's
metastable point, 16-74 ps less conservative than the kit's.

**Do these explanations move the flip-flop off the kit?** sg13g2_dfrbp_2 D (16 points, median
|err|, range):

| table | product criterion | `push20` | `tanh_push20` |
|---|---|---|---|
| setup_rising rise | 7.8 (+1.0..+46.0) | 3.0 (-7.5..+12.0) | 6.5 (-19.0..+10.0) |
| hold_rising rise | 5.5 (-6.0..+74.0) | 9.0 (-23.0..+1.0) | 6.0 (-17.5..+7.0) |

The 20 % push-out keeps the flop on the kit (it removes the +46 / +74 ps worst points at D slew
2.5 ns, CLK slew 18.6 ps; the hold median moves 5.5 -> 9.0). 108 fF at the corners:
setup -2..+20, hold -14..+6. The flop's holds are push-out checks (Q moves), so int_GATE's
must-stay criterion has no flop counterpart; applying it to the flop's master node anyway
(`net6_10`) moves the hold corners to +75..+619 ps, i.e. the kit does not judge flops that way
(the master's output net4 cannot even be judged: it lifts 14.5 % VDD in the far reference run).
At the kit's dfrbp_2 hold the Q push-out is 21 % (00) and 18 % (30).

## Question 2: SCE hold_rising rise_constraint, one data pattern

Confirmed. Each pattern bisected alone at 8 points (ps, ours - kit):

| point | sdfrbpq_1 D=0/SCD=1 | sdfrbpq_1 D=1/SCD=0 | sdfbbp_1 D=0/SCD=1 | sdfbbp_1 D=1/SCD=0 |
|---|---|---|---|---|
| 00 | +13.0 | -15.5 | +7.0 | -34.0 |
| 03 | +1.0 | +108.5 | -14.0 | +91.0 |
| 11 | +3.0 | +42.0 | +5.0 | +68.0 |
| 13 | -3.0 | +119.0 | -8.0 | +136.0 |
| 22 | -7.5 | +87.0 | -3.0 | +152.0 |
| 30 | -9.0 | +0.0 | +11.0 | +110.0 |
| 31 | -15.0 | +47.0 | +2.0 | +166.0 |
| 33 | -19.0 | +126.0 | -10.0 | +240.0 |
| median \|err\| | 8.2 | 67.0 | 7.5 | 123.0 |

The kit's tables are the D=0/SCD=1 pattern's (within -19..+13 ps on both cells); D=1/SCD=0 needs
up to 126 / 240 ps more hold, and the worse of the two, which the library holds, differs from the kit
by a median of 67 / 123 ps at these points (59 / 107 over the whole tables). At the sharpest
edges (00) D=0/SCD=1 is itself the worse pattern.

## Limits of this note
- The kit's Liberty does not state its characteriser's criteria or waveforms; this note says
  which criteria and stimuli reproduce its numbers, measured, not how they were produced.
- At 2.5 ns slews the S-shaped edges' tails reach back past the start of the run (or the pin's
  previous PWL corner): they are cut there, and the edge goes from its old level to the tail's
  5-8 % of the swing over 0.2-0.4 ns, >= 1.5 ns before its 50 % crossing.
- Only typ, plain view; edge shapes and criteria were swept on the corner points, the
  criterion-only and combined variants on all 16 points.

## Appendix: every corner-point variant (ours - kit, ps)

### lgcp_hold_rise: ours - kit (ps) at (index_1, index_2) = 00, 03, 30, 33

| variant | 00 | 03 | 30 | 33 | median \|err\| of these 4 |
|---|---|---|---|---|---|
| base | -16.0 | -37.0 | -74.0 | -72.0 | 54.5 |
| stay05 | -16.0 | -37.0 | -74.0 | -72.0 | 54.5 |
| stay20 | -16.0 | -37.0 | -74.0 | -72.0 | 54.5 |
| stay50 | -16.0 | -37.0 | -74.0 | -72.0 | 54.5 |
| load23f | -16.0 | -37.0 | -74.0 | -72.0 | 54.5 |
| load108f | -16.0 | -37.0 | -74.0 | -72.0 | 54.5 |
| clkpulse | -16.5 | -37.5 | -76.0 | -73.0 | 55.2 |
| extracted | -22.5 | -1.0 | -103.0 | -59.0 | 40.7 |
| drv_con | -18.0 | -39.0 | -60.0 | -59.0 | 49.0 |
| drv_both | -16.0 | -36.0 | -59.0 | -57.0 | 46.5 |
| rc_con | -21.0 | -41.5 | -62.0 | -60.0 | 50.7 |
| rc_both | -17.0 | -35.5 | -57.0 | -56.0 | 45.8 |
| erf_both | -16.0 | -35.0 | -54.0 | -52.0 | 43.5 |
| tanh_con | -17.5 | -38.5 | -50.0 | -48.0 | 43.3 |
| tanh_rel | -15.0 | -33.0 | -73.0 | -71.0 | 52.0 |
| tanh_both | -16.0 | -34.5 | -48.5 | -47.0 | 40.8 |
| net110 | +31.0 | +80.0 | +495.0 | +268.0 | 174.0 |
| net130 | +17.0 | +27.0 | +133.0 | +83.0 | 55.0 |
| net150 | +4.0 | -17.0 | +14.0 | -31.0 | 15.5 |
| int_gate50 | -15.0 | -35.5 | -70.0 | -68.0 | 51.7 |
| int_gate10 | -2.5 | -14.0 | -9.0 | -21.0 | 11.5 |
| tanh_push20_int_gate10h | -2.5 | -12.0 | +15.0 | +2.0 | 7.3 |

int_gate10, all 16 points (rows index_1, columns index_2): median |err| 8.8 ps, range -21.0 .. -2.5

| | 0 | 1 | 2 | 3 |
|---|---|---|---|---|
| 0 | -2.5 | -3.0 | -7.0 | -14.0 |
| 1 | -3.0 | -5.0 | -10.0 | -16.5 |
| 2 | -4.0 | -6.0 | -8.5 | -13.0 |
| 3 | -9.0 | -9.0 | -17.0 | -21.0 |

tanh_push20_int_gate10h, all 16 points (rows index_1, columns index_2): median |err| 5.5 ps, range -12.0 .. +15.0

| | 0 | 1 | 2 | 3 |
|---|---|---|---|---|
| 0 | -2.5 | -6.0 | -9.0 | -12.0 |
| 1 | +7.0 | +0.5 | -4.5 | -8.0 |
| 2 | +13.0 | +5.0 | +4.0 | +1.0 |
| 3 | +15.0 | +10.0 | +3.0 | +2.0 |

### lgcp_setup_rise: ours - kit (ps) at (index_1, index_2) = 00, 03, 30, 33

| variant | 00 | 03 | 30 | 33 | median \|err\| of these 4 |
|---|---|---|---|---|---|
| base | +21.0 | +42.0 | +45.0 | +75.0 | 43.5 |
| push05 | +30.0 | +90.0 | +56.0 | +134.0 | 73.0 |
| push50 | -9.0 | -12.0 | +9.0 | -14.0 | 10.5 |
| load23f | +10.0 | +14.0 | +33.0 | +35.0 | 23.5 |
| load108f | -10.0 | -3.5 | +8.0 | +5.0 | 6.5 |
| clkpulse | +18.0 | +43.0 | +43.0 | +76.0 | 43.0 |
| extracted | +52.0 | +56.0 | +108.0 | +128.0 | 82.0 |
| drv_con | +23.0 | +44.5 | +30.0 | +61.0 | 37.3 |
| drv_both | +21.0 | +41.0 | +28.0 | +59.0 | 34.5 |
| rc_con | +26.0 | +47.0 | +34.0 | +63.0 | 40.5 |
| rc_both | +21.0 | +41.0 | +27.0 | +59.0 | 34.0 |
| erf_both | +21.0 | +40.0 | +23.0 | +53.0 | 31.5 |
| tanh_con | +22.5 | +44.0 | +18.0 | +50.0 | 33.2 |
| tanh_rel | +19.0 | +37.0 | +43.0 | +72.0 | 40.0 |
| tanh_both | +21.0 | +39.0 | +16.0 | +47.0 | 30.0 |
| int_gate_d2q | -21.0 | +314.0 | -21.0 | +0.0 | 21.0 |
| int_gate_d2q20 | -21.0 | +175.0 | -21.0 | -16.0 | 21.0 |
| push20 | +9.0 | +3.5 | +32.0 | +18.0 | 13.5 |
| tanh_push20 | +8.0 | +2.0 | +3.0 | -8.0 | 5.5 |

push20, all 16 points (rows index_1, columns index_2): median |err| 6.0 ps, range -2.0 .. +32.0

| | 0 | 1 | 2 | 3 |
|---|---|---|---|---|
| 0 | +9.0 | -2.0 | +1.0 | +3.5 |
| 1 | +11.0 | +2.0 | -2.0 | +6.0 |
| 2 | +22.0 | +6.0 | +3.0 | +5.0 |
| 3 | +32.0 | +15.0 | +10.0 | +18.0 |

tanh_push20, all 16 points (rows index_1, columns index_2): median |err| 5.0 ps, range -13.0 .. +8.0

| | 0 | 1 | 2 | 3 |
|---|---|---|---|---|
| 0 | +8.0 | +0.0 | +2.0 | +2.0 |
| 1 | -1.0 | -4.0 | -9.0 | -3.0 |
| 2 | +1.0 | -7.5 | -11.0 | -12.0 |
| 3 | +3.0 | -6.0 | -13.0 | -8.0 |

### lgcp_hold_fall: ours - kit (ps) at (index_1, index_2) = 00, 03, 30, 33

| variant | 00 | 03 | 30 | 33 | median \|err\| of these 4 |
|---|---|---|---|---|---|
| base | -19.5 | -12.0 | -14.0 | -46.5 | 16.8 |
| push20 | -19.5 | -12.0 | -32.0 | -49.0 | 25.7 |
| load108f | -17.0 | -12.0 | -45.0 | -49.0 | 31.0 |
| tanh_con | -20.0 | -13.0 | -2.0 | -32.0 | 16.5 |
| tanh_both | -18.5 | -22.0 | -1.0 | -47.0 | 20.2 |
| int_gate10h | +0.0 | -3.0 | +16.0 | +3.0 | 3.0 |
| tanh_push20_int_gate10h | +0.0 | -14.0 | +30.0 | +0.5 | 7.2 |

int_gate10h, all 16 points (rows index_1, columns index_2): median |err| 3.5 ps, range -6.0 .. +16.0

| | 0 | 1 | 2 | 3 |
|---|---|---|---|---|
| 0 | +0.0 | -1.9 | -4.0 | -3.0 |
| 1 | +0.0 | -5.0 | -5.5 | -6.0 |
| 2 | +8.0 | +0.5 | +2.0 | -1.5 |
| 3 | +16.0 | +5.0 | +6.0 | +3.0 |

tanh_push20_int_gate10h, all 16 points (rows index_1, columns index_2): median |err| 9.4 ps, range -14.5 .. +30.0

| | 0 | 1 | 2 | 3 |
|---|---|---|---|---|
| 0 | +0.0 | -9.9 | -14.5 | -14.0 |
| 1 | +10.0 | -5.0 | -9.0 | -11.5 |
| 2 | +20.0 | +4.0 | +1.0 | -4.0 |
| 3 | +30.0 | +11.0 | +6.0 | +0.5 |

### lgcp_setup_fall: ours - kit (ps) at (index_1, index_2) = 00, 03, 30, 33

| variant | 00 | 03 | 30 | 33 | median \|err\| of these 4 |
|---|---|---|---|---|---|
| base | -3.0 | +3.0 | -10.0 | +20.5 | 6.5 |
| load108f | -15.0 | -11.0 | -10.0 | -5.0 | 10.5 |
| tanh_con | -1.0 | +5.0 | -27.0 | +8.0 | 6.5 |
| tanh_both | -3.0 | +16.0 | -29.0 | +24.0 | 20.0 |
| int_gate_fall | -13.0 | +3.0 | -10.0 | -4.0 | 7.0 |
| tanh_push20 | -3.0 | +16.0 | -29.0 | +24.0 | 20.0 |
| tanh_push20_int_gate_fall | -16.0 | +4.0 | -29.0 | -6.5 | 11.2 |

int_gate_fall, all 16 points (rows index_1, columns index_2): median |err| 6.5 ps, range -16.0 .. +3.0

| | 0 | 1 | 2 | 3 |
|---|---|---|---|---|
| 0 | -13.0 | -5.0 | +1.0 | +3.0 |
| 1 | -16.0 | -9.0 | -7.0 | -8.0 |
| 2 | -13.0 | -7.0 | -6.0 | -6.0 |
| 3 | -10.0 | -4.0 | -5.0 | -4.0 |

tanh_push20, all 16 points (rows index_1, columns index_2): median |err| 26.5 ps, range -29.0 .. +36.0

| | 0 | 1 | 2 | 3 |
|---|---|---|---|---|
| 0 | -3.0 | +27.0 | +30.0 | +16.0 |
| 1 | -19.0 | +22.0 | +36.0 | +31.0 |
| 2 | -27.0 | +16.0 | +33.0 | +30.5 |
| 3 | -29.0 | +12.0 | +26.0 | +24.0 |

tanh_push20_int_gate_fall, all 16 points (rows index_1, columns index_2): median |err| 8.0 ps, range -29.0 .. +7.0

| | 0 | 1 | 2 | 3 |
|---|---|---|---|---|
| 0 | -16.0 | +1.0 | +7.0 | +4.0 |
| 1 | -26.0 | -10.0 | -4.0 | -3.0 |
| 2 | -28.0 | -12.0 | -7.0 | -5.0 |
| 3 | -29.0 | -12.0 | -9.0 | -6.5 |

### dfrbp_setup_rise: ours - kit (ps) at (index_1, index_2) = 00, 03, 30, 33

| variant | 00 | 03 | 30 | 33 | median \|err\| of these 4 |
|---|---|---|---|---|---|
| push50 | -12.5 | -2.0 | -12.0 | +9.0 | 10.5 |
| load108f | -2.0 | +0.0 | +20.0 | +14.0 | 8.0 |
| drv_con | +10.0 | +4.0 | +31.0 | +4.0 | 7.0 |
| tanh_con | +9.0 | +3.0 | +16.0 | -8.0 | 8.5 |
| tanh_both | +7.0 | +12.0 | +14.0 | +3.0 | 9.5 |
| base | +7.0 | +1.0 | +46.0 | +16.0 | 11.5 |
| push20 | -5.0 | -1.0 | +12.0 | +11.0 | 8.0 |
| tanh_push20 | -5.0 | +10.0 | -17.0 | -3.0 | 7.5 |

base, all 16 points (rows index_1, columns index_2): median |err| 7.8 ps, range +1.0 .. +46.0

| | 0 | 1 | 2 | 3 |
|---|---|---|---|---|
| 0 | +7.0 | +6.0 | +2.0 | +1.0 |
| 1 | +7.0 | +7.0 | +3.0 | +4.0 |
| 2 | +24.0 | +14.0 | +10.1 | +8.5 |
| 3 | +46.0 | +30.0 | +19.0 | +16.0 |

push20, all 16 points (rows index_1, columns index_2): median |err| 3.0 ps, range -7.5 .. +12.0

| | 0 | 1 | 2 | 3 |
|---|---|---|---|---|
| 0 | -5.0 | -1.0 | -3.0 | -1.0 |
| 1 | -7.5 | -3.0 | -2.0 | +0.5 |
| 2 | +2.0 | -1.0 | +2.1 | +5.0 |
| 3 | +12.0 | +8.0 | +7.0 | +11.0 |

tanh_push20, all 16 points (rows index_1, columns index_2): median |err| 6.5 ps, range -19.0 .. +10.0

| | 0 | 1 | 2 | 3 |
|---|---|---|---|---|
| 0 | -5.0 | +4.5 | +6.0 | +10.0 |
| 1 | -17.0 | -6.0 | -3.0 | +2.0 |
| 2 | -19.0 | -13.0 | -7.0 | -1.0 |
| 3 | -17.0 | -11.0 | -9.0 | -3.0 |

### dfrbp_hold_rise: ours - kit (ps) at (index_1, index_2) = 00, 03, 30, 33

| variant | 00 | 03 | 30 | 33 | median \|err\| of these 4 |
|---|---|---|---|---|---|
| load108f | +4.0 | -3.0 | +6.0 | -14.0 | 5.0 |
| tanh_both | +13.5 | -9.5 | +84.0 | +8.0 | 11.5 |
| net6_10 | +75.0 | +205.0 | +619.0 | +526.0 | 365.5 |
| base | +14.5 | +1.0 | +74.0 | -6.0 | 10.2 |
| push20 | +1.0 | -7.5 | -12.0 | -23.0 | 9.7 |
| tanh_push20 | +0.0 | -17.5 | +5.0 | -9.0 | 7.0 |

base, all 16 points (rows index_1, columns index_2): median |err| 5.5 ps, range -6.0 .. +74.0

| | 0 | 1 | 2 | 3 |
|---|---|---|---|---|
| 0 | +14.5 | +5.0 | +3.0 | +1.0 |
| 1 | +34.0 | +10.0 | +3.0 | -1.0 |
| 2 | +52.0 | +12.0 | +3.0 | -3.0 |
| 3 | +74.0 | +15.0 | +1.0 | -6.0 |

push20, all 16 points (rows index_1, columns index_2): median |err| 9.0 ps, range -23.0 .. +1.0

| | 0 | 1 | 2 | 3 |
|---|---|---|---|---|
| 0 | +1.0 | -5.0 | -5.0 | -7.5 |
| 1 | -3.0 | -4.0 | -8.5 | -11.5 |
| 2 | -9.0 | -9.0 | -12.0 | -16.0 |
| 3 | -12.0 | -17.0 | -20.0 | -23.0 |

tanh_push20, all 16 points (rows index_1, columns index_2): median |err| 6.0 ps, range -17.5 .. +7.0

| | 0 | 1 | 2 | 3 |
|---|---|---|---|---|
| 0 | +0.0 | -10.0 | -13.0 | -17.5 |
| 1 | +7.0 | +0.0 | -6.0 | -11.5 |
| 2 | +6.0 | +3.0 | -2.0 | -8.5 |
| 3 | +5.0 | +0.0 | -4.0 | -9.0 |

### sdfrbpq_sce_hold_d0: ours - kit (ps) at (index_1, index_2) = 00, 03, 30, 33

| variant | 00 | 03 | 30 | 33 | median \|err\| of these 4 |
|---|---|---|---|---|---|
| base | +13.0 | +1.0 | -9.0 | -19.0 | 11.0 |

### sdfrbpq_sce_hold_d1: ours - kit (ps) at (index_1, index_2) = 00, 03, 30, 33

| variant | 00 | 03 | 30 | 33 | median \|err\| of these 4 |
|---|---|---|---|---|---|
| base | -15.5 | +108.5 | +0.0 | +126.0 | 62.0 |

### sdfbbp_sce_hold_d0: ours - kit (ps) at (index_1, index_2) = 00, 03, 30, 33

| variant | 00 | 03 | 30 | 33 | median \|err\| of these 4 |
|---|---|---|---|---|---|
| base | +7.0 | -14.0 | +11.0 | -10.0 | 10.5 |

### sdfbbp_sce_hold_d1: ours - kit (ps) at (index_1, index_2) = 00, 03, 30, 33

| variant | 00 | 03 | 30 | 33 | median \|err\| of these 4 |
|---|---|---|---|---|---|
| base | -34.0 | +91.0 | +110.0 | +240.0 | 100.5 |
