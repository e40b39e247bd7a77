# Liberty of the six cells (typ): tool checks, noise-table playback, clock-to-output

Produced from our own ngspice runs on this machine (ihp-sg13g2 typ, 1.2 V, 25 C, 5 fF load):

    # truth (curves.csv, widths.csv) at 9fc1373 (glitch decks as of 40c76f5), all six cells, --jobs 3
    wunoise timing   --out OUT --jobs 3        # at da3acd1
    wunoise liberty  --out OUT                 # out/liberty/<cell>.lib, wunoise_sg13g2_typ.lib
    wunoise check-liberty OUT/liberty/wunoise_sg13g2_typ.lib OUT/liberty/sg13g2_*.lib \
        --design tests/cases/ring_design.v --expect sg13g2_dlhq_1 sg13g2_dfrbp_2 sg13g2_sdfrbpq_1 sg13g2_lgcp_1
    wunoise playback --out OUT --jobs 3        # 6 seeded random widths per cell + grid midpoints

`samples/sg13g2_dlhq_1.lib` is the per-cell file of this run.

## OpenSTA and Yosys

- `check-liberty`: OpenSTA 3.1.0 read all seven files (six per-cell, one merged) with no
  Warning or Error line.
- Yosys 0.69 mapped `tests/cases/ring_design.v`: dfflibmap put the latch on sg13g2_dlhq_1 and
  the resettable flop on sg13g2_dfrbp_2 (our library), abc used the kit's and2/nor2/xnor2/inv;
  the scan flop and clock gate are instantiated. OpenSTA linked it with our library and the kit's
  library less our six cells and `report_checks` (setup, hold, recovery/removal, clock gating)
  and `check_setup` printed no Warning or Error.
- Warnings met on the way and how they went (none filtered): reading the full kit library
  beside ours gave OpenSTA Warning 1111 for every arc the kit's copy of a cell has and ours lacks
  (min_pulse_width, and recovery/removal before timing landed): fixed by reading the kit library
  without our cells. Yosys warned "Latch inferred" for a behavioural latch: the design uses
  Yosys' `$_DLATCH_N_` primitive (read with -icells). ABC's `scorr` printed "The network is
  combinational": synth runs with -noabc and our abc script drops scorr/dretime (sequential
  passes; abc receives only combinational logic).

## Noise tables: playback of wunoise_sg13g2_typ.lib in ngspice

Each held state bisected directly (1 mV) at widths off the table grid (geometric midpoints and seeded random widths); the table read back with liberty-parser and interpolated linearly in log(width). err = 100 (table - direct) / direct against the lowest direct height over the states that share the table (an immune direct result counts as the rail, VDD). Tolerance 5 %.

| cell | points (governing) | both immune | flips | table rail, flips | table finite, immune | worst abs err % | median abs err % (flips) |
|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_2 | 180 (75) | 57 | 13 | 0 | 5 | 4.64 | 0.68 |
| sg13g2_dlhq_1 | 60 (45) | 37 | 7 | 0 | 1 | 1.32 | 0.42 |
| sg13g2_dllrq_1 | 90 (60) | 44 | 12 | 0 | 4 | 3.86 | 0.54 |
| sg13g2_lgcp_1 | 120 (60) | 46 | 11 | 0 | 3 | 4.88 | 0.51 |
| sg13g2_sdfbbp_1 | 360 (135) | 112 | 22 | 0 | 1 | 3.54 | 0.52 |
| sg13g2_sdfrbpq_1 | 300 (120) | 106 | 13 | 0 | 1 | 3.30 | 0.49 |

Histogram of err % over the governing points (counts):

| cell | -inf..-5 | -5..-3 | -3..-2 | -2..-1 | -1..-0.5 | -0.5..0.5 | 0.5..1 | 1..2 | 2..3 | 3..5 | 5..inf |
|---|---|---|---|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_2 | 0 | 3 | 0 | 3 | 1 | 61 | 5 | 2 | 0 | 0 | 0 |
| sg13g2_dlhq_1 | 0 | 0 | 0 | 1 | 0 | 41 | 2 | 1 | 0 | 0 | 0 |
| sg13g2_dllrq_1 | 0 | 1 | 1 | 0 | 1 | 51 | 4 | 2 | 0 | 0 | 0 |
| sg13g2_lgcp_1 | 0 | 1 | 3 | 0 | 0 | 51 | 4 | 1 | 0 | 0 | 0 |
| sg13g2_sdfbbp_1 | 0 | 2 | 0 | 0 | 0 | 122 | 9 | 2 | 0 | 0 | 0 |
| sg13g2_sdfrbpq_1 | 0 | 1 | 0 | 1 | 1 | 113 | 3 | 1 | 0 | 0 | 0 |

Points where the table and the direct result disagree on immunity:

| cell | pin | state | width_ns | table_v | direct_v | err % |
|---|---|---|---|---|---|---|
| sg13g2_dlhq_1 | GATE | q0 | 0.1 | 1.1841 | immune | -1.32 |
| sg13g2_dllrq_1 | GATE_N | q0 | 0.1341 | 1.1955 | immune | -0.37 |
| sg13g2_dllrq_1 | GATE_N | q0 | 0.1668 | 1.1694 | immune | -2.55 |
| sg13g2_dllrq_1 | RESET_B | q0 | 0.1341 | 1.1933 | immune | -0.56 |
| sg13g2_dllrq_1 | RESET_B | q0 | 0.1668 | 1.1537 | immune | -3.86 |
| sg13g2_dfrbp_2 | CLK | q0_clk0 | 0.1587 | 1.1552 | immune | -3.74 |
| sg13g2_dfrbp_2 | CLK | q0_clk0 | 0.1641 | 1.1479 | immune | -4.34 |
| sg13g2_dfrbp_2 | CLK | q0_clk0 | 0.1668 | 1.1443 | immune | -4.64 |
| sg13g2_dfrbp_2 | CLK | q0_clk1 | 0.2237 | 1.1864 | immune | -1.13 |
| sg13g2_dfrbp_2 | RESET_B | q0_clk0 | 0.2237 | 1.1886 | immune | -0.95 |
| sg13g2_sdfrbpq_1 | RESET_B | q0_clk0 | 0.2782 | 1.1604 | immune | -3.30 |
| sg13g2_sdfbbp_1 | CLK | q0_clk1 | 0.2049 | 1.1575 | immune | -3.54 |
| sg13g2_lgcp_1 | CLK | en0_clk0 | 0.145 | 1.1735 | immune | -2.21 |
| sg13g2_lgcp_1 | CLK | en0_clk0 | 0.1668 | 1.1414 | immune | -4.88 |
| sg13g2_lgcp_1 | CLK | en0_clk1 | 0.145 | 1.1734 | immune | -2.22 |

## Clock-to-output tables against the kit's shipped typ tables

rel err = (ours - shipped) / shipped over every point of the 7x7 grid (plain netlist, no parasitics; ours measured in ngspice with the header's thresholds).

| cell | arc | table | median abs err % | worst err % | points beyond 25 % |
|---|---|---|---|---|---|
| sg13g2_dlhq_1 | GATE->Q rising_edge | cell_rise | 1.3 | -4.3 | 0 |
| sg13g2_dlhq_1 | GATE->Q rising_edge | cell_fall | 2.4 | -6.6 | 0 |
| sg13g2_dlhq_1 | GATE->Q rising_edge | rise_transition | 0.7 | -5.6 | 0 |
| sg13g2_dlhq_1 | GATE->Q rising_edge | fall_transition | 0.4 | -6.2 | 0 |
| sg13g2_dllrq_1 | GATE_N->Q falling_edge | cell_rise | 3.2 | -6.2 | 0 |
| sg13g2_dllrq_1 | GATE_N->Q falling_edge | cell_fall | 1.7 | -5.1 | 0 |
| sg13g2_dllrq_1 | GATE_N->Q falling_edge | rise_transition | 1.2 | -6.7 | 0 |
| sg13g2_dllrq_1 | GATE_N->Q falling_edge | fall_transition | 1.2 | -8.5 | 0 |
| sg13g2_dfrbp_2 | CLK->Q rising_edge | cell_rise | 1.2 | -9.5 | 0 |
| sg13g2_dfrbp_2 | CLK->Q rising_edge | cell_fall | 2.8 | -10.5 | 0 |
| sg13g2_dfrbp_2 | CLK->Q rising_edge | rise_transition | 1.8 | -12.2 | 0 |
| sg13g2_dfrbp_2 | CLK->Q rising_edge | fall_transition | 2.4 | -12.8 | 0 |
| sg13g2_dfrbp_2 | CLK->Q_N rising_edge | cell_rise | 3.8 | -10.8 | 0 |
| sg13g2_dfrbp_2 | CLK->Q_N rising_edge | cell_fall | 4.2 | -9.7 | 0 |
| sg13g2_dfrbp_2 | CLK->Q_N rising_edge | rise_transition | 1.6 | -10.8 | 0 |
| sg13g2_dfrbp_2 | CLK->Q_N rising_edge | fall_transition | 3.1 | -10.1 | 0 |
| sg13g2_sdfrbpq_1 | CLK->Q rising_edge | cell_rise | 2.2 | -6.9 | 0 |
| sg13g2_sdfrbpq_1 | CLK->Q rising_edge | cell_fall | 3.5 | -8.2 | 0 |
| sg13g2_sdfrbpq_1 | CLK->Q rising_edge | rise_transition | 0.7 | -3.7 | 0 |
| sg13g2_sdfrbpq_1 | CLK->Q rising_edge | fall_transition | 1.5 | -5.4 | 0 |
| sg13g2_sdfbbp_1 | CLK->Q rising_edge | cell_rise | 3.6 | -7.9 | 0 |
| sg13g2_sdfbbp_1 | CLK->Q rising_edge | cell_fall | 2.7 | -6.7 | 0 |
| sg13g2_sdfbbp_1 | CLK->Q rising_edge | rise_transition | 0.8 | -6.5 | 0 |
| sg13g2_sdfbbp_1 | CLK->Q rising_edge | fall_transition | 1.0 | -5.3 | 0 |
| sg13g2_sdfbbp_1 | CLK->Q_N rising_edge | cell_rise | 3.3 | -7.4 | 0 |
| sg13g2_sdfbbp_1 | CLK->Q_N rising_edge | cell_fall | 5.5 | -9.2 | 0 |
| sg13g2_sdfbbp_1 | CLK->Q_N rising_edge | rise_transition | 1.2 | -5.5 | 0 |
| sg13g2_sdfbbp_1 | CLK->Q_N rising_edge | fall_transition | 1.7 | -3.4 | 0 |
| sg13g2_lgcp_1 | CLK->GCLK combinational | cell_rise | 1.4 | +6.2 | 0 |
| sg13g2_lgcp_1 | CLK->GCLK combinational | cell_fall | 1.0 | +4.3 | 0 |
| sg13g2_lgcp_1 | CLK->GCLK combinational | rise_transition | 0.6 | -7.3 | 0 |
| sg13g2_lgcp_1 | CLK->GCLK combinational | fall_transition | 1.1 | -10.8 | 0 |

Histogram of rel err % over all clock-to-output points (counts):

| cell | -inf..-25 | -25..-10 | -10..-5 | -5..-2 | -2..2 | 2..5 | 5..10 | 10..25 | 25..inf |
|---|---|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_2 | 0 | 28 | 51 | 192 | 121 | 0 | 0 | 0 | 0 |
| sg13g2_dlhq_1 | 0 | 0 | 14 | 47 | 135 | 0 | 0 | 0 | 0 |
| sg13g2_dllrq_1 | 0 | 0 | 18 | 55 | 123 | 0 | 0 | 0 | 0 |
| sg13g2_lgcp_1 | 0 | 1 | 5 | 20 | 153 | 16 | 1 | 0 | 0 |
| sg13g2_sdfbbp_1 | 0 | 0 | 61 | 156 | 175 | 0 | 0 | 0 | 0 |
| sg13g2_sdfrbpq_1 | 0 | 0 | 23 | 65 | 108 | 0 | 0 | 0 | 0 |

## Notes on the playback

- Every error at or above 3 % in absolute value sits at the immunity edge: the table
  interpolates between the rail (all states immune) and the first finite height, while the
  direct run is immune. These are pessimistic (table below the true threshold, which is above
  VDD); their error is a bound computed against VDD. Among points where both flip, the worst
  error per cell is 1.1 % (dlhq_1), 1.8 % (dllrq_1), 1.8 % (dfrbp_2), 1.1 % (sdfrbpq_1),
  3.2 % (sdfbbp_1), 2.7 % (lgcp_1).
- A table holds the lowest height over the states sharing it, so the playback judges the
  governing state; the other states' rows in playback.csv sit below the table by design.
- Sensitivity to a planted keeper fault (keeper devices found by topology.py, L 130 -> 260 nm;
  same decks, widths 0.36 / 0.6 / 1 ns): dlhq_1 GATE +0.5..+2.6 %; dfrbp_2 CLK +0.9..+6.6 %
  (q0_clk0 at 0.36 ns is the only point above 5 %, and q1_clk0 governs that table: +1.5 %);
  dfrbp_2 RESET_B q1_clk0 (governing) +2.5..+4.8 %, q1_clk1 +6.8..+7.3 % (and immune at 0.36 ns).
  So a 5 % playback against these min-over-state tables does not catch a doubled keeper length
  on these two cells: a planted keeper fault needs a larger change or a per-state reference.
