# wunoise across corners

Issue 17 (2026-12-17, branch issue17b, ngspice-45): dlhq_1 and dfrbp_2 with issue 17's tables (beyond-rail
tables, the width axis to the DC asymptote, the fourth rule `table_nm`), made in `out/c2/` (its cache shared
with the six-cell typ study, so its typ runs were cache hits), 3 jobs on 3 of the 8 shared cores:
`wunoise study --corner <typ|slow|fast> --cells sg13g2_dlhq_1 sg13g2_dfrbp_2 --out out/c2 --jobs 3`, then
`wunoise corners typ slow fast --cells sg13g2_dlhq_1 sg13g2_dfrbp_2 --out out/c2`. Wall: slow 23.4 min
(after a first attempt stopped at 12.8 min on an undecided run, fixed by a third, 16x window), fast 15.0 min.
Every curve at every corner is flat at its widest (the finite ones within 1 mV of their static thresholds:
typ at 4 096 ns, slow at 4 096 ns (dlhq_1) and 6 144 ns (dfrbp_2), fast at 1 024-4 096 ns). The six cells at
typ: `reports/study_typ.md`; the six cells at slow and fast were not run (UNMET.md).

## typ (sg13g2_stdcell_typ_1p20V_25C)

Screening rules (Table 1 shape):

| cell | n_shapes | dc_nm #viol | dc_nm %con | dc_nm missed | dc_nm x where y=0 | dynamic_nm #viol | dynamic_nm %con | dynamic_nm missed | dynamic_nm x where y=0 | keeper_nm #viol | keeper_nm %con | keeper_nm missed | keeper_nm x where y=0 | table_nm #viol | table_nm %con | table_nm missed | table_nm x where y=0 | true viol |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sg13g2_dlhq_1 | 1600 | 1103 | 343 | 0 | 474 | 906 | 264 | 0 | 328 | 906 | 264 | 0 | 328 | 274 | 10 | 6 | 0 | 249 |
| sg13g2_dfrbp_2 | 4800 | 3255 | 378 | 0 | 1378 | 2222 | 226 | 0 | 603 | 2161 | 217 | 0 | 543 | 821 | 20.6 | 4 | 44 | 681 |

![sg13g2_dlhq_1](figures/rule_errors_sg13g2_dlhq_1.png)
![sg13g2_dfrbp_2](figures/rule_errors_sg13g2_dfrbp_2.png)

Clock-to-Q against sg13g2_stdcell_typ_1p20V_25C's shipped tables (7x7 points per table):

| cell | arc | table | median_abs_err_% | worst_err_% | beyond_25pct |
|---|---|---|---|---|---|
| sg13g2_dlhq_1 | GATE->Q rising_edge | cell_rise | +1.3 | -4.3 | 0 |
| sg13g2_dlhq_1 | GATE->Q rising_edge | cell_fall | +2.4 | -6.6 | 0 |
| sg13g2_dlhq_1 | GATE->Q rising_edge | rise_transition | +0.7 | -5.6 | 0 |
| sg13g2_dlhq_1 | GATE->Q rising_edge | fall_transition | +0.4 | -6.2 | 0 |
| sg13g2_dfrbp_2 | CLK->Q rising_edge | cell_rise | +1.2 | -9.5 | 0 |
| sg13g2_dfrbp_2 | CLK->Q rising_edge | cell_fall | +2.8 | -10.5 | 0 |
| sg13g2_dfrbp_2 | CLK->Q rising_edge | rise_transition | +1.8 | -12.2 | 0 |
| sg13g2_dfrbp_2 | CLK->Q rising_edge | fall_transition | +2.4 | -12.8 | 0 |
| sg13g2_dfrbp_2 | CLK->Q_N rising_edge | cell_rise | +3.8 | -10.8 | 0 |
| sg13g2_dfrbp_2 | CLK->Q_N rising_edge | cell_fall | +4.2 | -9.7 | 0 |
| sg13g2_dfrbp_2 | CLK->Q_N rising_edge | rise_transition | +1.6 | -10.8 | 0 |
| sg13g2_dfrbp_2 | CLK->Q_N rising_edge | fall_transition | +3.1 | -10.1 | 0 |

Median |error| over all clock-to-Q delay and transition points: 2.3 %.

Playback of the noise tables in ngspice (governing points):

| cell | worst_|err|_% |
|---|---|
| sg13g2_dfrbp_2 | 0.76 |
| sg13g2_dlhq_1 | 0.64 |

The study's checks: check-liberty ok, yosys+sta ok, playback ok, arc playback ok.

ngspice runs of its last `wunoise study` (truth; timing): 0 run, 10741 from the cache, 0 s of analysis, 0.2 min wall at 3 jobs; 0 run, 1886 from the cache, 0 s of analysis, 0.1 min wall at 3 jobs.

## slow (sg13g2_stdcell_slow_1p08V_125C)

Screening rules (Table 1 shape):

| cell | n_shapes | dc_nm #viol | dc_nm %con | dc_nm missed | dc_nm x where y=0 | dynamic_nm #viol | dynamic_nm %con | dynamic_nm missed | dynamic_nm x where y=0 | keeper_nm #viol | keeper_nm %con | keeper_nm missed | keeper_nm x where y=0 | table_nm #viol | table_nm %con | table_nm missed | table_nm x where y=0 | true viol |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sg13g2_dlhq_1 | 1600 | 1103 | 362 | 0 | 474 | 792 | 231 | 0 | 254 | 792 | 231 | 0 | 254 | 265 | 10.9 | 3 | 0 | 239 |
| sg13g2_dfrbp_2 | 4800 | 3255 | 389 | 0 | 1378 | 2065 | 210 | 0 | 511 | 2012 | 202 | 0 | 459 | 798 | 19.8 | 6 | 38 | 666 |

![sg13g2_dlhq_1](slow/figures/rule_errors_sg13g2_dlhq_1.png)
![sg13g2_dfrbp_2](slow/figures/rule_errors_sg13g2_dfrbp_2.png)

Clock-to-Q against sg13g2_stdcell_slow_1p08V_125C's shipped tables (7x7 points per table):

| cell | arc | table | median_abs_err_% | worst_err_% | beyond_25pct |
|---|---|---|---|---|---|
| sg13g2_dlhq_1 | GATE->Q rising_edge | cell_rise | +1.4 | -4.5 | 0 |
| sg13g2_dlhq_1 | GATE->Q rising_edge | cell_fall | +2.8 | -7.1 | 0 |
| sg13g2_dlhq_1 | GATE->Q rising_edge | rise_transition | +0.5 | -5.2 | 0 |
| sg13g2_dlhq_1 | GATE->Q rising_edge | fall_transition | +0.4 | -4.5 | 0 |
| sg13g2_dfrbp_2 | CLK->Q rising_edge | cell_rise | +1.3 | -9.7 | 0 |
| sg13g2_dfrbp_2 | CLK->Q rising_edge | cell_fall | +2.9 | -10.8 | 0 |
| sg13g2_dfrbp_2 | CLK->Q rising_edge | rise_transition | +1.5 | -12.2 | 0 |
| sg13g2_dfrbp_2 | CLK->Q rising_edge | fall_transition | +1.8 | -12.7 | 0 |
| sg13g2_dfrbp_2 | CLK->Q_N rising_edge | cell_rise | +4.3 | -11.6 | 0 |
| sg13g2_dfrbp_2 | CLK->Q_N rising_edge | cell_fall | +4.2 | -10.2 | 0 |
| sg13g2_dfrbp_2 | CLK->Q_N rising_edge | rise_transition | +1.5 | -10.4 | 0 |
| sg13g2_dfrbp_2 | CLK->Q_N rising_edge | fall_transition | +2.4 | -9.9 | 0 |

Median |error| over all clock-to-Q delay and transition points: 2.0 %.

Playback of the noise tables in ngspice (governing points):

| cell | worst_|err|_% |
|---|---|
| sg13g2_dfrbp_2 | 0.82 |
| sg13g2_dlhq_1 | 0.49 |

The study's checks: check-liberty ok, yosys+sta ok, playback ok, arc playback ok.

ngspice runs of its last `wunoise study` (truth; timing): 6838 run, 4020 from the cache, 2074 s of analysis, 13.6 min wall at 3 jobs; 1968 run, 0 from the cache, 590 s of analysis, 4.3 min wall at 3 jobs.

## fast (sg13g2_stdcell_fast_1p32V_m40C)

Screening rules (Table 1 shape):

| cell | n_shapes | dc_nm #viol | dc_nm %con | dc_nm missed | dc_nm x where y=0 | dynamic_nm #viol | dynamic_nm %con | dynamic_nm missed | dynamic_nm x where y=0 | keeper_nm #viol | keeper_nm %con | keeper_nm missed | keeper_nm x where y=0 | table_nm #viol | table_nm %con | table_nm missed | table_nm x where y=0 | true viol |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sg13g2_dlhq_1 | 1600 | 1107 | 315 | 0 | 477 | 1031 | 286 | 0 | 418 | 1031 | 286 | 0 | 418 | 292 | 9.36 | 4 | 0 | 267 |
| sg13g2_dfrbp_2 | 4800 | 3267 | 347 | 0 | 1388 | 2557 | 250 | 0 | 816 | 2472 | 238 | 0 | 731 | 891 | 21.9 | 7 | 72 | 731 |

![sg13g2_dlhq_1](fast/figures/rule_errors_sg13g2_dlhq_1.png)
![sg13g2_dfrbp_2](fast/figures/rule_errors_sg13g2_dfrbp_2.png)

Clock-to-Q against sg13g2_stdcell_fast_1p32V_m40C's shipped tables (7x7 points per table):

| cell | arc | table | median_abs_err_% | worst_err_% | beyond_25pct |
|---|---|---|---|---|---|
| sg13g2_dlhq_1 | GATE->Q rising_edge | cell_rise | +1.5 | -4.7 | 0 |
| sg13g2_dlhq_1 | GATE->Q rising_edge | cell_fall | +3.0 | -7.3 | 0 |
| sg13g2_dlhq_1 | GATE->Q rising_edge | rise_transition | +0.9 | -4.3 | 0 |
| sg13g2_dlhq_1 | GATE->Q rising_edge | fall_transition | +0.5 | -6.0 | 0 |
| sg13g2_dfrbp_2 | CLK->Q rising_edge | cell_rise | +1.8 | -9.8 | 0 |
| sg13g2_dfrbp_2 | CLK->Q rising_edge | cell_fall | +3.0 | -10.8 | 0 |
| sg13g2_dfrbp_2 | CLK->Q rising_edge | rise_transition | +2.4 | -11.8 | 0 |
| sg13g2_dfrbp_2 | CLK->Q rising_edge | fall_transition | +2.9 | -12.6 | 0 |
| sg13g2_dfrbp_2 | CLK->Q_N rising_edge | cell_rise | +4.0 | -11.4 | 0 |
| sg13g2_dfrbp_2 | CLK->Q_N rising_edge | cell_fall | +4.1 | -10.2 | 0 |
| sg13g2_dfrbp_2 | CLK->Q_N rising_edge | rise_transition | +2.1 | -11.8 | 0 |
| sg13g2_dfrbp_2 | CLK->Q_N rising_edge | fall_transition | +3.6 | -10.5 | 0 |

Median |error| over all clock-to-Q delay and transition points: 2.7 %.

Playback of the noise tables in ngspice (governing points):

| cell | worst_|err|_% |
|---|---|
| sg13g2_dfrbp_2 | 0.99 |
| sg13g2_dlhq_1 | 0.49 |

The study's checks: check-liberty ok, yosys+sta ok, playback ok, arc playback ok.

ngspice runs of its last `wunoise study` (truth; timing): 5104 run, 5630 from the cache, 953 s of analysis, 5.9 min wall at 3 jobs; 1794 run, 0 from the cache, 653 s of analysis, 4.8 min wall at 3 jobs.

## Checks across corners

- corner arc sets: ok
- corner arc sets: ok
- define_corners: ok

## Clock-to-Q ordering slow > typ > fast

0 of 294 clock-to-Q cell_rise/cell_fall points break the ordering.

## Immunity heights across corners

Heights of every curve interpolated (log width) at the typ grid widths that every corner's grid spans; highest first, '=' within 1 mV, 'immune' counts as highest; widths where a corner changes from finite to immune between its grid points are left out. Counts of widths:

In volts:

| cell | pin | fast=slow>typ | fast>slow>typ | fast>typ>slow | slow>fast=typ | slow>fast>typ | slow>typ=fast | slow>typ>fast | typ=slow=fast | typ=slow>fast |
|---|---|---|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_2 | CLK | 2 | 0 | 27 | 0 | 2 | 1 | 13 | 24 | 7 |
| sg13g2_dfrbp_2 | D | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 52 | 0 |
| sg13g2_dfrbp_2 | RESET_B | 0 | 1 | 15 | 1 | 0 | 0 | 6 | 54 | 6 |
| sg13g2_dlhq_1 | D | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 26 | 0 |
| sg13g2_dlhq_1 | GATE | 0 | 1 | 14 | 1 | 0 | 0 | 7 | 11 | 6 |

As a fraction of each corner's VDD:

| cell | pin | fast=slow=typ | fast=typ>slow | fast>slow=typ | fast>typ=slow | fast>typ>slow | slow=fast=typ | slow=typ>fast | slow>fast=typ | slow>typ=fast | slow>typ>fast | typ=slow=fast | typ=slow>fast |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_2 | CLK | 1 | 0 | 1 | 1 | 0 | 1 | 1 | 1 | 1 | 38 | 24 | 7 |
| sg13g2_dfrbp_2 | D | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 52 | 0 |
| sg13g2_dfrbp_2 | RESET_B | 1 | 1 | 0 | 0 | 3 | 0 | 0 | 0 | 1 | 17 | 54 | 6 |
| sg13g2_dlhq_1 | D | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 26 | 0 |
| sg13g2_dlhq_1 | GATE | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 23 | 11 | 6 |

![sg13g2_dlhq_1 across corners](figures/corners_sg13g2_dlhq_1.png)

![sg13g2_dfrbp_2 across corners](figures/corners_sg13g2_dfrbp_2.png)

## Higher-supply corner typ_1p50 (dlhq_1, dfrbp_2; studied alone, so not in the orderings above)

`wunoise study --corner typ_1p50 --cells sg13g2_dlhq_1 sg13g2_dfrbp_2 --out out/c2 --jobs 3`; its section as `wunoise corners` writes it:

Screening rules (Table 1 shape):

| cell | n_shapes | dc_nm #viol | dc_nm %con | dc_nm missed | dc_nm x where y=0 | dynamic_nm #viol | dynamic_nm %con | dynamic_nm missed | dynamic_nm x where y=0 | keeper_nm #viol | keeper_nm %con | keeper_nm missed | keeper_nm x where y=0 | table_nm #viol | table_nm %con | table_nm missed | table_nm x where y=0 | true viol |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sg13g2_dlhq_1 | 1600 | 1122 | 312 | 0 | 481 | 1035 | 281 | 0 | 419 | 1035 | 281 | 0 | 419 | 299 | 9.93 | 3 | 0 | 272 |
| sg13g2_dfrbp_2 | 4800 | 3273 | 344 | 0 | 1389 | 2543 | 245 | 0 | 798 | 2447 | 232 | 0 | 702 | 893 | 21.2 | 6 | 72 | 737 |

![sg13g2_dlhq_1](typ_1p50/figures/rule_errors_sg13g2_dlhq_1.png)
![sg13g2_dfrbp_2](typ_1p50/figures/rule_errors_sg13g2_dfrbp_2.png)

Clock-to-Q against sg13g2_stdcell_typ_1p50V_25C's shipped tables (7x7 points per table):

| cell | arc | table | median_abs_err_% | worst_err_% | beyond_25pct |
|---|---|---|---|---|---|
| sg13g2_dlhq_1 | GATE->Q rising_edge | cell_rise | +0.8 | -4.1 | 0 |
| sg13g2_dlhq_1 | GATE->Q rising_edge | cell_fall | +2.8 | -7.1 | 0 |
| sg13g2_dlhq_1 | GATE->Q rising_edge | rise_transition | +0.8 | -3.4 | 0 |
| sg13g2_dlhq_1 | GATE->Q rising_edge | fall_transition | +0.4 | -4.8 | 0 |
| sg13g2_dfrbp_2 | CLK->Q rising_edge | cell_rise | +1.2 | -9.7 | 0 |
| sg13g2_dfrbp_2 | CLK->Q rising_edge | cell_fall | +2.6 | -10.7 | 0 |
| sg13g2_dfrbp_2 | CLK->Q rising_edge | rise_transition | +2.0 | -11.8 | 0 |
| sg13g2_dfrbp_2 | CLK->Q rising_edge | fall_transition | +2.5 | -12.7 | 0 |
| sg13g2_dfrbp_2 | CLK->Q_N rising_edge | cell_rise | +3.6 | -11.2 | 0 |
| sg13g2_dfrbp_2 | CLK->Q_N rising_edge | cell_fall | +4.0 | -10.0 | 0 |
| sg13g2_dfrbp_2 | CLK->Q_N rising_edge | rise_transition | +2.1 | -11.4 | 0 |
| sg13g2_dfrbp_2 | CLK->Q_N rising_edge | fall_transition | +3.3 | -10.6 | 0 |

Median |error| over all clock-to-Q delay and transition points: 2.2 %.

Playback of the noise tables in ngspice (governing points):

| cell | worst_|err|_% |
|---|---|
| sg13g2_dfrbp_2 | 0.92 |
| sg13g2_dlhq_1 | 0.59 |

The study's checks: check-liberty ok, yosys+sta ok, playback ok, arc playback ok.

ngspice runs of its last `wunoise study` (truth; timing): 9189 run, 1582 from the cache, 1797 s of analysis, 15.4 min wall at 3 jobs; 1788 run, 0 from the cache, 710 s of analysis, 5.3 min wall at 3 jobs.

## Higher-supply corner slow_1p35 (dlhq_1, dfrbp_2; studied alone, so not in the orderings above)

`wunoise study --corner slow_1p35 --cells sg13g2_dlhq_1 sg13g2_dfrbp_2 --out out/c2 --jobs 3` (2026-12-17 02:22-02:53 UTC, cores 5-7 pinned, 30.8 min wall), then `wunoise corners slow_1p35 --cells sg13g2_dlhq_1 sg13g2_dfrbp_2 --out out/c2`; its section as `wunoise corners` writes it (define_corners and the arc-set check: ok). Every finite curve (8) ends within 1 mV of its static threshold at 4 096 ns (-1.0..+0.99 mV).


Screening rules (Table 1 shape):

| cell | n_shapes | dc_nm #viol | dc_nm %con | dc_nm missed | dc_nm x where y=0 | dynamic_nm #viol | dynamic_nm %con | dynamic_nm missed | dynamic_nm x where y=0 | keeper_nm #viol | keeper_nm %con | keeper_nm missed | keeper_nm x where y=0 | table_nm #viol | table_nm %con | table_nm missed | table_nm x where y=0 | true viol |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sg13g2_dlhq_1 | 1600 | 1116 | 339 | 0 | 478 | 933 | 267 | 0 | 351 | 933 | 267 | 0 | 351 | 284 | 11.8 | 4 | 0 | 254 |
| sg13g2_dfrbp_2 | 4800 | 3267 | 373 | 0 | 1385 | 2294 | 232 | 0 | 639 | 2216 | 221 | 0 | 561 | 835 | 20.8 | 4 | 48 | 691 |

![sg13g2_dlhq_1](slow_1p35/figures/rule_errors_sg13g2_dlhq_1.png)
![sg13g2_dfrbp_2](slow_1p35/figures/rule_errors_sg13g2_dfrbp_2.png)

Clock-to-Q against sg13g2_stdcell_slow_1p35V_125C's shipped tables (7x7 points per table):

| cell | arc | table | median_abs_err_% | worst_err_% | beyond_25pct |
|---|---|---|---|---|---|
| sg13g2_dlhq_1 | GATE->Q rising_edge | cell_rise | +1.1 | -3.5 | 0 |
| sg13g2_dlhq_1 | GATE->Q rising_edge | cell_fall | +3.0 | -6.2 | 0 |
| sg13g2_dlhq_1 | GATE->Q rising_edge | rise_transition | +0.7 | -4.1 | 0 |
| sg13g2_dlhq_1 | GATE->Q rising_edge | fall_transition | +0.4 | -4.3 | 0 |
| sg13g2_dfrbp_2 | CLK->Q rising_edge | cell_rise | +1.2 | -9.2 | 0 |
| sg13g2_dfrbp_2 | CLK->Q rising_edge | cell_fall | +2.7 | -9.9 | 0 |
| sg13g2_dfrbp_2 | CLK->Q rising_edge | rise_transition | +1.6 | -12.1 | 0 |
| sg13g2_dfrbp_2 | CLK->Q rising_edge | fall_transition | +1.9 | -12.7 | 0 |
| sg13g2_dfrbp_2 | CLK->Q_N rising_edge | cell_rise | +4.2 | -10.3 | 0 |
| sg13g2_dfrbp_2 | CLK->Q_N rising_edge | cell_fall | +4.0 | -9.3 | 0 |
| sg13g2_dfrbp_2 | CLK->Q_N rising_edge | rise_transition | +1.7 | -10.7 | 0 |
| sg13g2_dfrbp_2 | CLK->Q_N rising_edge | fall_transition | +2.9 | -10.0 | 0 |

Median |error| over all clock-to-Q delay and transition points: 2.0 %.

Playback of the noise tables in ngspice (governing points):

| cell | worst_|err|_% |
|---|---|
| sg13g2_dfrbp_2 | 0.89 |
| sg13g2_dlhq_1 | 0.58 |

The study's checks: check-liberty ok, yosys+sta ok, playback ok, arc playback ok.

ngspice runs of its last `wunoise study` (truth; timing): 9163 run, 1583 from the cache, 2262 s of analysis, 18.2 min wall at 3 jobs; 1825 run, 0 from the cache, 845 s of analysis, 6.2 min wall at 3 jobs.

## Higher-supply corner fast_1p65 (dlhq_1, dfrbp_2; studied alone, so not in the orderings above)

`wunoise study --corner fast_1p65 --cells sg13g2_dlhq_1 sg13g2_dfrbp_2 --out out/c2 --jobs 2` (2026-12-17 02:22-03:00 UTC, cores 0,1 pinned), then `wunoise corners fast_1p65 --cells sg13g2_dlhq_1 sg13g2_dfrbp_2 --out out/c2`; its section as `wunoise corners` writes it (define_corners and the arc-set check: ok). Every finite curve (8) ends within 0.71 mV of its static threshold at 1024, 4096 ns.


Screening rules (Table 1 shape):

| cell | n_shapes | dc_nm #viol | dc_nm %con | dc_nm missed | dc_nm x where y=0 | dynamic_nm #viol | dynamic_nm %con | dynamic_nm missed | dynamic_nm x where y=0 | keeper_nm #viol | keeper_nm %con | keeper_nm missed | keeper_nm x where y=0 | table_nm #viol | table_nm %con | table_nm missed | table_nm x where y=0 | true viol |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sg13g2_dlhq_1 | 1600 | 1128 | 292 | 0 | 484 | 1134 | 294 | 0 | 494 | 1134 | 294 | 0 | 494 | 322 | 11.8 | 3 | 0 | 288 |
| sg13g2_dfrbp_2 | 4800 | 3298 | 323 | 0 | 1407 | 2859 | 267 | 0 | 1002 | 2739 | 252 | 0 | 882 | 954 | 22.5 | 5 | 94 | 779 |

![sg13g2_dlhq_1](fast_1p65/figures/rule_errors_sg13g2_dlhq_1.png)
![sg13g2_dfrbp_2](fast_1p65/figures/rule_errors_sg13g2_dfrbp_2.png)

Clock-to-Q against sg13g2_stdcell_fast_1p65V_m40C's shipped tables (7x7 points per table):

| cell | arc | table | median_abs_err_% | worst_err_% | beyond_25pct |
|---|---|---|---|---|---|
| sg13g2_dlhq_1 | GATE->Q rising_edge | cell_rise | +2.1 | -6.5 | 0 |
| sg13g2_dlhq_1 | GATE->Q rising_edge | cell_fall | +3.7 | -13.8 | 0 |
| sg13g2_dlhq_1 | GATE->Q rising_edge | rise_transition | +1.2 | -2.5 | 0 |
| sg13g2_dlhq_1 | GATE->Q rising_edge | fall_transition | +0.5 | -3.5 | 0 |
| sg13g2_dfrbp_2 | CLK->Q rising_edge | cell_rise | +2.2 | -10.5 | 0 |
| sg13g2_dfrbp_2 | CLK->Q rising_edge | cell_fall | +3.6 | -11.2 | 0 |
| sg13g2_dfrbp_2 | CLK->Q rising_edge | rise_transition | +2.6 | -11.2 | 0 |
| sg13g2_dfrbp_2 | CLK->Q rising_edge | fall_transition | +3.1 | -12.0 | 0 |
| sg13g2_dfrbp_2 | CLK->Q_N rising_edge | cell_rise | +5.2 | -11.6 | 0 |
| sg13g2_dfrbp_2 | CLK->Q_N rising_edge | cell_fall | +5.2 | -10.8 | 0 |
| sg13g2_dfrbp_2 | CLK->Q_N rising_edge | rise_transition | +2.3 | -12.1 | 0 |
| sg13g2_dfrbp_2 | CLK->Q_N rising_edge | fall_transition | +3.8 | -10.7 | 0 |

Median |error| over all clock-to-Q delay and transition points: 2.9 %.

Playback of the noise tables in ngspice (governing points):

| cell | worst_|err|_% |
|---|---|
| sg13g2_dfrbp_2 | 0.99 |
| sg13g2_dlhq_1 | 0.66 |

The study's checks: check-liberty ok, yosys+sta ok, playback ok, arc playback ok.

ngspice runs of its last `wunoise study` (truth; timing): 9206 run, 1574 from the cache, 2047 s of analysis, 23.1 min wall at 2 jobs; 1703 run, 0 from the cache, 718 s of analysis, 8.0 min wall at 2 jobs.
