## Keeper strength against noise immunity and clock-to-Q (Table 1 / Fig. 7 analogues)

Keeper points w0p5_l1, w1_l1, w2_l1, w3_l1, w1_l1p5, w1_l2 (W and L factors of every keeper device, `wunoise/keeper.py`); 100 shapes per held state, drawn once from the kit netlist's curve and judged at every point. States: sg13g2_dlhq_1/D/q0, sg13g2_dlhq_1/D/q1, sg13g2_dlhq_1/GATE/q0, sg13g2_dlhq_1/GATE/q1, sg13g2_dfrbp_2/CLK/q0_clk0, sg13g2_dfrbp_2/CLK/q1_clk0, sg13g2_dfrbp_2/CLK/q0_clk1, sg13g2_dfrbp_2/CLK/q1_clk1, sg13g2_dfrbp_2/D/q0_clk0, sg13g2_dfrbp_2/D/q1_clk0, sg13g2_dfrbp_2/D/q0_clk1, sg13g2_dfrbp_2/D/q1_clk1, sg13g2_dfrbp_2/RESET_B/q0_clk0, sg13g2_dfrbp_2/RESET_B/q1_clk0, sg13g2_dfrbp_2/RESET_B/q0_clk1, sg13g2_dfrbp_2/RESET_B/q1_clk1, sg13g2_lgcp_1/CLK/en0_clk1, sg13g2_lgcp_1/CLK/en1_clk1, sg13g2_lgcp_1/GATE/en0_clk1, sg13g2_lgcp_1/GATE/en1_clk1. Clock-to-Q: our NLDM arc at the grid's middle slew and load. Run: 0 simulations (31540 from the cache) in 27 s on 6 ngspice workers; stages {'widths_and_kit_sweeps': 0.4, 'curves': 2.9, 'shapes': 9.0, 'device_sweeps': 1.2, 'timing': 7.9}.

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
