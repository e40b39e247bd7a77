# Timing characterisation against the kit's shipped typ tables

`wunoise timing` (wunoise/timing/) measures every NLDM and constraint table of the six cells in
ngspice (typ: mos_tt, 1.2 V, 25 C from the shipped header; plain netlist, no parasitics) and
compares them with sg13g2_stdcell_typ_1p20V_25C.lib point by point (`out/timing_vs_shipped.csv`,
`out/timing_summary.csv`, histograms `out/timing/<cell>_errors.png`). No shipped value enters our
tables; the kit's tables are read for the arc set, the grid axes and this comparison only.

## Conventions (read from the shipped header)
- Delay: input crossing `input_threshold_pct_rise/fall` (50 %) to output crossing
  `output_threshold_pct_rise/fall` (50 %).
- Slew: a table slew s is an ideal linear full-swing ramp of s x `slew_derate_from_library` /
  (upper - lower) = s / 0.6, so its 20-80 % time is s; an output transition is the measured
  20-80 % time / derate (derate = 1).
- Load: index_2 in `capacitive_load_unit` (pF) on the measured output only. The grid is each
  cell's own: sg13g2_dfrbp_2's shipped tables override the template's index_2 with
  0.001 ... 0.6 pF (twice the template), and wunoise characterises on that.
- Input capacitance: charge from the pin's ideal source over one full ramp (slew index_1[3] =
  0.3294 ns), rise and fall, / VDD; `capacitance` is their mean.
- Constraints: bisection to 1 ps of the separation between the constrained and related
  threshold crossings. Pass: the output makes its move no later than 1.10 x the reference delay
  (constrained edge 0.5 ns + both ramps away) and ends at the right rail, or, where it must not
  move, stays within 10 % VDD of its rail. Reference delay from the clock for flip-flops and the
  clock gate, from D (or RESET_B) for latches. Output load 1 fF. SCE: the worst of the two data
  patterns (D=0/SCD=1, D=1/SCD=0).
- Clear/preset assertions carry no `when`, so they are measured with the clock low and high and
  the table holds the worse value (the clock level changes them, D does not; measured below).
- Not characterised: min_pulse_width, non_seq_setup/hold (sdfbbp SET_B vs RESET_B).

## Delay and transition tables: median |error| / worst signed error, %
Six cells, 10 120 ngspice runs, 27.6 min at 3 jobs on a shared 8-core machine.

| cell | arc | cell_rise | cell_fall | rise_transition | fall_transition |
|---|---|---|---|---|---|
| dlhq_1 | D->Q combinational | 2.0 / -5.8 | 3.8 / -8.1 | 0.7 / -6.1 | 0.4 / -10.3 |
| dlhq_1 | GATE->Q rising_edge | 1.3 / -4.3 | 2.4 / -6.6 | 0.7 / -5.6 | 0.4 / -6.2 |
| dllrq_1 | D->Q combinational | 1.4 / -3.9 | 2.9 / -5.5 | 1.2 / -8.9 | 1.2 / -7.3 |
| dllrq_1 | GATE_N->Q falling_edge | 3.2 / -6.2 | 1.7 / -5.1 | 1.2 / -6.7 | 1.2 / -8.5 |
| dllrq_1 | RESET_B->Q clear |  | 0.8 / -6.7 |  | 1.1 / -9.8 |
| dllrq_1 | RESET_B->Q preset | 1.9 / -8.4 |  | 1.1 / -13.2 |  |
| dfrbp_2 | CLK->Q rising_edge | 1.2 / -9.5 | 2.8 / -10.5 | 1.8 / -12.2 | 2.4 / -12.8 |
| dfrbp_2 | RESET_B->Q clear |  | 2.2 / -5.8 |  | 2.2 / +4.0 |
| dfrbp_2 | CLK->Q_N rising_edge | 3.8 / -10.8 | 4.2 / -9.7 | 1.6 / -10.8 | 3.1 / -10.1 |
| dfrbp_2 | RESET_B->Q_N preset | 2.6 / -8.9 |  | 1.8 / +35.5 |  |
| sdfrbpq_1 | CLK->Q rising_edge when SCE | 2.2 / -7.0 | 3.5 / -8.2 | 1.0 / -4.4 | 1.5 / -5.5 |
| sdfrbpq_1 | CLK->Q rising_edge when !SCE | 2.2 / -6.9 | 3.5 / -8.2 | 0.7 / -3.7 | 1.5 / -5.4 |
| sdfrbpq_1 | CLK->Q rising_edge | 2.2 / -6.9 | 3.5 / -8.2 | 0.7 / -3.7 | 1.5 / -5.4 |
| sdfrbpq_1 | RESET_B->Q clear |  | 2.9 / -9.4 |  | 1.5 / -15.6 |
| sdfbbp_1 | CLK->Q rising_edge when SCE | 3.6 / -7.9 | 2.7 / -6.7 | 0.8 / -6.5 | 1.0 / -5.3 |
| sdfbbp_1 | CLK->Q rising_edge | 3.6 / -7.9 | 2.7 / -6.7 | 0.8 / -6.5 | 1.0 / -5.3 |
| sdfbbp_1 | RESET_B->Q clear |  | 3.6 / -8.1 |  | 1.0 / -6.0 |
| sdfbbp_1 | SET_B->Q preset | 1.5 / -7.3 |  | 0.8 / -10.0 |  |
| sdfbbp_1 | CLK->Q_N rising_edge when SCE | 3.3 / -7.4 | 5.5 / -9.2 | 1.2 / -5.5 | 1.7 / -3.4 |
| sdfbbp_1 | CLK->Q_N rising_edge | 3.3 / -7.4 | 5.5 / -9.2 | 1.2 / -5.5 | 1.7 / -3.4 |
| sdfbbp_1 | RESET_B->Q_N preset | 5.0 / -9.9 |  | 1.3 / -3.7 |  |
| sdfbbp_1 | SET_B->Q_N clear |  | 2.3 / -8.4 |  | 1.7 / -11.0 |
| lgcp_1 | CLK->GCLK combinational | 1.4 / +6.2 | 1.0 / +4.3 | 0.6 / -7.3 | 1.1 / -10.8 |

Per arc type, median |error| over all cells (%); the specification's bound is 25 %, its ambition 10 %:

| arc type | cell_rise | cell_fall | rise_transition | fall_transition |
|---|---|---|---|---|
| clock-to-output | 2.7 | 3.2 | 1.0 | 1.6 |
| D-to-Q | 1.7 | 3.4 | 0.9 | 1.0 |
| clear/preset | 2.6 | 2.3 | 1.2 | 1.6 |

Ours is mostly the faster (worst errors negative, at the smallest loads and slowest slews): with
an ideal linear ramp our input spends less time near the switching threshold than a driver-shaped
waveform of the same 20-80 % time would (the kit's waveform is not stated).

## Points beyond 25 %, with the measured reason
Six points, all sg13g2_dfrbp_2 RESET_B->Q_N (preset) rise_transition at 1 fF (slew index 0-5):
ours 35.4-35.9 ps against the kit's 26.1-27.8 ps. Measured at (slew 18.6 ps, 1 fF): Q_N rises in
35.4 ps with CLK low and 23.4 ps with CLK high (D low or high makes no difference), so the kit's
value is the CLK-high case and ours is the worse of the two, as an unconditioned arc requires. The
same clock dependence moves RESET_B->Q cell_fall at 2.5 ns slew from 0.66 ns (CLK low) to 0.77 ns
(CLK high; kit 0.80 ns), which is why both levels are characterised.

## The kit-table gate (every table, every corner and view)

Every delay, transition and constraint table of a study is compared with the kit's table at its
corner (`wunoise/timing/accuracy.py`; `kit_accuracy.csv` beside `timing_vs_shipped.csv`): a table's
error is the median over its points of |ours - kit| / allowed, allowed = the specification's bound
times the kit's value (25 % plain, 10 % extracted); constraint values cross zero, so a constraint
point is allowed that, or the bound times the cell's smallest clock-to-output delay in the kit's
tables, whichever is larger (a constraint x ps off moves a path's slack as a clock-to-output
delay x ps off does). A table over 1 misses: a delay or transition table takes its cell out of
the library, a constraint table goes alone (its cell too when its timing group is left without a
table); `liberty/left_out.csv` names each, the study and `wunoise timing` end with status 1, and
UNMET.md lists them. Runs: plain typ, `make study` on main at 4d9f824 (2026-12-17 14:05-14:23 UTC,
5 jobs, 5.1 min: the truth and timing from the cache of the cold study of 24a7c59, but for
the 42 runs of dfrbp_2's 0.0234 pF load column); plain slow and fast, `wunoise timing --corner
slow` and `--corner fast` at 30db403 (3 jobs, 33.3 and 29.6 min); extracted typ, `wunoise timing --view extracted` at 30db403 (3 jobs,
30.9 min). Worst table per cell and kind (median |error|; constraints with their fraction of the
bound), and the tables that miss:

| run | cell | delay/transition tables | median abs err over its tables, % | worst table | constraint tables | worst constraint | misses |
|---|---|---|---|---|---|---|---|
| plain typ | dlhq_1 | 8 | 1.0 | D->Q combinational cell_fall 3.8 % | 4 | GATE->D setup_falling rise_constraint 12.2 ps (0.20) | 0 |
| plain typ | dllrq_1 | 12 | 1.2 | GATE_N->Q falling_edge cell_rise 3.2 % | 6 | GATE_N->RESET_B recovery_rising rise_constraint 18.0 ps (0.46) | 0 |
| plain typ | dfrbp_2 | 12 | 2.3 | CLK->Q_N rising_edge cell_fall 4.2 % | 6 | CLK->D hold_rising fall_constraint 10.6 ps (0.25) | 0 |
| plain typ | sdfrbpq_1 | 14 | 1.8 | CLK->Q rising_edge when SCE cell_fall 3.5 % | 14 | CLK->SCE setup_rising fall_constraint 61.7 ps (1.21) | 1 |
| plain typ | sdfbbp_1 | 24 | 1.7 | CLK->Q_N rising_edge when SCE cell_fall 5.5 % | 16 | CLK->SCE hold_rising rise_constraint 106.9 ps (1.48) | 1 |
| plain typ | lgcp_1 | 4 | 1.1 | CLK->GCLK combinational cell_rise 1.4 % | 4 | CLK->GATE hold_rising fall_constraint 27.2 ps (1.53) | 2 |
| plain slow | dlhq_1 | 8 | 1.0 | D->Q combinational cell_fall 3.8 % | 4 | GATE->D setup_falling rise_constraint 14.6 ps (0.13) | 0 |
| plain slow | dllrq_1 | 12 | 1.1 | GATE_N->Q falling_edge cell_rise 3.3 % | 6 | GATE_N->RESET_B recovery_rising rise_constraint 29.0 ps (0.44) | 0 |
| plain slow | dfrbp_2 | 12 | 1.9 | CLK->Q_N rising_edge cell_rise 4.3 % | 6 | CLK->D hold_rising rise_constraint 20.0 ps (0.26) | 0 |
| plain slow | sdfrbpq_1 | 14 | 1.8 | CLK->Q rising_edge when SCE cell_fall 3.8 % | 14 | CLK->SCE setup_rising fall_constraint 96.4 ps (1.21) | 1 |
| plain slow | sdfbbp_1 | 24 | 1.5 | CLK->Q_N rising_edge when SCE cell_fall 5.5 % | 16 | CLK->SCE hold_rising rise_constraint 144.6 ps (1.35) | 1 |
| plain slow | lgcp_1 | 4 | 0.8 | CLK->GCLK combinational cell_fall 1.9 % | 4 | CLK->GATE hold_rising fall_constraint 42.1 ps (1.26) | 2 |
| plain fast | dlhq_1 | 8 | 1.2 | D->Q combinational cell_fall 3.5 % | 4 | GATE->D setup_falling rise_constraint 10.1 ps (0.26) | 0 |
| plain fast | dllrq_1 | 12 | 1.4 | D->Q combinational cell_fall 2.8 % | 6 | GATE_N->RESET_B recovery_rising rise_constraint 11.8 ps (0.44) | 0 |
| plain fast | dfrbp_2 | 12 | 2.5 | CLK->Q_N rising_edge cell_fall 4.1 % | 6 | CLK->RESET_B recovery_rising rise_constraint 9.3 ps (0.26) | 0 |
| plain fast | sdfrbpq_1 | 14 | 2.2 | CLK->Q rising_edge when !SCE cell_fall 3.6 % | 14 | CLK->SCE setup_rising fall_constraint 55.6 ps (1.67) | 1 |
| plain fast | sdfbbp_1 | 24 | 2.2 | CLK->Q_N rising_edge cell_fall 5.9 % | 16 | CLK->SCE hold_rising rise_constraint 91.1 ps (1.72) | 1 |
| plain fast | lgcp_1 | 4 | 1.5 | CLK->GCLK combinational cell_fall 1.7 % | 4 | CLK->GATE hold_rising fall_constraint 21.4 ps (1.63) | 2 |
| extracted typ | dlhq_1 | 8 | 5.5 | GATE->Q rising_edge cell_fall 16.4 % | 4 | GATE->D setup_falling rise_constraint 53.0 ps (1.79) | 8 |
| extracted typ | dllrq_1 | 12 | 2.4 | GATE_N->Q falling_edge cell_rise 12.3 % | 6 | GATE_N->RESET_B removal_rising rise_constraint 33.4 ps (2.11) | 7 |
| extracted typ | dfrbp_2 | 12 | 4.8 | CLK->Q rising_edge cell_fall 11.4 % | 6 | CLK->D setup_rising rise_constraint 81.4 ps (3.58) | 6 |
| extracted typ | sdfrbpq_1 | 14 | 2.0 | CLK->Q rising_edge when SCE cell_fall 11.3 % | 14 | CLK->SCE setup_rising fall_constraint 160.0 ps (7.45) | 17 |
| extracted typ | sdfbbp_1 | 24 | 3.1 | CLK->Q rising_edge when SCE cell_fall 13.5 % | 16 | CLK->SCE setup_rising fall_constraint 96.4 ps (3.84) | 22 |
| extracted typ | lgcp_1 | 4 | 1.2 | CLK->GCLK combinational cell_fall 2.4 % | 4 | CLK->GATE setup_rising fall_constraint 42.1 ps (5.19) | 4 |

The plain view misses only on constraint tables, each explained or measured in
reports/constraints_vs_kit.md (lgcp_1 GATE: a criterion difference; SCE hold: the kit's tables
are one data pattern's); sdfrbpq_1's SCE setup fall was not examined. The extracted view misses on
every cell: the kit's tables are plain-netlist tables.

## Constraints (absolute error, ns)
Medians are 1-18 ps for D, SCD, RESET_B and SET_B on every cell; lgcp_1 GATE is 20-46 ps, a
difference of criterion measured in reports/constraints_vs_kit.md: the kit's values are reproduced
(medians 3.5-8.8 ps) by judging the clock gate's latch output int_GATE instead of GCLK where GCLK
must stay, and a 20 % GCLK push-out; no GCLK stay limit (5-50 % VDD) or load moves its holds.
The larger ones measured:
- Criterion: at a 20 % instead of our 10 % push-out our values move onto the kit's
  (dlhq_1 setup_falling rise, D 18.6 ps / GATE 2.5 ns: 0.273 ns at 10 %, 0.157 at 20 %, kit
  0.138; dfrbp_2 hold_rising rise, 2.5 ns / 18.6 ps: -0.263 at 10 %, -0.349 at 20 %, kit -0.336).
  The library keeps the stated, more conservative 10 %.
- SCE hold_rising rise_constraint (sdfrbpq_1 median 59 ps, sdfbbp_1 107 ps): the kit's values
  are those of one data pattern. sdfbbp_1 at 2.5 ns / 2.5 ns: D=0/SCD=1 gives -0.385 ns (kit
  -0.375), D=1/SCD=0 gives -0.135 ns; the library holds the worse.

## Run time of the CI set (sg13g2_dlhq_1 + sg13g2_dfrbp_2, all arcs, empty cache)
- 2 jobs pinned to 2 cores (`taskset -c 6,7`): 1886 runs, 419 s wall, 805 s CPU.
- 3 jobs (8-core machine shared with other jobs): 1886 runs, 228 s wall; identical JSON.
- Each circuit load in a long-lived ngspice made the next one slower (0.29 s per run at first,
  1.8 s after 300 loads, analysis flat at 0.11 s); the runner now restarts a worker every 20
  loads, and a constraint bisection alters only the constrained pin's PWL on one loaded circuit.
