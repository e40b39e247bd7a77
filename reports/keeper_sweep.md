## Keeper strength against noise immunity and clock-to-Q (Table 1 / Fig. 7 analogues)

Keeper points w0p5_l1, w1_l1, w2_l1, w3_l1, w1_l1p5, w1_l2 (W and L factors of every keeper device, `wunoise/flows/keeper.py`); 100 shapes per held state, drawn once from the kit netlist's curve and judged at every point. States: sg13g2_dlhq_1/D/q0, sg13g2_dlhq_1/D/q1, sg13g2_dlhq_1/GATE/q0, sg13g2_dlhq_1/GATE/q1, sg13g2_dllrq_1/D/q0, sg13g2_dllrq_1/D/q1, sg13g2_dllrq_1/GATE_N/q0, sg13g2_dllrq_1/GATE_N/q1, sg13g2_dllrq_1/RESET_B/q0, sg13g2_dllrq_1/RESET_B/q1, sg13g2_dfrbp_2/CLK/q0_clk0, sg13g2_dfrbp_2/CLK/q1_clk0, sg13g2_dfrbp_2/CLK/q0_clk1, sg13g2_dfrbp_2/CLK/q1_clk1, sg13g2_dfrbp_2/D/q0_clk0, sg13g2_dfrbp_2/D/q1_clk0, sg13g2_dfrbp_2/D/q0_clk1, sg13g2_dfrbp_2/D/q1_clk1, sg13g2_dfrbp_2/RESET_B/q0_clk0, sg13g2_dfrbp_2/RESET_B/q1_clk0, sg13g2_dfrbp_2/RESET_B/q0_clk1, sg13g2_dfrbp_2/RESET_B/q1_clk1, sg13g2_sdfrbpq_1/CLK/q0_clk0, sg13g2_sdfrbpq_1/CLK/q1_clk0, sg13g2_sdfrbpq_1/CLK/q0_clk1, sg13g2_sdfrbpq_1/CLK/q1_clk1, sg13g2_sdfrbpq_1/D/q0_clk0, sg13g2_sdfrbpq_1/D/q1_clk0, sg13g2_sdfrbpq_1/D/q0_clk1, sg13g2_sdfrbpq_1/D/q1_clk1, sg13g2_sdfrbpq_1/RESET_B/q0_clk0, sg13g2_sdfrbpq_1/RESET_B/q1_clk0, sg13g2_sdfrbpq_1/RESET_B/q0_clk1, sg13g2_sdfrbpq_1/RESET_B/q1_clk1, sg13g2_sdfrbpq_1/SCD/q0_clk0, sg13g2_sdfrbpq_1/SCD/q1_clk0, sg13g2_sdfrbpq_1/SCD/q0_clk1, sg13g2_sdfrbpq_1/SCD/q1_clk1, sg13g2_sdfrbpq_1/SCE/q0_clk0, sg13g2_sdfrbpq_1/SCE/q1_clk0, sg13g2_sdfrbpq_1/SCE/q0_clk1, sg13g2_sdfrbpq_1/SCE/q1_clk1, sg13g2_sdfbbp_1/CLK/q0_clk0, sg13g2_sdfbbp_1/CLK/q1_clk0, sg13g2_sdfbbp_1/CLK/q0_clk1, sg13g2_sdfbbp_1/CLK/q1_clk1, sg13g2_sdfbbp_1/D/q0_clk0, sg13g2_sdfbbp_1/D/q1_clk0, sg13g2_sdfbbp_1/D/q0_clk1, sg13g2_sdfbbp_1/D/q1_clk1, sg13g2_sdfbbp_1/RESET_B/q0_clk0, sg13g2_sdfbbp_1/RESET_B/q1_clk0, sg13g2_sdfbbp_1/RESET_B/q0_clk1, sg13g2_sdfbbp_1/RESET_B/q1_clk1, sg13g2_sdfbbp_1/SCD/q0_clk0, sg13g2_sdfbbp_1/SCD/q1_clk0, sg13g2_sdfbbp_1/SCD/q0_clk1, sg13g2_sdfbbp_1/SCD/q1_clk1, sg13g2_sdfbbp_1/SCE/q0_clk0, sg13g2_sdfbbp_1/SCE/q1_clk0, sg13g2_sdfbbp_1/SCE/q0_clk1, sg13g2_sdfbbp_1/SCE/q1_clk1, sg13g2_sdfbbp_1/SET_B/q0_clk0, sg13g2_sdfbbp_1/SET_B/q1_clk0, sg13g2_sdfbbp_1/SET_B/q0_clk1, sg13g2_sdfbbp_1/SET_B/q1_clk1, sg13g2_lgcp_1/CLK/en0_clk1, sg13g2_lgcp_1/CLK/en1_clk1, sg13g2_lgcp_1/GATE/en0_clk1, sg13g2_lgcp_1/GATE/en1_clk1. Clock-to-Q: our NLDM arc at the grid's middle slew and load. Run: 115018 simulations (1518 from the cache) in 5393 s on 8 ngspice workers; stages {'widths_and_kit_sweeps': 10.6, 'curves': 391.8, 'shapes': 1425.5, 'device_sweeps': 28.9, 'timing': 3525.5}.

### sg13g2_dlhq_1

![Fig. 7 analogue](keeper/figures/keeper_sg13g2_dlhq_1.png)

| keeper (W/L factors) | W0.5/L1 | W1/L1 | W2/L1 | W3/L1 | W1/L1.5 | W1/L2 |
|---|---|---|---|---|---|---|
| DC NM #viol | 288 | 288 | 288 | 288 | 288 | 288 |
| DC NM %con | 305.6 | 329.9 | 388.1 | 453.8 | 357.1 | 372.1 |
| DC NM missed | 0 | 0 | 0 | 0 | 0 | 0 |
| Dynamic NM #viol | 238 | 237 | 236 | 233 | 236 | 236 |
| Dynamic NM %con | 235.2 | 253.7 | 300.0 | 348.1 | 274.6 | 286.9 |
| Dynamic NM missed | 0 | 0 | 0 | 0 | 0 | 0 |
| Keeper-aware (DOMINO) NM #viol | 238 | 237 | 236 | 233 | 236 | 236 |
| Keeper-aware (DOMINO) NM %con | 235.2 | 253.7 | 300.0 | 348.1 | 274.6 | 286.9 |
| Keeper-aware (DOMINO) NM missed | 0 | 0 | 0 | 0 | 0 | 0 |
| true violations | 71 | 67 | 59 | 52 | 63 | 61 |
| clock-to-Q rise (ps) | 403.4 | 414.0 | 434.7 | 454.7 | 420.0 | 426.2 |
| clock-to-Q fall (ps) | 371.9 | 384.6 | 409.2 | 433.1 | 390.4 | 396.3 |

Keeper-aware margin at w_ref = 1 ns (V ps):

| pin | state | rule_node | W0.5/L1 | W1/L1 | W1/L1.5 | W1/L2 | W2/L1 | W3/L1 |
|---|---|---|---|---|---|---|---|---|
| D | q0 | Db | 4.495 | 4.495 | 4.495 | 4.495 | 4.495 | 4.495 |
| D | q1 | Db | 5.207 | 5.207 | 5.207 | 5.207 | 5.207 | 5.207 |
| GATE | q0 | GATE_B | 3.866 | 4.463 | 4.957 | 5.279 | 5.572 | 6.283 |
| GATE | q1 | GATE_B | 3.695 | 4.129 | 4.347 | 4.401 | 4.876 | 5.254 |

Dynamic margin (V ps):

| pin | state | rule_node | W0.5/L1 | W1/L1 | W1/L1.5 | W1/L2 | W2/L1 | W3/L1 |
|---|---|---|---|---|---|---|---|---|
| D | q0 | Db | 4.495 | 4.495 | 4.495 | 4.495 | 4.495 | 4.495 |
| D | q1 | Db | 5.207 | 5.207 | 5.207 | 5.207 | 5.207 | 5.207 |
| GATE | q0 | GATE_B | 3.866 | 4.463 | 4.957 | 5.279 | 5.572 | 6.283 |
| GATE | q1 | GATE_B | 3.695 | 4.129 | 4.347 | 4.401 | 4.876 | 5.254 |

### sg13g2_dllrq_1

![Fig. 7 analogue](keeper/figures/keeper_sg13g2_dllrq_1.png)

| keeper (W/L factors) | W0.5/L1 | W1/L1 | W2/L1 | W3/L1 | W1/L1.5 | W1/L2 |
|---|---|---|---|---|---|---|
| DC NM #viol | 414 | 414 | 414 | 414 | 414 | 414 |
| DC NM %con | 331.2 | 345.2 | 483.1 | 613.8 | 375.9 | 417.5 |
| DC NM missed | 0 | 0 | 0 | 0 | 0 | 0 |
| Dynamic NM #viol | 291 | 290 | 288 | 286 | 290 | 290 |
| Dynamic NM %con | 203.1 | 211.8 | 305.6 | 393.1 | 233.3 | 262.5 |
| Dynamic NM missed | 0 | 0 | 0 | 0 | 0 | 0 |
| Keeper-aware (DOMINO) NM #viol | 291 | 290 | 288 | 286 | 290 | 290 |
| Keeper-aware (DOMINO) NM %con | 203.1 | 211.8 | 305.6 | 393.1 | 233.3 | 262.5 |
| Keeper-aware (DOMINO) NM missed | 0 | 0 | 0 | 0 | 0 | 0 |
| true violations | 96 | 93 | 71 | 58 | 87 | 80 |
| clock-to-Q rise (ps) | 460.3 | 475.8 | 505.4 | 533.7 | 483.6 | 491.2 |
| clock-to-Q fall (ps) | 389.8 | 401.2 | 423.4 | 445.1 | 409.2 | 416.9 |

Keeper-aware margin at w_ref = 1 ns (V ps):

| pin | state | rule_node | W0.5/L1 | W1/L1 | W1/L1.5 | W1/L2 | W2/L1 | W3/L1 |
|---|---|---|---|---|---|---|---|---|
| D | q0 | Db | 4.189 | 4.189 | 4.189 | 4.189 | 4.189 | 4.189 |
| D | q1 | Db | 5.149 | 5.149 | 5.149 | 5.149 | 5.149 | 5.149 |
| GATE_N | q0 | gnb | 5.385 | 6.036 | 5.893 | 5.804 | 7.053 | 7.552 |
| GATE_N | q1 | gnb | 5.623 | 6.489 | 6.695 | 6.927 | 7.97 | 8.894 |
| RESET_B | q1 | qint_b | 6.992 | 7.721 | 7.166 | 6.981 | 8.931 | 10.119 |

Dynamic margin (V ps):

| pin | state | rule_node | W0.5/L1 | W1/L1 | W1/L1.5 | W1/L2 | W2/L1 | W3/L1 |
|---|---|---|---|---|---|---|---|---|
| D | q0 | Db | 4.189 | 4.189 | 4.189 | 4.189 | 4.189 | 4.189 |
| D | q1 | Db | 5.149 | 5.149 | 5.149 | 5.149 | 5.149 | 5.149 |
| GATE_N | q0 | gnb | 5.385 | 6.036 | 5.893 | 5.804 | 7.053 | 7.552 |
| GATE_N | q1 | gnb | 5.623 | 6.489 | 6.695 | 6.927 | 7.97 | 8.894 |
| RESET_B | q1 | qint_b | 6.992 | 7.721 | 7.166 | 6.981 | 8.931 | 10.119 |

### sg13g2_dfrbp_2

![Fig. 7 analogue](keeper/figures/keeper_sg13g2_dfrbp_2.png)

| keeper (W/L factors) | W0.5/L1 | W1/L1 | W2/L1 | W3/L1 | W1/L1.5 | W1/L2 |
|---|---|---|---|---|---|---|
| DC NM #viol | 806 | 806 | 803 | 803 | 806 | 806 |
| DC NM %con | 315.5 | 376.9 | 569.2 | 812.5 | 444.6 | 488.3 |
| DC NM missed | 0 | 0 | 0 | 0 | 0 | 0 |
| Dynamic NM #viol | 571 | 560 | 538 | 526 | 555 | 552 |
| Dynamic NM %con | 194.3 | 231.4 | 348.3 | 497.7 | 275.0 | 302.9 |
| Dynamic NM missed | 0 | 0 | 0 | 0 | 0 | 0 |
| Keeper-aware (DOMINO) NM #viol | 557 | 539 | 514 | 496 | 538 | 537 |
| Keeper-aware (DOMINO) NM %con | 187.1 | 218.9 | 328.3 | 463.6 | 263.5 | 292.0 |
| Keeper-aware (DOMINO) NM missed | 0 | 0 | 0 | 0 | 0 | 0 |
| true violations | 194 | 169 | 120 | 88 | 148 | 137 |
| clock-to-Q rise (ps) | 499.1 | 507.6 | 522.8 | 537.1 | 512.4 | 517.6 |
| clock-to-Q fall (ps) | 429.8 | 439.7 | 458.4 | 476.0 | 443.7 | 447.8 |

Keeper-aware margin at w_ref = 1 ns (V ps):

| pin | state | rule_node | W0.5/L1 | W1/L1 | W1/L1.5 | W1/L2 | W2/L1 | W3/L1 |
|---|---|---|---|---|---|---|---|---|
| CLK | q0_clk0 | clkneg | 5.693 | 6.185 | 6.535 | 6.88 | 6.845 | 7.354 |
| CLK | q0_clk1 | clkneg | 6.171 | 7.292 | 7.479 | 7.678 | 8.904 | 10.202 |
| CLK | q1_clk0 | clkneg | 5.312 | 5.684 | 5.772 | 5.853 | 6.141 | 6.476 |
| CLK | q1_clk1 | clkneg | 6.535 | 7.469 | 7.351 | 7.274 | 8.639 | 9.486 |
| D | q0_clk0 | net6 | 7.045 | 7.571 | 7.571 | 7.571 | 8.624 | 9.676 |
| D | q0_clk1 | net6 | 13.289 | 22.893 | 17.127 | 15.259 | 51.534 | 87.165 |
| D | q1_clk0 | net6 | 13.636 | 14.534 | 14.534 | 14.534 | 16.329 | 18.124 |
| D | q1_clk1 | net6 | 38.013 | 73.153 | 72.405 | 66.697 | 189.859 | 334.32 |
| RESET_B | q0_clk0 | net6 | 6.818 | 7.266 | 7.266 | 7.264 | 8.163 | 9.06 |
| RESET_B | q1_clk0 | net2 | 5.212 | 6.746 | 6.828 | 7.116 | 9.596 | 12.384 |
| RESET_B | q1_clk1 | net2 | 5.24 | 6.8 | 6.875 | 7.162 | 9.7 | 12.541 |
| RESET_B | q1_clk1 | net6 | 14.689 | 27.147 | 27.114 | 25.343 | 71.99 | 132.665 |

Dynamic margin (V ps):

| pin | state | rule_node | W0.5/L1 | W1/L1 | W1/L1.5 | W1/L2 | W2/L1 | W3/L1 |
|---|---|---|---|---|---|---|---|---|
| CLK | q0_clk0 | clkneg | 5.693 | 6.185 | 6.535 | 6.88 | 6.845 | 7.354 |
| CLK | q0_clk1 | clkneg | 6.171 | 7.292 | 7.479 | 7.678 | 8.904 | 10.202 |
| CLK | q1_clk0 | clkneg | 5.312 | 5.684 | 5.772 | 5.853 | 6.141 | 6.476 |
| CLK | q1_clk1 | clkneg | 6.535 | 7.469 | 7.351 | 7.274 | 8.639 | 9.486 |
| D | q0_clk0 | net6 | 7.045 | 7.571 | 7.571 | 7.571 | 8.624 | 9.676 |
| D | q0_clk1 | net6 | 6.295 | 7.145 | 7.554 | 7.942 | 8.843 | 10.541 |
| D | q1_clk0 | net6 | 13.636 | 14.534 | 14.534 | 14.534 | 16.329 | 18.124 |
| D | q1_clk1 | net6 | 11.47 | 13.49 | 14.505 | 15.513 | 17.531 | 21.57 |
| RESET_B | q0_clk0 | net6 | 6.818 | 7.266 | 7.266 | 7.264 | 8.163 | 9.06 |
| RESET_B | q1_clk0 | net2 | 5.212 | 6.746 | 6.828 | 7.116 | 9.596 | 12.384 |
| RESET_B | q1_clk1 | net2 | 5.24 | 6.8 | 6.875 | 7.162 | 9.7 | 12.541 |
| RESET_B | q1_clk1 | net6 | 5.735 | 6.745 | 7.253 | 7.757 | 8.765 | 10.785 |

### sg13g2_sdfrbpq_1

![Fig. 7 analogue](keeper/figures/keeper_sg13g2_sdfrbpq_1.png)

| keeper (W/L factors) | W0.5/L1 | W1/L1 | W2/L1 | W3/L1 | W1/L1.5 | W1/L2 |
|---|---|---|---|---|---|---|
| DC NM #viol | 1285 | 1285 | 1285 | 1285 | 1285 | 1285 |
| DC NM %con | 602.2 | 664.9 | 928.0 | 1343.8 | 713.3 | 792.4 |
| DC NM missed | 0 | 0 | 0 | 0 | 0 | 0 |
| Dynamic NM #viol | 921 | 916 | 909 | 902 | 915 | 914 |
| Dynamic NM %con | 403.3 | 445.2 | 627.2 | 913.5 | 479.1 | 534.7 |
| Dynamic NM missed | 0 | 0 | 0 | 0 | 0 | 0 |
| Keeper-aware (DOMINO) NM #viol | 921 | 915 | 904 | 898 | 915 | 914 |
| Keeper-aware (DOMINO) NM %con | 403.3 | 444.6 | 623.2 | 909.0 | 479.1 | 534.7 |
| Keeper-aware (DOMINO) NM missed | 0 | 0 | 0 | 0 | 0 | 0 |
| true violations | 183 | 168 | 125 | 89 | 158 | 144 |
| clock-to-Q rise (ps) | 432.5 | 451.2 | 487.5 | 522.0 | 461.9 | 472.4 |
| clock-to-Q fall (ps) | 403.3 | 423.3 | 462.7 | 501.1 | 434.6 | 445.7 |

Keeper-aware margin at w_ref = 1 ns (V ps):

| pin | state | rule_node | W0.5/L1 | W1/L1 | W1/L1.5 | W1/L2 | W2/L1 | W3/L1 |
|---|---|---|---|---|---|---|---|---|
| CLK | q0_clk0 | clkneg | 5.693 | 6.185 | 6.535 | 6.88 | 6.845 | 7.354 |
| CLK | q0_clk1 | clkneg | 6.171 | 7.292 | 7.479 | 7.678 | 8.904 | 10.202 |
| CLK | q1_clk0 | clkneg | 5.312 | 5.685 | 5.773 | 5.853 | 6.142 | 6.476 |
| CLK | q1_clk1 | clkneg | 6.535 | 7.469 | 7.351 | 7.274 | 8.638 | 9.486 |
| D | q0_clk0 | Db | 5.398 | 5.398 | 5.398 | 5.398 | 5.398 | 5.398 |
| D | q0_clk1 | Db | 5.398 | 5.398 | 5.398 | 5.398 | 5.398 | 5.398 |
| D | q1_clk0 | Db | 7.56 | 7.56 | 7.56 | 7.56 | 7.56 | 7.56 |
| D | q1_clk1 | Db | 7.56 | 7.56 | 7.56 | 7.56 | 7.56 | 7.56 |
| RESET_B | q0_clk0 | net6 | 6.818 | 7.266 | 7.265 | 7.264 | 8.163 | 9.059 |
| RESET_B | q1_clk0 | net2 | 12.228 | 13.838 | 13.035 | 12.856 | 16.612 | 19.332 |
| RESET_B | q1_clk1 | net2 | 12.257 | 13.893 | 13.084 | 12.902 | 16.719 | 19.491 |
| RESET_B | q1_clk1 | net6 | 14.689 | 27.147 | 27.114 | 25.343 | 71.99 | 132.665 |
| SCD | q0_clk0 | Db | 5.398 | 5.398 | 5.398 | 5.398 | 5.398 | 5.398 |
| SCD | q0_clk1 | Db | 5.398 | 5.398 | 5.398 | 5.398 | 5.398 | 5.398 |
| SCD | q1_clk0 | Db | 7.56 | 7.56 | 7.56 | 7.56 | 7.56 | 7.56 |
| SCD | q1_clk1 | Db | 7.56 | 7.56 | 7.56 | 7.56 | 7.56 | 7.56 |
| SCE | q0_clk0 | Db | 5.398 | 5.398 | 5.398 | 5.398 | 5.398 | 5.398 |
| SCE | q0_clk0 | SCEb | 4.498 | 4.498 | 4.498 | 4.498 | 4.498 | 4.498 |
| SCE | q0_clk1 | Db | 5.398 | 5.398 | 5.398 | 5.398 | 5.398 | 5.398 |
| SCE | q0_clk1 | SCEb | 4.498 | 4.498 | 4.498 | 4.498 | 4.498 | 4.498 |
| SCE | q1_clk0 | SCEb | 4.429 | 4.429 | 4.429 | 4.429 | 4.429 | 4.429 |
| SCE | q1_clk1 | SCEb | 4.429 | 4.429 | 4.429 | 4.429 | 4.429 | 4.429 |

Dynamic margin (V ps):

| pin | state | rule_node | W0.5/L1 | W1/L1 | W1/L1.5 | W1/L2 | W2/L1 | W3/L1 |
|---|---|---|---|---|---|---|---|---|
| CLK | q0_clk0 | clkneg | 5.693 | 6.185 | 6.535 | 6.88 | 6.845 | 7.354 |
| CLK | q0_clk1 | clkneg | 6.171 | 7.292 | 7.479 | 7.678 | 8.904 | 10.202 |
| CLK | q1_clk0 | clkneg | 5.312 | 5.685 | 5.773 | 5.853 | 6.142 | 6.476 |
| CLK | q1_clk1 | clkneg | 6.535 | 7.469 | 7.351 | 7.274 | 8.638 | 9.486 |
| D | q0_clk0 | Db | 5.398 | 5.398 | 5.398 | 5.398 | 5.398 | 5.398 |
| D | q0_clk1 | Db | 5.398 | 5.398 | 5.398 | 5.398 | 5.398 | 5.398 |
| D | q1_clk0 | Db | 7.56 | 7.56 | 7.56 | 7.56 | 7.56 | 7.56 |
| D | q1_clk1 | Db | 7.56 | 7.56 | 7.56 | 7.56 | 7.56 | 7.56 |
| RESET_B | q0_clk0 | net6 | 6.818 | 7.266 | 7.265 | 7.264 | 8.163 | 9.059 |
| RESET_B | q1_clk0 | net2 | 12.228 | 13.838 | 13.035 | 12.856 | 16.612 | 19.332 |
| RESET_B | q1_clk1 | net2 | 12.257 | 13.893 | 13.084 | 12.902 | 16.719 | 19.491 |
| RESET_B | q1_clk1 | net6 | 5.735 | 6.745 | 7.252 | 7.757 | 8.765 | 10.785 |
| SCD | q0_clk0 | Db | 5.398 | 5.398 | 5.398 | 5.398 | 5.398 | 5.398 |
| SCD | q0_clk1 | Db | 5.398 | 5.398 | 5.398 | 5.398 | 5.398 | 5.398 |
| SCD | q1_clk0 | Db | 7.56 | 7.56 | 7.56 | 7.56 | 7.56 | 7.56 |
| SCD | q1_clk1 | Db | 7.56 | 7.56 | 7.56 | 7.56 | 7.56 | 7.56 |
| SCE | q0_clk0 | Db | 5.398 | 5.398 | 5.398 | 5.398 | 5.398 | 5.398 |
| SCE | q0_clk0 | SCEb | 4.498 | 4.498 | 4.498 | 4.498 | 4.498 | 4.498 |
| SCE | q0_clk1 | Db | 5.398 | 5.398 | 5.398 | 5.398 | 5.398 | 5.398 |
| SCE | q0_clk1 | SCEb | 4.498 | 4.498 | 4.498 | 4.498 | 4.498 | 4.498 |
| SCE | q1_clk0 | SCEb | 4.429 | 4.429 | 4.429 | 4.429 | 4.429 | 4.429 |
| SCE | q1_clk1 | SCEb | 4.429 | 4.429 | 4.429 | 4.429 | 4.429 | 4.429 |

### sg13g2_sdfbbp_1

![Fig. 7 analogue](keeper/figures/keeper_sg13g2_sdfbbp_1.png)

| keeper (W/L factors) | W0.5/L1 | W1/L1 | W2/L1 | W3/L1 | W1/L1.5 | W1/L2 |
|---|---|---|---|---|---|---|
| DC NM #viol | 1532 | 1532 | 1532 | 1532 | 1532 | 1532 |
| DC NM %con | 512.8 | 563.2 | 647.3 | 780.5 | 583.9 | 606.0 |
| DC NM missed | 0 | 0 | 0 | 0 | 0 | 0 |
| Dynamic NM #viol | 1089 | 1072 | 1049 | 1029 | 1067 | 1066 |
| Dynamic NM %con | 335.6 | 364.1 | 411.7 | 491.4 | 376.3 | 391.2 |
| Dynamic NM missed | 0 | 0 | 0 | 0 | 0 | 0 |
| Keeper-aware (DOMINO) NM #viol | 1068 | 1036 | 976 | 945 | 1035 | 1037 |
| Keeper-aware (DOMINO) NM %con | 327.2 | 348.5 | 376.1 | 443.1 | 362.1 | 377.9 |
| Keeper-aware (DOMINO) NM missed | 0 | 0 | 0 | 0 | 0 | 0 |
| true violations | 250 | 231 | 205 | 174 | 224 | 217 |
| clock-to-Q rise (ps) | 539.7 | 559.6 | 597.8 | 634.5 | 569.3 | 578.4 |
| clock-to-Q fall (ps) | 465.2 | 479.7 | 508.1 | 535.5 | 488.1 | 496.4 |

Keeper-aware margin at w_ref = 1.4 ns (V ps):

| pin | state | rule_node | W0.5/L1 | W1/L1 | W1/L1.5 | W1/L2 | W2/L1 | W3/L1 |
|---|---|---|---|---|---|---|---|---|
| CLK | q0_clk0 | CLKb | 4.88 | 5.537 | 5.795 | 5.876 | 6.081 | 6.342 |
| CLK | q0_clk1 | CLKb | 6.425 | 7.511 | 7.692 | 7.887 | 8.437 | 8.928 |
| CLK | q1_clk0 | CLKb | 4.852 | 5.703 | 6.228 | 6.573 | 6.633 | 7.23 |
| CLK | q1_clk1 | CLKb | 5.759 | 6.686 | 6.591 | 6.53 | 7.428 | 7.794 |
| D | q0_clk0 | DbbTG | 7.653 | 8.175 | 8.175 | 8.175 | 9.219 | 10.263 |
| D | q0_clk1 | DbbTG | 13.74 | 26.334 | 18.371 | 15.783 | 65.338 | 114.469 |
| D | q1_clk0 | DbbTG | 8.887 | 9.498 | 9.498 | 9.498 | 10.721 | 11.944 |
| D | q1_clk1 | DbbTG | 38.251 | 84.111 | 80.993 | 72.189 | 239.457 | 432.556 |
| RESET_B | q0_clk0 | resetbb | 9.944 | 9.944 | 9.944 | 9.944 | 9.944 | 9.944 |
| RESET_B | q0_clk1 | resetbb | 10.022 | 10.022 | 10.022 | 10.022 | 10.022 | 10.022 |
| RESET_B | q1_clk0 | resetbb | 9.918 | 9.918 | 9.918 | 9.918 | 9.918 | 9.918 |
| RESET_B | q1_clk1 | resetbb | 9.84 | 9.84 | 9.84 | 9.84 | 9.84 | 9.84 |
| SCD | q0_clk0 | DbbTG | 7.691 | 8.212 | 8.212 | 8.212 | 9.255 | 10.298 |
| SCD | q0_clk1 | DbbTG | 13.74 | 26.334 | 18.371 | 15.783 | 65.338 | 114.469 |
| SCD | q1_clk0 | DbbTG | 8.975 | 9.586 | 9.586 | 9.586 | 10.807 | 12.029 |
| SCD | q1_clk1 | DbbTG | 38.251 | 84.111 | 80.993 | 72.189 | 239.457 | 432.556 |
| SCE | q0_clk0 | DbbTG | 7.653 | 8.175 | 8.175 | 8.175 | 9.219 | 10.263 |
| SCE | q0_clk0 | SCEb | 3.84 | 3.84 | 3.84 | 3.84 | 3.84 | 3.84 |
| SCE | q0_clk1 | DbbTG | 13.74 | 26.334 | 18.371 | 15.783 | 65.338 | 114.469 |
| SCE | q0_clk1 | SCEb | 3.84 | 3.84 | 3.84 | 3.84 | 3.84 | 3.84 |
| SCE | q1_clk0 | SCEb | 3.871 | 3.871 | 3.871 | 3.871 | 3.871 | 3.871 |
| SCE | q1_clk1 | SCEb | 3.871 | 3.871 | 3.871 | 3.871 | 3.871 | 3.871 |
| SET_B | q0_clk0 | pre_q | 10.379 | 11.144 | 10.163 | 9.75 | 12.32 | 13.474 |
| SET_B | q0_clk1 | DbLatchM | 7.365 | 8.215 | 7.672 | 7.513 | 9.652 | 11.061 |
| SET_B | q0_clk1 | pre_q | 10.392 | 11.168 | 10.184 | 9.771 | 12.366 | 13.541 |
| SET_B | q1_clk0 | DbLatchM | 7.418 | 8.283 | 7.731 | 7.567 | 9.745 | 11.179 |

Dynamic margin (V ps):

| pin | state | rule_node | W0.5/L1 | W1/L1 | W1/L1.5 | W1/L2 | W2/L1 | W3/L1 |
|---|---|---|---|---|---|---|---|---|
| CLK | q0_clk0 | CLKb | 4.88 | 5.537 | 5.795 | 5.876 | 6.081 | 6.342 |
| CLK | q0_clk1 | CLKb | 6.425 | 7.511 | 7.692 | 7.887 | 8.437 | 8.928 |
| CLK | q1_clk0 | CLKb | 4.852 | 5.703 | 6.228 | 6.573 | 6.633 | 7.23 |
| CLK | q1_clk1 | CLKb | 5.759 | 6.686 | 6.591 | 6.53 | 7.428 | 7.794 |
| D | q0_clk0 | DbbTG | 7.653 | 8.175 | 8.175 | 8.175 | 9.219 | 10.263 |
| D | q0_clk1 | DbbTG | 5.161 | 6.004 | 6.411 | 6.795 | 7.689 | 9.373 |
| D | q1_clk0 | DbbTG | 8.887 | 9.498 | 9.498 | 9.498 | 10.721 | 11.944 |
| D | q1_clk1 | DbbTG | 6.317 | 7.362 | 7.823 | 8.282 | 9.453 | 11.543 |
| RESET_B | q0_clk0 | resetbb | 9.944 | 9.944 | 9.944 | 9.944 | 9.944 | 9.944 |
| RESET_B | q0_clk1 | resetbb | 10.022 | 10.022 | 10.022 | 10.022 | 10.022 | 10.022 |
| RESET_B | q1_clk0 | resetbb | 9.918 | 9.918 | 9.918 | 9.918 | 9.918 | 9.918 |
| RESET_B | q1_clk1 | resetbb | 9.84 | 9.84 | 9.84 | 9.84 | 9.84 | 9.84 |
| SCD | q0_clk0 | DbbTG | 7.691 | 8.212 | 8.212 | 8.212 | 9.255 | 10.298 |
| SCD | q0_clk1 | DbbTG | 5.161 | 6.004 | 6.411 | 6.795 | 7.689 | 9.373 |
| SCD | q1_clk0 | DbbTG | 8.975 | 9.586 | 9.586 | 9.586 | 10.807 | 12.029 |
| SCD | q1_clk1 | DbbTG | 6.317 | 7.362 | 7.823 | 8.282 | 9.453 | 11.543 |
| SCE | q0_clk0 | DbbTG | 7.653 | 8.175 | 8.175 | 8.175 | 9.219 | 10.263 |
| SCE | q0_clk0 | SCEb | 3.84 | 3.84 | 3.84 | 3.84 | 3.84 | 3.84 |
| SCE | q0_clk1 | DbbTG | 5.161 | 6.004 | 6.411 | 6.795 | 7.689 | 9.373 |
| SCE | q0_clk1 | SCEb | 3.84 | 3.84 | 3.84 | 3.84 | 3.84 | 3.84 |
| SCE | q1_clk0 | SCEb | 3.871 | 3.871 | 3.871 | 3.871 | 3.871 | 3.871 |
| SCE | q1_clk1 | SCEb | 3.871 | 3.871 | 3.871 | 3.871 | 3.871 | 3.871 |
| SET_B | q0_clk0 | pre_q | 10.379 | 11.144 | 10.163 | 9.75 | 12.32 | 13.474 |
| SET_B | q0_clk1 | DbLatchM | 7.365 | 8.215 | 7.672 | 7.513 | 9.652 | 11.061 |
| SET_B | q0_clk1 | pre_q | 10.392 | 11.168 | 10.184 | 9.771 | 12.366 | 13.541 |
| SET_B | q1_clk0 | DbLatchM | 7.418 | 8.283 | 7.731 | 7.567 | 9.745 | 11.179 |

### sg13g2_lgcp_1

![Fig. 7 analogue](keeper/figures/keeper_sg13g2_lgcp_1.png)

| keeper (W/L factors) | W0.5/L1 | W1/L1 | W2/L1 | W3/L1 | W1/L1.5 | W1/L2 |
|---|---|---|---|---|---|---|
| DC NM #viol | 271 | 271 | 271 | 271 | 271 | 271 |
| DC NM %con | 310.6 | 316.9 | 411.3 | 476.6 | 330.2 | 375.4 |
| DC NM missed | 0 | 0 | 0 | 0 | 0 | 0 |
| Dynamic NM #viol | 217 | 211 | 207 | 201 | 211 | 210 |
| Dynamic NM %con | 228.8 | 224.6 | 290.6 | 327.7 | 234.9 | 268.4 |
| Dynamic NM missed | 0 | 0 | 0 | 0 | 0 | 0 |
| Keeper-aware (DOMINO) NM #viol | 210 | 201 | 181 | 165 | 201 | 202 |
| Keeper-aware (DOMINO) NM %con | 218.2 | 209.2 | 241.5 | 251.1 | 219.0 | 254.4 |
| Keeper-aware (DOMINO) NM missed | 0 | 0 | 0 | 0 | 0 | 0 |
| true violations | 66 | 65 | 53 | 47 | 63 | 57 |
| clock-to-Q rise (ps) | 343.6 | 343.6 | 343.6 | 343.6 | 343.6 | 343.6 |
| clock-to-Q fall (ps) | 309.8 | 309.8 | 309.8 | 309.8 | 309.8 | 309.8 |

Keeper-aware margin at w_ref = 1 ns (V ps):

| pin | state | rule_node | W0.5/L1 | W1/L1 | W1/L1.5 | W1/L2 | W2/L1 | W3/L1 |
|---|---|---|---|---|---|---|---|---|
| CLK | en0_clk1 | CLKB | 5.623 | 6.489 | 6.695 | 6.927 | 7.97 | 8.894 |
| CLK | en1_clk1 | CLKB | 5.385 | 6.036 | 5.893 | 5.805 | 7.053 | 7.552 |
| CLK | en1_clk1 | net3 | 7.18 | 7.18 | 7.18 | 7.18 | 7.18 | 7.18 |
| GATE | en0_clk1 | net1 | 8.045 | 12.985 | 10.163 | 9.275 | 27.811 | 46.874 |
| GATE | en1_clk1 | net1 | 18.126 | 35.728 | 34.725 | 31.569 | 98.452 | 180.848 |

Dynamic margin (V ps):

| pin | state | rule_node | W0.5/L1 | W1/L1 | W1/L1.5 | W1/L2 | W2/L1 | W3/L1 |
|---|---|---|---|---|---|---|---|---|
| CLK | en0_clk1 | CLKB | 5.623 | 6.489 | 6.695 | 6.927 | 7.97 | 8.894 |
| CLK | en1_clk1 | CLKB | 5.385 | 6.036 | 5.893 | 5.805 | 7.053 | 7.552 |
| CLK | en1_clk1 | net3 | 7.18 | 7.18 | 7.18 | 7.18 | 7.18 | 7.18 |
| GATE | en0_clk1 | net1 | 4.404 | 4.945 | 5.205 | 5.452 | 6.026 | 7.106 |
| GATE | en1_clk1 | net1 | 5.487 | 6.174 | 6.477 | 6.778 | 7.547 | 8.921 |

## Notes recorded with the run

`make keeper` on the six cells, cold cache, 8 workers (its cost: [engine and costs](engine.md#costs-of-whole-runs)).
lgcp_1's CLK->GCLK delay moves by 0.1 ps over the sweep: with GATE held, the latch's storage node
is static and its keeper is off the clock path. Ring periods at every keeper point: [rings](ro.md)
(worst error 2.5 %, ring_lgcp; the all-latch rings within 0.33 % at every point).
