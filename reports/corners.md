# wunoise across corners

## typ (sg13g2_stdcell_typ_1p20V_25C)

Screening rules (Table 1 shape):

| cell | n_shapes | dc_nm #viol | dc_nm %con | dc_nm missed | dc_nm x where y=0 | dynamic_nm #viol | dynamic_nm %con | dynamic_nm missed | dynamic_nm x where y=0 | keeper_nm #viol | keeper_nm %con | keeper_nm missed | keeper_nm x where y=0 | true viol |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sg13g2_dlhq_1 | 1600 | 1103 | 343 | 0 | 474 | 906 | 264 | 0 | 328 | 906 | 264 | 0 | 328 | 249 |
| sg13g2_dfrbp_2 | 4800 | 3255 | 377 | 0 | 1378 | 2222 | 226 | 0 | 603 | 2161 | 217 | 0 | 543 | 682 |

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
| sg13g2_dfrbp_2 | 4.64 |
| sg13g2_dlhq_1 | 1.32 |

## slow (sg13g2_stdcell_slow_1p08V_125C)

Screening rules (Table 1 shape):

| cell | n_shapes | dc_nm #viol | dc_nm %con | dc_nm missed | dc_nm x where y=0 | dynamic_nm #viol | dynamic_nm %con | dynamic_nm missed | dynamic_nm x where y=0 | keeper_nm #viol | keeper_nm %con | keeper_nm missed | keeper_nm x where y=0 | true viol |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sg13g2_dlhq_1 | 1600 | 1103 | 362 | 0 | 474 | 792 | 231 | 0 | 254 | 792 | 231 | 0 | 254 | 239 |
| sg13g2_dfrbp_2 | 4800 | 3255 | 389 | 0 | 1378 | 2065 | 210 | 0 | 511 | 2012 | 202 | 0 | 459 | 666 |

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
| sg13g2_dfrbp_2 | 4.69 |
| sg13g2_dlhq_1 | 1.88 |

## fast (sg13g2_stdcell_fast_1p32V_m40C)

Screening rules (Table 1 shape):

| cell | n_shapes | dc_nm #viol | dc_nm %con | dc_nm missed | dc_nm x where y=0 | dynamic_nm #viol | dynamic_nm %con | dynamic_nm missed | dynamic_nm x where y=0 | keeper_nm #viol | keeper_nm %con | keeper_nm missed | keeper_nm x where y=0 | true viol |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sg13g2_dlhq_1 | 1600 | 1107 | 315 | 0 | 477 | 1031 | 286 | 0 | 418 | 1031 | 286 | 0 | 418 | 267 |
| sg13g2_dfrbp_2 | 4800 | 3267 | 347 | 0 | 1388 | 2557 | 250 | 0 | 816 | 2472 | 238 | 0 | 731 | 731 |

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
| sg13g2_dfrbp_2 | 4.90 |
| sg13g2_dlhq_1 | 0.79 |

## Checks across corners

- corner arc sets: ok
- corner arc sets: ok
- define_corners: ok

## Clock-to-Q ordering slow > typ > fast

0 of 294 clock-to-Q cell_rise/cell_fall points break the ordering.

## Immunity heights across corners

Heights of every curve interpolated (log width) at the typ grid widths that every corner's grid spans; highest first, '=' within 1 mV, 'immune' counts as highest; widths where a corner changes from finite to immune between its grid points are left out. Counts of widths:

In volts:

| cell | pin | fast=slow>typ | fast>slow>typ | fast>typ>slow | slow>fast=typ | slow>fast>typ | slow>typ>fast | typ=slow=fast | typ=slow>fast |
|---|---|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_2 | CLK | 2 | 0 | 1 | 0 | 2 | 4 | 23 | 4 |
| sg13g2_dfrbp_2 | D | 0 | 0 | 0 | 0 | 0 | 0 | 40 | 0 |
| sg13g2_dfrbp_2 | RESET_B | 0 | 0 | 0 | 1 | 0 | 3 | 32 | 2 |
| sg13g2_dlhq_1 | D | 0 | 0 | 0 | 0 | 0 | 0 | 20 | 0 |
| sg13g2_dlhq_1 | GATE | 0 | 1 | 2 | 1 | 0 | 5 | 10 | 1 |

As a fraction of each corner's VDD:

| cell | pin | slow>typ>fast | typ=slow=fast | typ=slow>fast |
|---|---|---|---|---|
| sg13g2_dfrbp_2 | CLK | 9 | 23 | 4 |
| sg13g2_dfrbp_2 | D | 0 | 40 | 0 |
| sg13g2_dfrbp_2 | RESET_B | 4 | 32 | 2 |
| sg13g2_dlhq_1 | D | 0 | 20 | 0 |
| sg13g2_dlhq_1 | GATE | 9 | 10 | 1 |

![sg13g2_dlhq_1 across corners](figures/corners_sg13g2_dlhq_1.png)

![sg13g2_dfrbp_2 across corners](figures/corners_sg13g2_dfrbp_2.png)

