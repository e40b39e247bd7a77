# wunoise across corners

2026-12-17, ngspice-45: **the six cells at typ, slow and fast** with the complete noise tables (beyond-rail
tables, the width axis to the DC asymptote, the fourth rule `table_nm`), all in one `out/` of a clean clone of
2b59976 (typ: `make study`; slow and fast from main's code with the slow corner's later glitch instant and the
per-deck wall limit by steps, which change no typ or fast deck), then `wunoise corners typ slow fast --out <that out>`.
Wall on the 8-core machine shared with the SRAM pass and two other studies (load 8-19): typ 65.7 min at 8 jobs
(all stages); fast 90.6 min at 3 jobs (truth 53.5 min: 40 166 runs, 7 504 s of analysis; timing 23.8 min: 9 665
runs, 3 384 s); slow about 60 min (41 min at 4 jobs, then resumed from the cache at 6 jobs for 18.4 min; two
earlier attempts stopped on the two defects the fixes name). **Every corner's four checks are ok.** Every
curve at every corner is flat at its widest: the 28 finite ones of each corner end within 1 mV of their static
thresholds (typ -0.30..+0.98 mV at 4 096 / 5 736 ns, slow -0.15..+0.94 mV at 4 096-18 020 ns, fast -0.47..+0.96
mV at 1 024-4 096 ns). The three higher-supply variants for dlhq_1 and dfrbp_2 follow the orderings, each
studied alone.

## typ (sg13g2_stdcell_typ_1p20V_25C)

Screening rules (Table 1 shape):

| cell | n_shapes | dc_nm #viol | dc_nm %con | dc_nm missed | dc_nm x where y=0 | dynamic_nm #viol | dynamic_nm %con | dynamic_nm missed | dynamic_nm x where y=0 | keeper_nm #viol | keeper_nm %con | keeper_nm missed | keeper_nm x where y=0 | table_nm #viol | table_nm %con | table_nm missed | table_nm x where y=0 | true viol |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sg13g2_dlhq_1 | 1600 | 1103 | 343 | 0 | 474 | 906 | 264 | 0 | 328 | 906 | 264 | 0 | 328 | 274 | 10 | 6 | 0 | 249 |
| sg13g2_dllrq_1 | 2400 | 1639 | 372 | 0 | 715 | 1163 | 235 | 0 | 348 | 1163 | 235 | 0 | 348 | 404 | 16.4 | 5 | 31 | 347 |
| sg13g2_dfrbp_2 | 4800 | 3255 | 378 | 0 | 1378 | 2222 | 226 | 0 | 603 | 2161 | 217 | 0 | 543 | 821 | 20.6 | 4 | 44 | 681 |
| sg13g2_sdfrbpq_1 | 8000 | 5072 | 604 | 0 | 3173 | 3609 | 401 | 0 | 1977 | 3598 | 400 | 0 | 1977 | 777 | 7.92 | 5 | 32 | 720 |
| sg13g2_sdfbbp_1 | 9600 | 6164 | 536 | 0 | 3656 | 4424 | 357 | 0 | 2260 | 4276 | 341 | 0 | 2112 | 1174 | 21.2 | 6 | 124 | 969 |
| sg13g2_lgcp_1 | 3200 | 2081 | 485 | 0 | 1154 | 1590 | 347 | 0 | 784 | 1544 | 334 | 0 | 738 | 411 | 15.4 | 4 | 37 | 356 |

![sg13g2_dlhq_1](figures/rule_errors_sg13g2_dlhq_1.png)
![sg13g2_dllrq_1](figures/rule_errors_sg13g2_dllrq_1.png)
![sg13g2_dfrbp_2](figures/rule_errors_sg13g2_dfrbp_2.png)
![sg13g2_sdfrbpq_1](figures/rule_errors_sg13g2_sdfrbpq_1.png)
![sg13g2_sdfbbp_1](figures/rule_errors_sg13g2_sdfbbp_1.png)
![sg13g2_lgcp_1](figures/rule_errors_sg13g2_lgcp_1.png)

Clock-to-Q against sg13g2_stdcell_typ_1p20V_25C's shipped tables (7x7 points per table):

| cell | arc | table | median_abs_err_% | worst_err_% | beyond_25pct |
|---|---|---|---|---|---|
| sg13g2_dlhq_1 | GATE->Q rising_edge | cell_rise | +1.3 | -4.3 | 0 |
| sg13g2_dlhq_1 | GATE->Q rising_edge | cell_fall | +2.4 | -6.6 | 0 |
| sg13g2_dlhq_1 | GATE->Q rising_edge | rise_transition | +0.7 | -5.6 | 0 |
| sg13g2_dlhq_1 | GATE->Q rising_edge | fall_transition | +0.4 | -6.2 | 0 |
| sg13g2_dllrq_1 | GATE_N->Q falling_edge | cell_rise | +3.2 | -6.2 | 0 |
| sg13g2_dllrq_1 | GATE_N->Q falling_edge | cell_fall | +1.7 | -5.1 | 0 |
| sg13g2_dllrq_1 | GATE_N->Q falling_edge | rise_transition | +1.2 | -6.7 | 0 |
| sg13g2_dllrq_1 | GATE_N->Q falling_edge | fall_transition | +1.2 | -8.5 | 0 |
| sg13g2_dfrbp_2 | CLK->Q rising_edge | cell_rise | +1.2 | -9.5 | 0 |
| sg13g2_dfrbp_2 | CLK->Q rising_edge | cell_fall | +2.8 | -10.5 | 0 |
| sg13g2_dfrbp_2 | CLK->Q rising_edge | rise_transition | +1.8 | -12.2 | 0 |
| sg13g2_dfrbp_2 | CLK->Q rising_edge | fall_transition | +2.4 | -12.8 | 0 |
| sg13g2_dfrbp_2 | CLK->Q_N rising_edge | cell_rise | +3.8 | -10.8 | 0 |
| sg13g2_dfrbp_2 | CLK->Q_N rising_edge | cell_fall | +4.2 | -9.7 | 0 |
| sg13g2_dfrbp_2 | CLK->Q_N rising_edge | rise_transition | +1.6 | -10.8 | 0 |
| sg13g2_dfrbp_2 | CLK->Q_N rising_edge | fall_transition | +3.1 | -10.1 | 0 |
| sg13g2_sdfrbpq_1 | CLK->Q rising_edge when SCE | cell_rise | +2.2 | -7.0 | 0 |
| sg13g2_sdfrbpq_1 | CLK->Q rising_edge when SCE | cell_fall | +3.5 | -8.2 | 0 |
| sg13g2_sdfrbpq_1 | CLK->Q rising_edge when SCE | rise_transition | +1.0 | -4.4 | 0 |
| sg13g2_sdfrbpq_1 | CLK->Q rising_edge when SCE | fall_transition | +1.5 | -5.5 | 0 |
| sg13g2_sdfrbpq_1 | CLK->Q rising_edge when !SCE | cell_rise | +2.2 | -6.9 | 0 |
| sg13g2_sdfrbpq_1 | CLK->Q rising_edge when !SCE | cell_fall | +3.5 | -8.2 | 0 |
| sg13g2_sdfrbpq_1 | CLK->Q rising_edge when !SCE | rise_transition | +0.7 | -3.7 | 0 |
| sg13g2_sdfrbpq_1 | CLK->Q rising_edge when !SCE | fall_transition | +1.5 | -5.4 | 0 |
| sg13g2_sdfrbpq_1 | CLK->Q rising_edge | cell_rise | +2.2 | -6.9 | 0 |
| sg13g2_sdfrbpq_1 | CLK->Q rising_edge | cell_fall | +3.5 | -8.2 | 0 |
| sg13g2_sdfrbpq_1 | CLK->Q rising_edge | rise_transition | +0.7 | -3.7 | 0 |
| sg13g2_sdfrbpq_1 | CLK->Q rising_edge | fall_transition | +1.5 | -5.4 | 0 |
| sg13g2_sdfbbp_1 | CLK->Q rising_edge when SCE | cell_rise | +3.6 | -7.9 | 0 |
| sg13g2_sdfbbp_1 | CLK->Q rising_edge when SCE | cell_fall | +2.7 | -6.7 | 0 |
| sg13g2_sdfbbp_1 | CLK->Q rising_edge when SCE | rise_transition | +0.8 | -6.5 | 0 |
| sg13g2_sdfbbp_1 | CLK->Q rising_edge when SCE | fall_transition | +1.0 | -5.3 | 0 |
| sg13g2_sdfbbp_1 | CLK->Q rising_edge | cell_rise | +3.6 | -7.9 | 0 |
| sg13g2_sdfbbp_1 | CLK->Q rising_edge | cell_fall | +2.7 | -6.7 | 0 |
| sg13g2_sdfbbp_1 | CLK->Q rising_edge | rise_transition | +0.8 | -6.5 | 0 |
| sg13g2_sdfbbp_1 | CLK->Q rising_edge | fall_transition | +1.0 | -5.3 | 0 |
| sg13g2_sdfbbp_1 | CLK->Q_N rising_edge when SCE | cell_rise | +3.3 | -7.4 | 0 |
| sg13g2_sdfbbp_1 | CLK->Q_N rising_edge when SCE | cell_fall | +5.5 | -9.2 | 0 |
| sg13g2_sdfbbp_1 | CLK->Q_N rising_edge when SCE | rise_transition | +1.2 | -5.5 | 0 |
| sg13g2_sdfbbp_1 | CLK->Q_N rising_edge when SCE | fall_transition | +1.7 | -3.4 | 0 |
| sg13g2_sdfbbp_1 | CLK->Q_N rising_edge | cell_rise | +3.3 | -7.4 | 0 |
| sg13g2_sdfbbp_1 | CLK->Q_N rising_edge | cell_fall | +5.5 | -9.2 | 0 |
| sg13g2_sdfbbp_1 | CLK->Q_N rising_edge | rise_transition | +1.2 | -5.5 | 0 |
| sg13g2_sdfbbp_1 | CLK->Q_N rising_edge | fall_transition | +1.7 | -3.4 | 0 |
| sg13g2_lgcp_1 | CLK->GCLK combinational | cell_rise | +1.4 | +6.2 | 0 |
| sg13g2_lgcp_1 | CLK->GCLK combinational | cell_fall | +1.0 | +4.3 | 0 |
| sg13g2_lgcp_1 | CLK->GCLK combinational | rise_transition | +0.6 | -7.3 | 0 |
| sg13g2_lgcp_1 | CLK->GCLK combinational | fall_transition | +1.1 | -10.8 | 0 |

Median |error| over all clock-to-Q delay and transition points: 1.9 %.

Playback of the noise tables in ngspice (governing points):

| cell | worst_|err|_% |
|---|---|
| sg13g2_dfrbp_2 | 0.76 |
| sg13g2_dlhq_1 | 0.64 |
| sg13g2_dllrq_1 | 0.74 |
| sg13g2_lgcp_1 | 1.03 |
| sg13g2_sdfbbp_1 | 0.99 |
| sg13g2_sdfrbpq_1 | 0.94 |

The study's checks: check-liberty ok, yosys+sta ok, playback ok, arc playback ok.

ngspice runs of its last `wunoise study` (truth; timing): 40112 run, 7080 from the cache, 11050 s of analysis, 31.6 min wall at 8 jobs; 10126 run, 34 from the cache, 6905 s of analysis, 18.1 min wall at 8 jobs.

## slow (sg13g2_stdcell_slow_1p08V_125C)

Screening rules (Table 1 shape):

| cell | n_shapes | dc_nm #viol | dc_nm %con | dc_nm missed | dc_nm x where y=0 | dynamic_nm #viol | dynamic_nm %con | dynamic_nm missed | dynamic_nm x where y=0 | keeper_nm #viol | keeper_nm %con | keeper_nm missed | keeper_nm x where y=0 | table_nm #viol | table_nm %con | table_nm missed | table_nm x where y=0 | true viol |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sg13g2_dlhq_1 | 1600 | 1103 | 362 | 0 | 474 | 792 | 231 | 0 | 254 | 792 | 231 | 0 | 254 | 264 | 10.5 | 3 | 0 | 239 |
| sg13g2_dllrq_1 | 2400 | 1642 | 399 | 0 | 717 | 1037 | 215 | 0 | 285 | 1037 | 215 | 0 | 285 | 375 | 14 | 7 | 20 | 329 |
| sg13g2_dfrbp_2 | 4800 | 3255 | 389 | 0 | 1378 | 2065 | 211 | 0 | 511 | 2012 | 203 | 0 | 459 | 798 | 20 | 6 | 38 | 665 |
| sg13g2_sdfrbpq_1 | 8000 | 5075 | 645 | 0 | 3175 | 3147 | 362 | 0 | 1598 | 3137 | 361 | 0 | 1598 | 715 | 4.99 | 7 | 14 | 681 |
| sg13g2_sdfbbp_1 | 9600 | 6152 | 594 | 0 | 3641 | 3652 | 312 | 0 | 1645 | 3565 | 302 | 0 | 1558 | 1020 | 15.1 | 4 | 49 | 886 |
| sg13g2_lgcp_1 | 3200 | 2078 | 524 | 0 | 1151 | 1393 | 318 | 0 | 627 | 1361 | 309 | 0 | 595 | 370 | 11.1 | 5 | 16 | 333 |

![sg13g2_dlhq_1](slow/figures/rule_errors_sg13g2_dlhq_1.png)
![sg13g2_dllrq_1](slow/figures/rule_errors_sg13g2_dllrq_1.png)
![sg13g2_dfrbp_2](slow/figures/rule_errors_sg13g2_dfrbp_2.png)
![sg13g2_sdfrbpq_1](slow/figures/rule_errors_sg13g2_sdfrbpq_1.png)
![sg13g2_sdfbbp_1](slow/figures/rule_errors_sg13g2_sdfbbp_1.png)
![sg13g2_lgcp_1](slow/figures/rule_errors_sg13g2_lgcp_1.png)

Clock-to-Q against sg13g2_stdcell_slow_1p08V_125C's shipped tables (7x7 points per table):

| cell | arc | table | median_abs_err_% | worst_err_% | beyond_25pct |
|---|---|---|---|---|---|
| sg13g2_dlhq_1 | GATE->Q rising_edge | cell_rise | +1.4 | -4.5 | 0 |
| sg13g2_dlhq_1 | GATE->Q rising_edge | cell_fall | +2.8 | -7.1 | 0 |
| sg13g2_dlhq_1 | GATE->Q rising_edge | rise_transition | +0.5 | -5.2 | 0 |
| sg13g2_dlhq_1 | GATE->Q rising_edge | fall_transition | +0.4 | -4.5 | 0 |
| sg13g2_dllrq_1 | GATE_N->Q falling_edge | cell_rise | +3.3 | -6.1 | 0 |
| sg13g2_dllrq_1 | GATE_N->Q falling_edge | cell_fall | +1.7 | -4.7 | 0 |
| sg13g2_dllrq_1 | GATE_N->Q falling_edge | rise_transition | +0.8 | -7.3 | 0 |
| sg13g2_dllrq_1 | GATE_N->Q falling_edge | fall_transition | +1.0 | -7.4 | 0 |
| sg13g2_dfrbp_2 | CLK->Q rising_edge | cell_rise | +1.3 | -9.7 | 0 |
| sg13g2_dfrbp_2 | CLK->Q rising_edge | cell_fall | +2.9 | -10.8 | 0 |
| sg13g2_dfrbp_2 | CLK->Q rising_edge | rise_transition | +1.5 | -12.2 | 0 |
| sg13g2_dfrbp_2 | CLK->Q rising_edge | fall_transition | +1.8 | -12.7 | 0 |
| sg13g2_dfrbp_2 | CLK->Q_N rising_edge | cell_rise | +4.3 | -11.6 | 0 |
| sg13g2_dfrbp_2 | CLK->Q_N rising_edge | cell_fall | +4.2 | -10.2 | 0 |
| sg13g2_dfrbp_2 | CLK->Q_N rising_edge | rise_transition | +1.5 | -10.4 | 0 |
| sg13g2_dfrbp_2 | CLK->Q_N rising_edge | fall_transition | +2.4 | -9.9 | 0 |
| sg13g2_sdfrbpq_1 | CLK->Q rising_edge when SCE | cell_rise | +2.4 | -7.3 | 0 |
| sg13g2_sdfrbpq_1 | CLK->Q rising_edge when SCE | cell_fall | +3.8 | -8.6 | 0 |
| sg13g2_sdfrbpq_1 | CLK->Q rising_edge when SCE | rise_transition | +0.5 | -4.4 | 0 |
| sg13g2_sdfrbpq_1 | CLK->Q rising_edge when SCE | fall_transition | +1.2 | -5.1 | 0 |
| sg13g2_sdfrbpq_1 | CLK->Q rising_edge when !SCE | cell_rise | +2.4 | -7.2 | 0 |
| sg13g2_sdfrbpq_1 | CLK->Q rising_edge when !SCE | cell_fall | +3.8 | -8.6 | 0 |
| sg13g2_sdfrbpq_1 | CLK->Q rising_edge when !SCE | rise_transition | +0.5 | -3.7 | 0 |
| sg13g2_sdfrbpq_1 | CLK->Q rising_edge when !SCE | fall_transition | +1.2 | -5.1 | 0 |
| sg13g2_sdfrbpq_1 | CLK->Q rising_edge | cell_rise | +2.4 | -7.2 | 0 |
| sg13g2_sdfrbpq_1 | CLK->Q rising_edge | cell_fall | +3.8 | -8.6 | 0 |
| sg13g2_sdfrbpq_1 | CLK->Q rising_edge | rise_transition | +0.5 | -3.7 | 0 |
| sg13g2_sdfrbpq_1 | CLK->Q rising_edge | fall_transition | +1.2 | -5.1 | 0 |
| sg13g2_sdfbbp_1 | CLK->Q rising_edge when SCE | cell_rise | +3.8 | -8.1 | 0 |
| sg13g2_sdfbbp_1 | CLK->Q rising_edge when SCE | cell_fall | +2.7 | -6.4 | 0 |
| sg13g2_sdfbbp_1 | CLK->Q rising_edge when SCE | rise_transition | +0.6 | -6.5 | 0 |
| sg13g2_sdfbbp_1 | CLK->Q rising_edge when SCE | fall_transition | +0.7 | -5.1 | 0 |
| sg13g2_sdfbbp_1 | CLK->Q rising_edge | cell_rise | +3.8 | -8.1 | 0 |
| sg13g2_sdfbbp_1 | CLK->Q rising_edge | cell_fall | +2.7 | -6.4 | 0 |
| sg13g2_sdfbbp_1 | CLK->Q rising_edge | rise_transition | +0.6 | -6.5 | 0 |
| sg13g2_sdfbbp_1 | CLK->Q rising_edge | fall_transition | +0.7 | -5.1 | 0 |
| sg13g2_sdfbbp_1 | CLK->Q_N rising_edge when SCE | cell_rise | +3.5 | -7.2 | 0 |
| sg13g2_sdfbbp_1 | CLK->Q_N rising_edge when SCE | cell_fall | +5.5 | -9.4 | 0 |
| sg13g2_sdfbbp_1 | CLK->Q_N rising_edge when SCE | rise_transition | +1.0 | -4.8 | 0 |
| sg13g2_sdfbbp_1 | CLK->Q_N rising_edge when SCE | fall_transition | +1.2 | -4.4 | 0 |
| sg13g2_sdfbbp_1 | CLK->Q_N rising_edge | cell_rise | +3.5 | -7.2 | 0 |
| sg13g2_sdfbbp_1 | CLK->Q_N rising_edge | cell_fall | +5.5 | -9.4 | 0 |
| sg13g2_sdfbbp_1 | CLK->Q_N rising_edge | rise_transition | +1.0 | -4.8 | 0 |
| sg13g2_sdfbbp_1 | CLK->Q_N rising_edge | fall_transition | +1.2 | -4.4 | 0 |
| sg13g2_lgcp_1 | CLK->GCLK combinational | cell_rise | +1.0 | +4.4 | 0 |
| sg13g2_lgcp_1 | CLK->GCLK combinational | cell_fall | +1.9 | -4.9 | 0 |
| sg13g2_lgcp_1 | CLK->GCLK combinational | rise_transition | +0.5 | -8.6 | 0 |
| sg13g2_lgcp_1 | CLK->GCLK combinational | fall_transition | +0.6 | -11.0 | 0 |

Median |error| over all clock-to-Q delay and transition points: 1.8 %.

Playback of the noise tables in ngspice (governing points):

| cell | worst_|err|_% |
|---|---|
| sg13g2_dfrbp_2 | 0.89 |
| sg13g2_dlhq_1 | 0.59 |
| sg13g2_dllrq_1 | 0.73 |
| sg13g2_lgcp_1 | 0.91 |
| sg13g2_sdfbbp_1 | 0.89 |
| sg13g2_sdfrbpq_1 | 0.94 |

The study's checks: check-liberty ok, yosys+sta ok, playback ok, arc playback ok.

ngspice runs of its last `wunoise study` (truth; timing): 0 run, 47782 from the cache, 0 s of analysis, 0.6 min wall at 6 jobs; 4820 run, 5713 from the cache, 2155 s of analysis, 7.7 min wall at 6 jobs.

## fast (sg13g2_stdcell_fast_1p32V_m40C)

Screening rules (Table 1 shape):

| cell | n_shapes | dc_nm #viol | dc_nm %con | dc_nm missed | dc_nm x where y=0 | dynamic_nm #viol | dynamic_nm %con | dynamic_nm missed | dynamic_nm x where y=0 | keeper_nm #viol | keeper_nm %con | keeper_nm missed | keeper_nm x where y=0 | table_nm #viol | table_nm %con | table_nm missed | table_nm x where y=0 | true viol |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sg13g2_dlhq_1 | 1600 | 1107 | 315 | 0 | 477 | 1031 | 286 | 0 | 418 | 1031 | 286 | 0 | 418 | 292 | 9.36 | 4 | 0 | 267 |
| sg13g2_dllrq_1 | 2400 | 1649 | 343 | 0 | 722 | 1322 | 255 | 0 | 428 | 1322 | 255 | 0 | 428 | 443 | 19.1 | 6 | 52 | 372 |
| sg13g2_dfrbp_2 | 4800 | 3267 | 347 | 0 | 1388 | 2557 | 250 | 0 | 816 | 2472 | 238 | 0 | 731 | 891 | 21.9 | 7 | 72 | 731 |
| sg13g2_sdfrbpq_1 | 8000 | 5102 | 564 | 0 | 3199 | 4252 | 454 | 0 | 2517 | 4245 | 453 | 0 | 2517 | 857 | 11.6 | 4 | 57 | 768 |
| sg13g2_sdfbbp_1 | 9600 | 6216 | 522 | 0 | 3698 | 4992 | 399 | 0 | 2702 | 4805 | 380 | 0 | 2515 | 1239 | 23.9 | 6 | 157 | 1000 |
| sg13g2_lgcp_1 | 3200 | 2103 | 435 | 0 | 1172 | 1832 | 366 | 0 | 970 | 1770 | 350 | 0 | 908 | 471 | 19.9 | 5 | 62 | 393 |

![sg13g2_dlhq_1](fast/figures/rule_errors_sg13g2_dlhq_1.png)
![sg13g2_dllrq_1](fast/figures/rule_errors_sg13g2_dllrq_1.png)
![sg13g2_dfrbp_2](fast/figures/rule_errors_sg13g2_dfrbp_2.png)
![sg13g2_sdfrbpq_1](fast/figures/rule_errors_sg13g2_sdfrbpq_1.png)
![sg13g2_sdfbbp_1](fast/figures/rule_errors_sg13g2_sdfbbp_1.png)
![sg13g2_lgcp_1](fast/figures/rule_errors_sg13g2_lgcp_1.png)

Clock-to-Q against sg13g2_stdcell_fast_1p32V_m40C's shipped tables (7x7 points per table):

| cell | arc | table | median_abs_err_% | worst_err_% | beyond_25pct |
|---|---|---|---|---|---|
| sg13g2_dlhq_1 | GATE->Q rising_edge | cell_rise | +1.5 | -4.7 | 0 |
| sg13g2_dlhq_1 | GATE->Q rising_edge | cell_fall | +3.0 | -7.3 | 0 |
| sg13g2_dlhq_1 | GATE->Q rising_edge | rise_transition | +0.9 | -4.3 | 0 |
| sg13g2_dlhq_1 | GATE->Q rising_edge | fall_transition | +0.5 | -6.0 | 0 |
| sg13g2_dllrq_1 | GATE_N->Q falling_edge | cell_rise | +2.7 | -6.3 | 0 |
| sg13g2_dllrq_1 | GATE_N->Q falling_edge | cell_fall | +1.6 | -4.4 | 0 |
| sg13g2_dllrq_1 | GATE_N->Q falling_edge | rise_transition | +1.2 | -6.6 | 0 |
| sg13g2_dllrq_1 | GATE_N->Q falling_edge | fall_transition | +1.4 | -7.5 | 0 |
| sg13g2_dfrbp_2 | CLK->Q rising_edge | cell_rise | +1.8 | -9.8 | 0 |
| sg13g2_dfrbp_2 | CLK->Q rising_edge | cell_fall | +3.0 | -10.8 | 0 |
| sg13g2_dfrbp_2 | CLK->Q rising_edge | rise_transition | +2.4 | -11.8 | 0 |
| sg13g2_dfrbp_2 | CLK->Q rising_edge | fall_transition | +2.9 | -12.6 | 0 |
| sg13g2_dfrbp_2 | CLK->Q_N rising_edge | cell_rise | +4.0 | -11.4 | 0 |
| sg13g2_dfrbp_2 | CLK->Q_N rising_edge | cell_fall | +4.1 | -10.2 | 0 |
| sg13g2_dfrbp_2 | CLK->Q_N rising_edge | rise_transition | +2.1 | -11.8 | 0 |
| sg13g2_dfrbp_2 | CLK->Q_N rising_edge | fall_transition | +3.6 | -10.5 | 0 |
| sg13g2_sdfrbpq_1 | CLK->Q rising_edge when SCE | cell_rise | +2.3 | -6.9 | 0 |
| sg13g2_sdfrbpq_1 | CLK->Q rising_edge when SCE | cell_fall | +3.5 | -8.3 | 0 |
| sg13g2_sdfrbpq_1 | CLK->Q rising_edge when SCE | rise_transition | +0.8 | -3.1 | 0 |
| sg13g2_sdfrbpq_1 | CLK->Q rising_edge when SCE | fall_transition | +2.1 | -5.0 | 0 |
| sg13g2_sdfrbpq_1 | CLK->Q rising_edge when !SCE | cell_rise | +2.3 | -6.9 | 0 |
| sg13g2_sdfrbpq_1 | CLK->Q rising_edge when !SCE | cell_fall | +3.6 | -8.3 | 0 |
| sg13g2_sdfrbpq_1 | CLK->Q rising_edge when !SCE | rise_transition | +0.8 | -3.1 | 0 |
| sg13g2_sdfrbpq_1 | CLK->Q rising_edge when !SCE | fall_transition | +2.1 | -5.0 | 0 |
| sg13g2_sdfrbpq_1 | CLK->Q rising_edge | cell_rise | +2.3 | -6.9 | 0 |
| sg13g2_sdfrbpq_1 | CLK->Q rising_edge | cell_fall | +3.6 | -8.3 | 0 |
| sg13g2_sdfrbpq_1 | CLK->Q rising_edge | rise_transition | +0.8 | -3.1 | 0 |
| sg13g2_sdfrbpq_1 | CLK->Q rising_edge | fall_transition | +2.1 | -5.0 | 0 |
| sg13g2_sdfbbp_1 | CLK->Q rising_edge when SCE | cell_rise | +3.9 | -8.0 | 0 |
| sg13g2_sdfbbp_1 | CLK->Q rising_edge when SCE | cell_fall | +2.7 | -6.6 | 0 |
| sg13g2_sdfbbp_1 | CLK->Q rising_edge when SCE | rise_transition | +1.1 | -6.1 | 0 |
| sg13g2_sdfbbp_1 | CLK->Q rising_edge when SCE | fall_transition | +1.4 | -5.0 | 0 |
| sg13g2_sdfbbp_1 | CLK->Q rising_edge | cell_rise | +4.0 | -8.1 | 0 |
| sg13g2_sdfbbp_1 | CLK->Q rising_edge | cell_fall | +2.7 | -6.6 | 0 |
| sg13g2_sdfbbp_1 | CLK->Q rising_edge | rise_transition | +1.1 | -6.2 | 0 |
| sg13g2_sdfbbp_1 | CLK->Q rising_edge | fall_transition | +1.4 | -5.0 | 0 |
| sg13g2_sdfbbp_1 | CLK->Q_N rising_edge when SCE | cell_rise | +3.5 | -7.6 | 0 |
| sg13g2_sdfbbp_1 | CLK->Q_N rising_edge when SCE | cell_fall | +5.8 | -9.4 | 0 |
| sg13g2_sdfbbp_1 | CLK->Q_N rising_edge when SCE | rise_transition | +1.8 | -4.6 | 0 |
| sg13g2_sdfbbp_1 | CLK->Q_N rising_edge when SCE | fall_transition | +2.1 | -3.6 | 0 |
| sg13g2_sdfbbp_1 | CLK->Q_N rising_edge | cell_rise | +3.5 | -7.6 | 0 |
| sg13g2_sdfbbp_1 | CLK->Q_N rising_edge | cell_fall | +5.9 | -9.5 | 0 |
| sg13g2_sdfbbp_1 | CLK->Q_N rising_edge | rise_transition | +1.8 | -4.6 | 0 |
| sg13g2_sdfbbp_1 | CLK->Q_N rising_edge | fall_transition | +2.1 | -4.6 | 0 |
| sg13g2_lgcp_1 | CLK->GCLK combinational | cell_rise | +1.7 | -5.3 | 0 |
| sg13g2_lgcp_1 | CLK->GCLK combinational | cell_fall | +1.7 | +5.8 | 0 |
| sg13g2_lgcp_1 | CLK->GCLK combinational | rise_transition | +0.8 | -4.1 | 0 |
| sg13g2_lgcp_1 | CLK->GCLK combinational | fall_transition | +1.3 | -7.4 | 0 |

Median |error| over all clock-to-Q delay and transition points: 2.2 %.

Playback of the noise tables in ngspice (governing points):

| cell | worst_|err|_% |
|---|---|
| sg13g2_dfrbp_2 | 0.99 |
| sg13g2_dlhq_1 | 0.49 |
| sg13g2_dllrq_1 | 0.89 |
| sg13g2_lgcp_1 | 0.94 |
| sg13g2_sdfbbp_1 | 0.79 |
| sg13g2_sdfrbpq_1 | 0.77 |

The study's checks: check-liberty ok, yosys+sta ok, playback ok, arc playback ok.

ngspice runs of its last `wunoise study` (truth; timing): 40166 run, 7157 from the cache, 7504 s of analysis, 53.5 min wall at 3 jobs; 9665 run, 41 from the cache, 3384 s of analysis, 23.8 min wall at 3 jobs.

## Checks across corners

- corner arc sets: ok
- corner arc sets: ok
- define_corners: ok

## Clock-to-Q ordering slow > typ > fast

0 of 1176 clock-to-Q cell_rise/cell_fall points break the ordering.

## Immunity heights across corners

Heights of every curve interpolated (log width) at the typ grid widths that every corner's grid spans; highest first, '=' within 1 mV, 'immune' counts as highest; widths where a corner changes from finite to immune between its grid points are left out. Counts of widths:

In volts:

| cell | pin | fast=slow>typ | fast>slow>typ | fast>typ=slow | fast>typ>slow | slow>fast=typ | slow>fast>typ | slow>typ=fast | slow>typ>fast | typ=slow=fast | typ=slow>fast |
|---|---|---|---|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_2 | CLK | 2 | 0 | 0 | 27 | 0 | 2 | 1 | 13 | 24 | 7 |
| sg13g2_dfrbp_2 | D | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 52 | 0 |
| sg13g2_dfrbp_2 | RESET_B | 0 | 1 | 0 | 15 | 1 | 0 | 0 | 6 | 54 | 6 |
| sg13g2_dlhq_1 | D | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 26 | 0 |
| sg13g2_dlhq_1 | GATE | 0 | 1 | 0 | 14 | 1 | 0 | 0 | 7 | 11 | 6 |
| sg13g2_dllrq_1 | D | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 26 | 0 |
| sg13g2_dllrq_1 | GATE_N | 0 | 0 | 1 | 13 | 0 | 0 | 1 | 7 | 11 | 5 |
| sg13g2_dllrq_1 | RESET_B | 0 | 0 | 0 | 7 | 0 | 0 | 0 | 3 | 22 | 2 |
| sg13g2_lgcp_1 | CLK | 0 | 0 | 2 | 19 | 0 | 0 | 1 | 12 | 33 | 7 |
| sg13g2_lgcp_1 | GATE | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 52 | 0 |
| sg13g2_sdfbbp_1 | CLK | 1 | 1 | 0 | 24 | 1 | 1 | 1 | 13 | 21 | 11 |
| sg13g2_sdfbbp_1 | D | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 48 | 0 |
| sg13g2_sdfbbp_1 | RESET_B | 0 | 2 | 0 | 12 | 0 | 0 | 0 | 4 | 44 | 2 |
| sg13g2_sdfbbp_1 | SCD | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 48 | 0 |
| sg13g2_sdfbbp_1 | SCE | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 48 | 0 |
| sg13g2_sdfbbp_1 | SET_B | 1 | 1 | 0 | 12 | 0 | 0 | 0 | 7 | 49 | 6 |
| sg13g2_sdfrbpq_1 | CLK | 0 | 1 | 0 | 28 | 0 | 3 | 0 | 11 | 22 | 5 |
| sg13g2_sdfrbpq_1 | D | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 52 | 0 |
| sg13g2_sdfrbpq_1 | RESET_B | 0 | 0 | 0 | 16 | 0 | 0 | 0 | 6 | 50 | 4 |
| sg13g2_sdfrbpq_1 | SCD | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 52 | 0 |
| sg13g2_sdfrbpq_1 | SCE | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 52 | 0 |

As a fraction of each corner's VDD:

| cell | pin | fast=slow=typ | fast=typ=slow | fast=typ>slow | fast>slow=typ | fast>typ=slow | fast>typ>slow | slow=fast=typ | slow=typ=fast | slow=typ>fast | slow>fast=typ | slow>typ=fast | slow>typ>fast | typ=fast>slow | typ=slow=fast | typ=slow>fast |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_2 | CLK | 1 | 0 | 0 | 1 | 1 | 0 | 1 | 0 | 1 | 1 | 1 | 38 | 0 | 24 | 7 |
| sg13g2_dfrbp_2 | D | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 52 | 0 |
| sg13g2_dfrbp_2 | RESET_B | 1 | 0 | 1 | 0 | 0 | 3 | 0 | 0 | 0 | 0 | 1 | 17 | 0 | 54 | 6 |
| sg13g2_dlhq_1 | D | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 26 | 0 |
| sg13g2_dlhq_1 | GATE | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 1 | 0 | 0 | 22 | 0 | 11 | 6 |
| sg13g2_dllrq_1 | D | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 26 | 0 |
| sg13g2_dllrq_1 | GATE_N | 0 | 1 | 0 | 0 | 0 | 0 | 0 | 1 | 0 | 0 | 1 | 19 | 0 | 11 | 5 |
| sg13g2_dllrq_1 | RESET_B | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 1 | 0 | 0 | 9 | 0 | 22 | 2 |
| sg13g2_lgcp_1 | CLK | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 1 | 0 | 0 | 1 | 31 | 0 | 34 | 7 |
| sg13g2_lgcp_1 | GATE | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 52 | 0 |
| sg13g2_sdfbbp_1 | CLK | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 2 | 1 | 39 | 0 | 21 | 11 |
| sg13g2_sdfbbp_1 | D | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 48 | 0 |
| sg13g2_sdfbbp_1 | RESET_B | 0 | 0 | 1 | 0 | 0 | 0 | 0 | 1 | 0 | 0 | 0 | 14 | 1 | 45 | 2 |
| sg13g2_sdfbbp_1 | SCD | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 48 | 0 |
| sg13g2_sdfbbp_1 | SCE | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 48 | 0 |
| sg13g2_sdfbbp_1 | SET_B | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 2 | 0 | 0 | 18 | 0 | 49 | 7 |
| sg13g2_sdfrbpq_1 | CLK | 2 | 1 | 0 | 0 | 1 | 0 | 0 | 0 | 1 | 1 | 1 | 36 | 0 | 22 | 5 |
| sg13g2_sdfrbpq_1 | D | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 52 | 0 |
| sg13g2_sdfrbpq_1 | RESET_B | 0 | 0 | 2 | 0 | 0 | 2 | 0 | 1 | 0 | 0 | 1 | 16 | 0 | 50 | 4 |
| sg13g2_sdfrbpq_1 | SCD | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 52 | 0 |
| sg13g2_sdfrbpq_1 | SCE | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 52 | 0 |

![sg13g2_dlhq_1 across corners](figures/corners_sg13g2_dlhq_1.png)

![sg13g2_dllrq_1 across corners](figures/corners_sg13g2_dllrq_1.png)

![sg13g2_dfrbp_2 across corners](figures/corners_sg13g2_dfrbp_2.png)

![sg13g2_sdfrbpq_1 across corners](figures/corners_sg13g2_sdfrbpq_1.png)

![sg13g2_sdfbbp_1 across corners](figures/corners_sg13g2_sdfbbp_1.png)

![sg13g2_lgcp_1 across corners](figures/corners_sg13g2_lgcp_1.png)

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

`wunoise study --corner slow_1p35 --cells sg13g2_dlhq_1 sg13g2_dfrbp_2 --out <the six-cell out> --jobs 3` (2026-12-17 04:40-04:59 UTC, 19.6 min wall on the shared machine, with the glitch instant at 1.2 ns: `kit.stimulus.t_glitch_for`), then `wunoise corners slow_1p35 --cells sg13g2_dlhq_1 sg13g2_dfrbp_2`; its section as `wunoise corners` writes it (define_corners and the arc-set check: ok). Every finite curve (8) ends within 1 mV of its static threshold at 4 096 ns (-1.00..+0.99 mV). Its rules summary equals the run with the 1.1 ns instant (2026-12-17 02:22 UTC) to the last digit; playback worst 0.58/0.94 % (was 0.58/0.89 %).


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
| sg13g2_dfrbp_2 | 0.94 |
| sg13g2_dlhq_1 | 0.58 |

The study's checks: check-liberty ok, yosys+sta ok, playback ok, arc playback ok.

ngspice runs of its last `wunoise study` (truth; timing): 9158 run, 1583 from the cache, 1555 s of analysis, 12.5 min wall at 3 jobs; 1825 run, 0 from the cache, 461 s of analysis, 3.5 min wall at 3 jobs.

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
