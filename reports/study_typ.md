# wunoise study report

## Immunity curves (true violations from ngspice)

Height (V) of the smallest triangular glitch that makes the output cross VDD/2, per base width (ns), on the cell's log grid (each table's full axis: the next section and curves.csv); `immune` = no height up to the rail flips it (for the beyond-rail states `_over`/`_under`, above_high/below_low: up to the clamp limit). `viol` = shapes of the evaluation set that switched the output (of `n`), `flip` = of those, how many left the stored state flipped.

### sg13g2_dlhq_1

Width grid 0.01-1 ns: the slowest internal edge is qint at 63 ps (20-80 %).

| pin | state | polarity | 0.01 | 0.0167 | 0.0278 | 0.0464 | 0.0774 | 0.129 | 0.215 | 0.359 | 0.6 | 1 | n | viol | flip |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| D | q0 | low | immune | immune | immune | immune | immune | immune | immune | immune | immune | immune | 400.0 | 0.0 | 0.0 |
| D | q0_under | below_low | immune | immune | immune | immune | immune | immune | immune | immune | immune | immune |  |  |  |
| D | q1 | high | immune | immune | immune | immune | immune | immune | immune | immune | immune | immune | 400.0 | 0.0 | 0.0 |
| D | q1_over | above_high | immune | immune | immune | immune | immune | immune | immune | immune | immune | immune |  |  |  |
| GATE | q0 | low | immune | immune | immune | immune | immune | immune | 1.082 | 0.932 | 0.834 | 0.765 | 400.0 | 108.0 | 108.0 |
| GATE | q0_under | below_low | immune | immune | immune | immune | immune | immune | immune | immune | immune | immune |  |  |  |
| GATE | q1 | low | immune | immune | immune | immune | immune | 1.168 | 0.989 | 0.873 | 0.792 | 0.735 | 400.0 | 141.0 | 141.0 |
| GATE | q1_under | below_low | immune | immune | immune | immune | immune | immune | immune | immune | immune | immune |  |  |  |

### sg13g2_dllrq_1

Width grid 0.01-1 ns: the slowest internal edge is qint at 56 ps (20-80 %).

| pin | state | polarity | 0.01 | 0.0167 | 0.0278 | 0.0464 | 0.0774 | 0.129 | 0.215 | 0.359 | 0.6 | 1 | n | viol | flip |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| D | q0 | low | immune | immune | immune | immune | immune | immune | immune | immune | immune | immune | 400.0 | 0.0 | 0.0 |
| D | q0_under | below_low | immune | immune | immune | immune | immune | immune | immune | immune | immune | immune |  |  |  |
| D | q1 | high | immune | immune | immune | immune | immune | immune | immune | immune | immune | immune | 400.0 | 0.0 | 0.0 |
| D | q1_over | above_high | immune | immune | immune | immune | immune | immune | immune | immune | immune | immune |  |  |  |
| GATE_N | q0 | high | immune | immune | immune | immune | immune | immune | 1.138 | 0.942 | 0.835 | 0.765 | 400.0 | 124.0 | 124.0 |
| GATE_N | q0_over | above_high | immune | immune | immune | immune | immune | immune | immune | immune | immune | immune |  |  |  |
| GATE_N | q1 | high | immune | immune | immune | immune | immune | immune | 1.185 | 0.998 | 0.878 | 0.797 | 400.0 | 105.0 | 105.0 |
| GATE_N | q1_over | above_high | immune | immune | immune | immune | immune | immune | immune | immune | immune | immune |  |  |  |
| RESET_B | q0 | high | immune | immune | immune | immune | immune | immune | immune | immune | immune | immune | 400.0 | 0.0 | 0.0 |
| RESET_B | q0_over | above_high | immune | immune | immune | immune | immune | immune | immune | immune | immune | immune |  |  |  |
| RESET_B | q1 | high | immune | immune | immune | immune | immune | immune | 1.108 | 0.960 | 0.856 | 0.782 | 400.0 | 118.0 | 83.0 |
| RESET_B | q1_over | above_high | immune | immune | immune | immune | immune | immune | immune | immune | immune | immune |  |  |  |

### sg13g2_dfrbp_2

Width grid 0.01-1 ns: the slowest internal edge is net5 at 152 ps (20-80 %).

| pin | state | polarity | 0.01 | 0.0167 | 0.0278 | 0.0464 | 0.0774 | 0.129 | 0.215 | 0.359 | 0.6 | 1 | n | viol | flip |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| CLK | q0_clk0 | low | immune | immune | immune | immune | immune | immune | immune | 1.053 | 0.903 | 0.813 | 400.0 | 114.0 | 114.0 |
| CLK | q0_clk0_under | below_low | immune | immune | immune | immune | immune | immune | immune | immune | immune | immune |  |  |  |
| CLK | q0_clk1 | high | immune | immune | immune | immune | immune | immune | immune | 1.022 | 0.883 | 0.794 | 400.0 | 103.0 | 103.0 |
| CLK | q0_clk1_over | above_high | immune | immune | immune | immune | immune | immune | immune | immune | immune | immune |  |  |  |
| CLK | q1_clk0 | low | immune | immune | immune | immune | immune | immune | 1.089 | 0.932 | 0.834 | 0.768 | 400.0 | 110.0 | 110.0 |
| CLK | q1_clk0_under | below_low | immune | immune | immune | immune | immune | immune | immune | immune | immune | immune |  |  |  |
| CLK | q1_clk1 | high | immune | immune | immune | immune | immune | immune | immune | 1.016 | 0.863 | 0.776 | 400.0 | 125.0 | 125.0 |
| CLK | q1_clk1_over | above_high | immune | immune | immune | immune | immune | immune | immune | immune | immune | immune |  |  |  |
| D | q0_clk0 | low | immune | immune | immune | immune | immune | immune | immune | immune | immune | immune | 400.0 | 0.0 | 0.0 |
| D | q0_clk0_under | below_low | immune | immune | immune | immune | immune | immune | immune | immune | immune | immune |  |  |  |
| D | q0_clk1 | low | immune | immune | immune | immune | immune | immune | immune | immune | immune | immune | 400.0 | 0.0 | 0.0 |
| D | q0_clk1_under | below_low | immune | immune | immune | immune | immune | immune | immune | immune | immune | immune |  |  |  |
| D | q1_clk0 | high | immune | immune | immune | immune | immune | immune | immune | immune | immune | immune | 400.0 | 0.0 | 0.0 |
| D | q1_clk0_over | above_high | immune | immune | immune | immune | immune | immune | immune | immune | immune | immune |  |  |  |
| D | q1_clk1 | high | immune | immune | immune | immune | immune | immune | immune | immune | immune | immune | 400.0 | 0.0 | 0.0 |
| D | q1_clk1_over | above_high | immune | immune | immune | immune | immune | immune | immune | immune | immune | immune |  |  |  |
| RESET_B | q0_clk0 | high | immune | immune | immune | immune | immune | immune | immune | immune | immune | immune | 400.0 | 0.0 | 0.0 |
| RESET_B | q0_clk0_over | above_high | immune | immune | immune | immune | immune | immune | immune | immune | immune | immune |  |  |  |
| RESET_B | q0_clk1 | high | immune | immune | immune | immune | immune | immune | immune | immune | immune | immune | 400.0 | 0.0 | 0.0 |
| RESET_B | q0_clk1_over | above_high | immune | immune | immune | immune | immune | immune | immune | immune | immune | immune |  |  |  |
| RESET_B | q1_clk0 | high | immune | immune | immune | immune | immune | immune | immune | 1.046 | 0.912 | 0.821 | 400.0 | 107.0 | 107.0 |
| RESET_B | q1_clk0_over | above_high | immune | immune | immune | immune | immune | immune | immune | immune | immune | immune |  |  |  |
| RESET_B | q1_clk1 | high | immune | immune | immune | immune | immune | immune | immune | 1.163 | 1.007 | 0.894 | 400.0 | 122.0 | 122.0 |
| RESET_B | q1_clk1_over | above_high | immune | immune | immune | immune | immune | immune | immune | immune | immune | immune |  |  |  |

### sg13g2_sdfrbpq_1

Width grid 0.01-1 ns: the slowest internal edge is net6 at 132 ps (20-80 %).

| pin | state | polarity | 0.01 | 0.0167 | 0.0278 | 0.0464 | 0.0774 | 0.129 | 0.215 | 0.359 | 0.6 | 1 | n | viol | flip |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| CLK | q0_clk0 | low | immune | immune | immune | immune | immune | immune | 1.092 | 0.947 | 0.849 | 0.779 | 400.0 | 122.0 | 122.0 |
| CLK | q0_clk0_under | below_low | immune | immune | immune | immune | immune | immune | immune | immune | immune | immune |  |  |  |
| CLK | q0_clk1 | high | immune | immune | immune | immune | immune | immune | immune | 1.014 | 0.879 | 0.792 | 400.0 | 128.0 | 128.0 |
| CLK | q0_clk1_over | above_high | immune | immune | immune | immune | immune | immune | immune | immune | immune | immune |  |  |  |
| CLK | q1_clk0 | low | immune | immune | immune | immune | immune | immune | 1.037 | 0.910 | 0.821 | 0.759 | 400.0 | 133.0 | 133.0 |
| CLK | q1_clk0_under | below_low | immune | immune | immune | immune | immune | immune | immune | immune | immune | immune |  |  |  |
| CLK | q1_clk1 | high | immune | immune | immune | immune | immune | immune | immune | 1.000 | 0.858 | 0.775 | 400.0 | 117.0 | 117.0 |
| CLK | q1_clk1_over | above_high | immune | immune | immune | immune | immune | immune | immune | immune | immune | immune |  |  |  |
| D | q0_clk0 | low | immune | immune | immune | immune | immune | immune | immune | immune | immune | immune | 400.0 | 0.0 | 0.0 |
| D | q0_clk0_under | below_low | immune | immune | immune | immune | immune | immune | immune | immune | immune | immune |  |  |  |
| D | q0_clk1 | low | immune | immune | immune | immune | immune | immune | immune | immune | immune | immune | 400.0 | 0.0 | 0.0 |
| D | q0_clk1_under | below_low | immune | immune | immune | immune | immune | immune | immune | immune | immune | immune |  |  |  |
| D | q1_clk0 | high | immune | immune | immune | immune | immune | immune | immune | immune | immune | immune | 400.0 | 0.0 | 0.0 |
| D | q1_clk0_over | above_high | immune | immune | immune | immune | immune | immune | immune | immune | immune | immune |  |  |  |
| D | q1_clk1 | high | immune | immune | immune | immune | immune | immune | immune | immune | immune | immune | 400.0 | 0.0 | 0.0 |
| D | q1_clk1_over | above_high | immune | immune | immune | immune | immune | immune | immune | immune | immune | immune |  |  |  |
| RESET_B | q0_clk0 | high | immune | immune | immune | immune | immune | immune | immune | immune | immune | immune | 400.0 | 0.0 | 0.0 |
| RESET_B | q0_clk0_over | above_high | immune | immune | immune | immune | immune | immune | immune | immune | immune | immune |  |  |  |
| RESET_B | q0_clk1 | high | immune | immune | immune | immune | immune | immune | immune | immune | immune | immune | 400.0 | 0.0 | 0.0 |
| RESET_B | q0_clk1_over | above_high | immune | immune | immune | immune | immune | immune | immune | immune | immune | immune |  |  |  |
| RESET_B | q1_clk0 | high | immune | immune | immune | immune | immune | immune | immune | 1.129 | 0.984 | 0.879 | 400.0 | 106.0 | 92.0 |
| RESET_B | q1_clk0_over | above_high | immune | immune | immune | immune | immune | immune | immune | immune | immune | immune |  |  |  |
| RESET_B | q1_clk1 | high | immune | immune | immune | immune | immune | immune | immune | 1.121 | 0.977 | 0.874 | 400.0 | 114.0 | 106.0 |
| RESET_B | q1_clk1_over | above_high | immune | immune | immune | immune | immune | immune | immune | immune | immune | immune |  |  |  |
| SCD | q0_clk0 | low | immune | immune | immune | immune | immune | immune | immune | immune | immune | immune | 400.0 | 0.0 | 0.0 |
| SCD | q0_clk0_under | below_low | immune | immune | immune | immune | immune | immune | immune | immune | immune | immune |  |  |  |
| SCD | q0_clk1 | low | immune | immune | immune | immune | immune | immune | immune | immune | immune | immune | 400.0 | 0.0 | 0.0 |
| SCD | q0_clk1_under | below_low | immune | immune | immune | immune | immune | immune | immune | immune | immune | immune |  |  |  |
| SCD | q1_clk0 | high | immune | immune | immune | immune | immune | immune | immune | immune | immune | immune | 400.0 | 0.0 | 0.0 |
| SCD | q1_clk0_over | above_high | immune | immune | immune | immune | immune | immune | immune | immune | immune | immune |  |  |  |
| SCD | q1_clk1 | high | immune | immune | immune | immune | immune | immune | immune | immune | immune | immune | 400.0 | 0.0 | 0.0 |
| SCD | q1_clk1_over | above_high | immune | immune | immune | immune | immune | immune | immune | immune | immune | immune |  |  |  |
| SCE | q0_clk0 | low | immune | immune | immune | immune | immune | immune | immune | immune | immune | immune | 400.0 | 0.0 | 0.0 |
| SCE | q0_clk0_under | below_low | immune | immune | immune | immune | immune | immune | immune | immune | immune | immune |  |  |  |
| SCE | q0_clk1 | low | immune | immune | immune | immune | immune | immune | immune | immune | immune | immune | 400.0 | 0.0 | 0.0 |
| SCE | q0_clk1_under | below_low | immune | immune | immune | immune | immune | immune | immune | immune | immune | immune |  |  |  |
| SCE | q1_clk0 | low | immune | immune | immune | immune | immune | immune | immune | immune | immune | immune | 400.0 | 0.0 | 0.0 |
| SCE | q1_clk0_under | below_low | immune | immune | immune | immune | immune | immune | immune | immune | immune | immune |  |  |  |
| SCE | q1_clk1 | low | immune | immune | immune | immune | immune | immune | immune | immune | immune | immune | 400.0 | 0.0 | 0.0 |
| SCE | q1_clk1_under | below_low | immune | immune | immune | immune | immune | immune | immune | immune | immune | immune |  |  |  |

### sg13g2_sdfbbp_1

Width grid 0.01-1.4 ns: the slowest internal edge is DbbTG at 279 ps (20-80 %).

| pin | state | polarity | 0.01 | 0.0173 | 0.03 | 0.0519 | 0.0899 | 0.156 | 0.27 | 0.467 | 0.808 | 1.4 | n | viol | flip |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| CLK | q0_clk0 | low | immune | immune | immune | immune | immune | immune | 1.004 | 0.874 | 0.790 | 0.733 | 400.0 | 119.0 | 119.0 |
| CLK | q0_clk0_under | below_low | immune | immune | immune | immune | immune | immune | immune | immune | immune | immune |  |  |  |
| CLK | q0_clk1 | high | immune | immune | immune | immune | immune | immune | 1.116 | 0.933 | 0.823 | 0.750 | 400.0 | 131.0 | 131.0 |
| CLK | q0_clk1_over | above_high | immune | immune | immune | immune | immune | immune | immune | immune | immune | immune |  |  |  |
| CLK | q1_clk0 | low | immune | immune | immune | immune | immune | immune | 1.085 | 0.925 | 0.825 | 0.758 | 400.0 | 127.0 | 127.0 |
| CLK | q1_clk0_under | below_low | immune | immune | immune | immune | immune | immune | immune | immune | immune | immune |  |  |  |
| CLK | q1_clk1 | high | immune | immune | immune | immune | immune | immune | 1.147 | 0.905 | 0.794 | 0.729 | 400.0 | 126.0 | 126.0 |
| CLK | q1_clk1_over | above_high | immune | immune | immune | immune | immune | immune | immune | immune | immune | immune |  |  |  |
| D | q0_clk0 | low | immune | immune | immune | immune | immune | immune | immune | immune | immune | immune | 400.0 | 0.0 | 0.0 |
| D | q0_clk0_under | below_low | immune | immune | immune | immune | immune | immune | immune | immune | immune | immune |  |  |  |
| D | q0_clk1 | low | immune | immune | immune | immune | immune | immune | immune | immune | immune | immune | 400.0 | 0.0 | 0.0 |
| D | q0_clk1_under | below_low | immune | immune | immune | immune | immune | immune | immune | immune | immune | immune |  |  |  |
| D | q1_clk0 | high | immune | immune | immune | immune | immune | immune | immune | immune | immune | immune | 400.0 | 0.0 | 0.0 |
| D | q1_clk0_over | above_high | immune | immune | immune | immune | immune | immune | immune | immune | immune | immune |  |  |  |
| D | q1_clk1 | high | immune | immune | immune | immune | immune | immune | immune | immune | immune | immune | 400.0 | 0.0 | 0.0 |
| D | q1_clk1_over | above_high | immune | immune | immune | immune | immune | immune | immune | immune | immune | immune |  |  |  |
| RESET_B | q0_clk0 | high | immune | immune | immune | immune | immune | immune | immune | immune | immune | immune | 400.0 | 0.0 | 0.0 |
| RESET_B | q0_clk0_over | above_high | immune | immune | immune | immune | immune | immune | immune | immune | immune | immune |  |  |  |
| RESET_B | q0_clk1 | high | immune | immune | immune | immune | immune | immune | immune | immune | immune | immune | 400.0 | 0.0 | 0.0 |
| RESET_B | q0_clk1_over | above_high | immune | immune | immune | immune | immune | immune | immune | immune | immune | immune |  |  |  |
| RESET_B | q1_clk0 | high | immune | immune | immune | immune | immune | immune | immune | 0.999 | 0.866 | 0.779 | 400.0 | 127.0 | 121.0 |
| RESET_B | q1_clk0_over | above_high | immune | immune | immune | immune | immune | immune | immune | immune | immune | immune |  |  |  |
| RESET_B | q1_clk1 | high | immune | immune | immune | immune | immune | immune | immune | 1.003 | 0.870 | 0.782 | 400.0 | 111.0 | 107.0 |
| RESET_B | q1_clk1_over | above_high | immune | immune | immune | immune | immune | immune | immune | immune | immune | immune |  |  |  |
| SCD | q0_clk0 | low | immune | immune | immune | immune | immune | immune | immune | immune | immune | immune | 400.0 | 0.0 | 0.0 |
| SCD | q0_clk0_under | below_low | immune | immune | immune | immune | immune | immune | immune | immune | immune | immune |  |  |  |
| SCD | q0_clk1 | low | immune | immune | immune | immune | immune | immune | immune | immune | immune | immune | 400.0 | 0.0 | 0.0 |
| SCD | q0_clk1_under | below_low | immune | immune | immune | immune | immune | immune | immune | immune | immune | immune |  |  |  |
| SCD | q1_clk0 | high | immune | immune | immune | immune | immune | immune | immune | immune | immune | immune | 400.0 | 0.0 | 0.0 |
| SCD | q1_clk0_over | above_high | immune | immune | immune | immune | immune | immune | immune | immune | immune | immune |  |  |  |
| SCD | q1_clk1 | high | immune | immune | immune | immune | immune | immune | immune | immune | immune | immune | 400.0 | 0.0 | 0.0 |
| SCD | q1_clk1_over | above_high | immune | immune | immune | immune | immune | immune | immune | immune | immune | immune |  |  |  |
| SCE | q0_clk0 | low | immune | immune | immune | immune | immune | immune | immune | immune | immune | immune | 400.0 | 0.0 | 0.0 |
| SCE | q0_clk0_under | below_low | immune | immune | immune | immune | immune | immune | immune | immune | immune | immune |  |  |  |
| SCE | q0_clk1 | low | immune | immune | immune | immune | immune | immune | immune | immune | immune | immune | 400.0 | 0.0 | 0.0 |
| SCE | q0_clk1_under | below_low | immune | immune | immune | immune | immune | immune | immune | immune | immune | immune |  |  |  |
| SCE | q1_clk0 | low | immune | immune | immune | immune | immune | immune | immune | immune | immune | immune | 400.0 | 0.0 | 0.0 |
| SCE | q1_clk0_under | below_low | immune | immune | immune | immune | immune | immune | immune | immune | immune | immune |  |  |  |
| SCE | q1_clk1 | low | immune | immune | immune | immune | immune | immune | immune | immune | immune | immune | 400.0 | 0.0 | 0.0 |
| SCE | q1_clk1_under | below_low | immune | immune | immune | immune | immune | immune | immune | immune | immune | immune |  |  |  |
| SET_B | q0_clk0 | high | immune | immune | immune | immune | immune | immune | 1.183 | 1.001 | 0.877 | 0.791 | 400.0 | 100.0 | 96.0 |
| SET_B | q0_clk0_over | above_high | immune | immune | immune | immune | immune | immune | immune | immune | immune | immune |  |  |  |
| SET_B | q0_clk1 | high | immune | immune | immune | immune | immune | immune | 1.074 | 0.924 | 0.820 | 0.748 | 400.0 | 128.0 | 128.0 |
| SET_B | q0_clk1_over | above_high | immune | immune | immune | immune | immune | immune | immune | immune | immune | immune |  |  |  |
| SET_B | q1_clk0 | high | immune | immune | immune | immune | immune | immune | immune | immune | immune | immune | 400.0 | 0.0 | 0.0 |
| SET_B | q1_clk0_over | above_high | immune | immune | immune | immune | immune | immune | immune | immune | immune | immune |  |  |  |
| SET_B | q1_clk1 | high | immune | immune | immune | immune | immune | immune | immune | immune | immune | immune | 400.0 | 0.0 | 0.0 |
| SET_B | q1_clk1_over | above_high | immune | immune | immune | immune | immune | immune | immune | immune | immune | immune |  |  |  |

### sg13g2_lgcp_1

Width grid 0.01-1 ns: the slowest internal edge is net1 at 67 ps (20-80 %).

| pin | state | polarity | 0.01 | 0.0167 | 0.0278 | 0.0464 | 0.0774 | 0.129 | 0.215 | 0.359 | 0.6 | 1 | n | viol | flip |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| CLK | en0_clk0 | low | immune | immune | immune | immune | immune | immune | immune | immune | immune | immune | 400.0 | 0.0 | 0.0 |
| CLK | en0_clk0_under | below_low | immune | immune | immune | immune | immune | immune | immune | immune | immune | immune |  |  |  |
| CLK | en0_clk1 | high | immune | immune | immune | immune | immune | immune | 1.178 | 0.994 | 0.876 | 0.796 | 400.0 | 120.0 | 120.0 |
| CLK | en0_clk1_over | above_high | immune | immune | immune | immune | immune | immune | immune | immune | immune | immune |  |  |  |
| CLK | en1_clk0 | low | immune | immune | immune | immune | immune | immune | 1.083 | 0.930 | 0.832 | 0.765 | 400.0 | 115.0 | 0.0 |
| CLK | en1_clk0_under | below_low | immune | immune | immune | immune | immune | immune | immune | immune | immune | immune |  |  |  |
| CLK | en1_clk1 | high | immune | immune | immune | immune | immune | immune | 1.082 | 0.937 | 0.833 | 0.765 | 400.0 | 121.0 | 119.0 |
| CLK | en1_clk1_over | above_high | immune | immune | immune | immune | immune | immune | immune | immune | immune | immune |  |  |  |
| GATE | en0_clk0 | low | immune | immune | immune | immune | immune | immune | immune | immune | immune | immune | 400.0 | 0.0 | 0.0 |
| GATE | en0_clk0_under | below_low | immune | immune | immune | immune | immune | immune | immune | immune | immune | immune |  |  |  |
| GATE | en0_clk1 | low | immune | immune | immune | immune | immune | immune | immune | immune | immune | immune | 400.0 | 0.0 | 0.0 |
| GATE | en0_clk1_under | below_low | immune | immune | immune | immune | immune | immune | immune | immune | immune | immune |  |  |  |
| GATE | en1_clk0 | high | immune | immune | immune | immune | immune | immune | immune | immune | immune | immune | 400.0 | 0.0 | 0.0 |
| GATE | en1_clk0_over | above_high | immune | immune | immune | immune | immune | immune | immune | immune | immune | immune |  |  |  |
| GATE | en1_clk1 | high | immune | immune | immune | immune | immune | immune | immune | immune | immune | immune | 400.0 | 0.0 | 0.0 |
| GATE | en1_clk1_over | above_high | immune | immune | immune | immune | immune | immune | immune | immune | immune | immune |  |  |  |

### Monotonicity

Every curve should be non-increasing in width (a wider glitch needs no more height).
All curves are monotone within 1 mV.

### Settle window

At each bisected threshold (1 mV above it) the output's last VDD/2 crossing came 0.00 ns (median), 0.39 ns (90 %) and at most 0.88 ns after the glitch ended (sg13g2_dfrbp_2 CLK q1_clk0 at 0.245 ns), over 804 thresholds. A run from the held state ends at a breakpoint once decided, else 0.4 ns after the glitch, and an undecided one is rerun with 1.6 ns (the reference path's window: 1.0 ns).


## Noise-table width axes

Each table's held states share one axis: the cell's 10-point log grid, then wider by 4x (every table to at least 64x, by direct runs) until every state's widest height is within 1 mV of its static threshold (a DC sweep of the pin from the held branch, its crossing confirmed in 0.1 mV points; where glitches flip but the sweep holds, the lowest round trip out and back that crosses; noise/static.py; `-` where it holds to the ceiling, and then the curve must be immune there too; at most 16 384x the grid's widest), then the geometric midpoint of each interval bisected and added where log-linear interpolation missed a state's direct height by more than 1 % (and 1 mV), or where the table's log-linear reading (the lowest height over the states at each end) stood more than 1 mV above the lowest direct height there; an added midpoint's halves are checked in turn. `checked` = midpoints bisected, `worst_miss_pct` = the largest interpolation miss found at one (before it was added), `check_sims` = their ngspice runs, `final_over_mv` = the largest overshoot of the written table's reading at the midpoints of its final intervals (negative: under the truth). `worst_gap_mv` = the widest height minus the static threshold.

| cell | pin | polarity | base | extension | midpoint | widths | widest_ns | flat | static_v | worst_gap_mv | checked | worst_miss_pct | check_sims | final_over_mv |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_2 | CLK | above_high | 10 | 3 | 0 | 13 | 64.0 | True | - - |  | 12 | 0.0 | 30 | 0.0 |
| sg13g2_dfrbp_2 | CLK | below_low | 10 | 3 | 0 | 13 | 64.0 | True | - - |  | 12 | 0.0 | 30 | 0.0 |
| sg13g2_dfrbp_2 | CLK | high | 10 | 6 | 23 | 39 | 4096.0 | True | 0.593 0.595 | 0.89 | 53 | 4.195 | 698 | 0.78 |
| sg13g2_dfrbp_2 | CLK | low | 10 | 6 | 20 | 36 | 4096.0 | True | 0.604 0.606 | 0.56 | 53 | 6.118 | 665 | 0.75 |
| sg13g2_dfrbp_2 | D | above_high | 10 | 3 | 0 | 13 | 64.0 | True | - - |  | 12 | 0.0 | 30 | 0.0 |
| sg13g2_dfrbp_2 | D | below_low | 10 | 3 | 0 | 13 | 64.0 | True | - - |  | 12 | 0.0 | 30 | 0.0 |
| sg13g2_dfrbp_2 | D | high | 10 | 3 | 0 | 13 | 64.0 | True | - - |  | 12 | 0.0 | 30 | 0.0 |
| sg13g2_dfrbp_2 | D | low | 10 | 3 | 0 | 13 | 64.0 | True | - - |  | 12 | 0.0 | 30 | 0.0 |
| sg13g2_dfrbp_2 | RESET_B | above_high | 10 | 3 | 0 | 13 | 64.0 | True | - - - - |  | 12 | 0.0 | 60 | 0.0 |
| sg13g2_dfrbp_2 | RESET_B | high | 10 | 6 | 19 | 35 | 4096.0 | True | - 0.610 - 0.609 | 0.98 | 51 | 2.493 | 805 | 1.0 |
| sg13g2_dlhq_1 | D | above_high | 10 | 3 | 0 | 13 | 64.0 | True | - |  | 12 | 0.0 | 15 | 0.0 |
| sg13g2_dlhq_1 | D | below_low | 10 | 3 | 0 | 13 | 64.0 | True | - |  | 12 | 0.0 | 15 | 0.0 |
| sg13g2_dlhq_1 | D | high | 10 | 3 | 0 | 13 | 64.0 | True | - |  | 12 | 0.0 | 15 | 0.0 |
| sg13g2_dlhq_1 | D | low | 10 | 3 | 0 | 13 | 64.0 | True | - |  | 12 | 0.0 | 15 | 0.0 |
| sg13g2_dlhq_1 | GATE | below_low | 10 | 3 | 0 | 13 | 64.0 | True | - - |  | 12 | 0.0 | 30 | 0.0 |
| sg13g2_dlhq_1 | GATE | low | 10 | 6 | 21 | 37 | 4096.0 | True | 0.589 0.591 | 0.15 | 53 | 4.91 | 652 | 1.0 |
| sg13g2_dllrq_1 | D | above_high | 10 | 3 | 0 | 13 | 64.0 | True | - |  | 12 | 0.0 | 15 | 0.0 |
| sg13g2_dllrq_1 | D | below_low | 10 | 3 | 0 | 13 | 64.0 | True | - |  | 12 | 0.0 | 15 | 0.0 |
| sg13g2_dllrq_1 | D | high | 10 | 3 | 0 | 13 | 64.0 | True | - |  | 12 | 0.0 | 15 | 0.0 |
| sg13g2_dllrq_1 | D | low | 10 | 3 | 0 | 13 | 64.0 | True | - |  | 12 | 0.0 | 15 | 0.0 |
| sg13g2_dllrq_1 | GATE_N | above_high | 10 | 3 | 0 | 13 | 64.0 | True | - - |  | 12 | 0.0 | 30 | 0.0 |
| sg13g2_dllrq_1 | GATE_N | high | 10 | 6 | 23 | 39 | 4096.0 | True | 0.609 0.607 | 0.88 | 57 | 2.576 | 716 | 1.0 |
| sg13g2_dllrq_1 | RESET_B | above_high | 10 | 3 | 0 | 13 | 64.0 | True | - - |  | 12 | 0.0 | 30 | 0.0 |
| sg13g2_dllrq_1 | RESET_B | high | 10 | 6 | 19 | 35 | 4096.0 | True | - 0.593 | 0.98 | 53 | 3.852 | 415 | 0.904 |
| sg13g2_lgcp_1 | CLK | above_high | 10 | 3 | 0 | 13 | 64.0 | True | - - |  | 12 | 0.0 | 30 | 0.0 |
| sg13g2_lgcp_1 | CLK | below_low | 10 | 3 | 0 | 13 | 64.0 | True | - - |  | 12 | 0.0 | 30 | 0.0 |
| sg13g2_lgcp_1 | CLK | high | 10 | 6 | 20 | 36 | 4096.0 | True | 0.607 0.598 | 0.94 | 55 | 2.794 | 700 | 1.0 |
| sg13g2_lgcp_1 | CLK | low | 10 | 6 | 19 | 35 | 4096.0 | True | - 0.603 | 0.12 | 51 | 4.875 | 401 | 1.0 |
| sg13g2_lgcp_1 | GATE | above_high | 10 | 3 | 0 | 13 | 64.0 | True | - - |  | 12 | 0.0 | 30 | 0.0 |
| sg13g2_lgcp_1 | GATE | below_low | 10 | 3 | 0 | 13 | 64.0 | True | - - |  | 12 | 0.0 | 30 | 0.0 |
| sg13g2_lgcp_1 | GATE | high | 10 | 3 | 0 | 13 | 64.0 | True | - - |  | 12 | 0.0 | 30 | 0.0 |
| sg13g2_lgcp_1 | GATE | low | 10 | 3 | 0 | 13 | 64.0 | True | - - |  | 12 | 0.0 | 30 | 0.0 |
| sg13g2_sdfbbp_1 | CLK | above_high | 10 | 3 | 0 | 13 | 89.6 | True | - - |  | 12 | 0.0 | 30 | 0.0 |
| sg13g2_sdfbbp_1 | CLK | below_low | 10 | 3 | 0 | 13 | 89.6 | True | - - |  | 12 | 0.0 | 30 | 0.0 |
| sg13g2_sdfbbp_1 | CLK | high | 10 | 6 | 23 | 39 | 5736.0 | True | 0.593 0.595 | 0.62 | 49 | 3.519 | 624 | 0.868 |
| sg13g2_sdfbbp_1 | CLK | low | 10 | 6 | 21 | 37 | 5736.0 | True | 0.606 0.605 | 0.3 | 49 | 4.797 | 618 | 0.877 |
| sg13g2_sdfbbp_1 | D | above_high | 10 | 3 | 0 | 13 | 89.6 | True | - - |  | 12 | 0.0 | 30 | 0.0 |
| sg13g2_sdfbbp_1 | D | below_low | 10 | 3 | 0 | 13 | 89.6 | True | - - |  | 12 | 0.0 | 30 | 0.0 |
| sg13g2_sdfbbp_1 | D | high | 10 | 3 | 0 | 13 | 89.6 | True | - - |  | 12 | 0.0 | 30 | 0.0 |
| sg13g2_sdfbbp_1 | D | low | 10 | 3 | 0 | 13 | 89.6 | True | - - |  | 12 | 0.0 | 30 | 0.0 |
| sg13g2_sdfbbp_1 | RESET_B | above_high | 10 | 3 | 0 | 13 | 89.6 | True | - - - - |  | 12 | 0.0 | 60 | 0.0 |
| sg13g2_sdfbbp_1 | RESET_B | high | 10 | 6 | 22 | 38 | 5736.0 | True | - 0.593 - 0.593 | 0.36 | 51 | 1.918 | 841 | 1.0 |
| sg13g2_sdfbbp_1 | SCD | above_high | 10 | 3 | 0 | 13 | 89.6 | True | - - |  | 12 | 0.0 | 30 | 0.0 |
| sg13g2_sdfbbp_1 | SCD | below_low | 10 | 3 | 0 | 13 | 89.6 | True | - - |  | 12 | 0.0 | 30 | 0.0 |
| sg13g2_sdfbbp_1 | SCD | high | 10 | 3 | 0 | 13 | 89.6 | True | - - |  | 12 | 0.0 | 30 | 0.0 |
| sg13g2_sdfbbp_1 | SCD | low | 10 | 3 | 0 | 13 | 89.6 | True | - - |  | 12 | 0.0 | 30 | 0.0 |
| sg13g2_sdfbbp_1 | SCE | below_low | 10 | 3 | 0 | 13 | 89.6 | True | - - - - |  | 12 | 0.0 | 60 | 0.0 |
| sg13g2_sdfbbp_1 | SCE | low | 10 | 3 | 0 | 13 | 89.6 | True | - - - - |  | 12 | 0.0 | 60 | 0.0 |
| sg13g2_sdfbbp_1 | SET_B | above_high | 10 | 3 | 0 | 13 | 89.6 | True | - - - - |  | 12 | 0.0 | 60 | 0.0 |
| sg13g2_sdfbbp_1 | SET_B | high | 10 | 6 | 21 | 37 | 5736.0 | True | 0.593 - 0.585 - | 0.94 | 53 | 3.217 | 824 | 1.0 |
| sg13g2_sdfrbpq_1 | CLK | above_high | 10 | 3 | 0 | 13 | 64.0 | True | - - |  | 12 | 0.0 | 30 | 0.0 |
| sg13g2_sdfrbpq_1 | CLK | below_low | 10 | 3 | 0 | 13 | 64.0 | True | - - |  | 12 | 0.0 | 30 | 0.0 |
| sg13g2_sdfrbpq_1 | CLK | high | 10 | 6 | 23 | 39 | 4096.0 | True | 0.593 0.595 | 0.87 | 53 | 3.304 | 691 | 0.925 |
| sg13g2_sdfrbpq_1 | CLK | low | 10 | 6 | 17 | 33 | 4096.0 | True | 0.604 0.606 | 0.88 | 49 | 3.982 | 650 | 0.734 |
| sg13g2_sdfrbpq_1 | D | above_high | 10 | 3 | 0 | 13 | 64.0 | True | - - |  | 12 | 0.0 | 30 | 0.0 |
| sg13g2_sdfrbpq_1 | D | below_low | 10 | 3 | 0 | 13 | 64.0 | True | - - |  | 12 | 0.0 | 30 | 0.0 |
| sg13g2_sdfrbpq_1 | D | high | 10 | 3 | 0 | 13 | 64.0 | True | - - |  | 12 | 0.0 | 30 | 0.0 |
| sg13g2_sdfrbpq_1 | D | low | 10 | 3 | 0 | 13 | 64.0 | True | - - |  | 12 | 0.0 | 30 | 0.0 |
| sg13g2_sdfrbpq_1 | RESET_B | above_high | 10 | 3 | 0 | 13 | 64.0 | True | - - - - |  | 12 | 0.0 | 60 | 0.0 |
| sg13g2_sdfrbpq_1 | RESET_B | high | 10 | 6 | 19 | 35 | 4096.0 | True | - 0.610 - 0.609 | 0.85 | 53 | 3.305 | 863 | 0.72 |
| sg13g2_sdfrbpq_1 | SCD | above_high | 10 | 3 | 0 | 13 | 64.0 | True | - - |  | 12 | 0.0 | 30 | 0.0 |
| sg13g2_sdfrbpq_1 | SCD | below_low | 10 | 3 | 0 | 13 | 64.0 | True | - - |  | 12 | 0.0 | 30 | 0.0 |
| sg13g2_sdfrbpq_1 | SCD | high | 10 | 3 | 0 | 13 | 64.0 | True | - - |  | 12 | 0.0 | 30 | 0.0 |
| sg13g2_sdfrbpq_1 | SCD | low | 10 | 3 | 0 | 13 | 64.0 | True | - - |  | 12 | 0.0 | 30 | 0.0 |
| sg13g2_sdfrbpq_1 | SCE | below_low | 10 | 3 | 0 | 13 | 64.0 | True | - - - - |  | 12 | 0.0 | 60 | 0.0 |
| sg13g2_sdfrbpq_1 | SCE | low | 10 | 3 | 0 | 13 | 64.0 | True | - - - - |  | 12 | 0.0 | 60 | 0.0 |

Where the curves are flat (the widest width any state of the cell needed to come within 1 mV of its static threshold): sg13g2_dfrbp_2 4096 ns, sg13g2_dlhq_1 4096 ns, sg13g2_dllrq_1 4096 ns, sg13g2_lgcp_1 4096 ns, sg13g2_sdfbbp_1 5736 ns, sg13g2_sdfrbpq_1 4096 ns.


## Screening rules against the true violations

Three rules of the DOMINO noise model paper, and wunoise's own noise tables as a fourth (`table_nm`: a shape is flagged when its height exceeds the table at its width, read linearly in log width as playback reads it), on the same evaluation shapes (docs/screening-rules.md). #viol = shapes a rule flags (x), true viol = shapes whose output switched (y), %con = 100(x-y)/y, missed = true violations the rule did not flag (for the tables: a place where the table is above the truth, i.e. unsafe). Where y = 0 %con is undefined (empty) and every flag is a false alarm.

### Per cell (Table 1 shape)

| cell | n_shapes | dc_nm #viol | dc_nm %con | dc_nm missed | dc_nm x where y=0 | dynamic_nm #viol | dynamic_nm %con | dynamic_nm missed | dynamic_nm x where y=0 | keeper_nm #viol | keeper_nm %con | keeper_nm missed | keeper_nm x where y=0 | table_nm #viol | table_nm %con | table_nm missed | table_nm x where y=0 | true viol |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sg13g2_dlhq_1 | 1600 | 1103 | 342.97 | 0 | 474 | 906 | 263.86 | 0 | 328 | 906 | 263.86 | 0 | 328 | 282 | 13.25 | 0 | 0 | 249 |
| sg13g2_dllrq_1 | 2400 | 1639 | 372.33 | 0 | 715 | 1163 | 235.16 | 0 | 348 | 1163 | 235.16 | 0 | 348 | 411 | 18.44 | 1 | 32 | 347 |
| sg13g2_dfrbp_2 | 4800 | 3255 | 377.97 | 0 | 1378 | 2222 | 226.28 | 0 | 603 | 2161 | 217.33 | 0 | 543 | 829 | 21.73 | 0 | 44 | 681 |
| sg13g2_sdfrbpq_1 | 8000 | 5072 | 604.44 | 0 | 3173 | 3609 | 401.25 | 0 | 1977 | 3598 | 399.72 | 0 | 1977 | 787 | 9.31 | 0 | 32 | 720 |
| sg13g2_sdfbbp_1 | 9600 | 6164 | 536.12 | 0 | 3656 | 4424 | 356.55 | 0 | 2260 | 4276 | 341.28 | 0 | 2112 | 1188 | 22.6 | 0 | 126 | 969 |
| sg13g2_lgcp_1 | 3200 | 2081 | 484.55 | 0 | 1154 | 1590 | 346.63 | 0 | 784 | 1544 | 333.71 | 0 | 738 | 418 | 17.42 | 0 | 37 | 356 |

The paper's Table 1 (DOMINO inverter, 180 nm, 4500 shapes per keeper size), for orientation only:

| keeper size | 0.1x | 0.2x | 0.3x | 0.4x | 0.5x | 0.6x |
|---|---|---|---|---|---|---|
| DC NM #viol | 4500 | 4500 | 4500 | 4500 | 4500 | 4500 |
| DC NM %con | 72.67 | 88.52 | 107.0 | 129.9 | 160.1 | 196.2 |
| Dynamic NM #viol | 3204 | 3168 | 3129 | 3098 | 3066 | 3031 |
| Dynamic NM %con | 22.94 | 32.72 | 43.93 | 58.30 | 77.23 | 99.54 |
| DOMINO NM #viol | 3092 | 2949 | 2804 | 2638 | 2464 | 2285 |
| DOMINO NM %con | 18.64 | 23.54 | 28.98 | 34.80 | 42.43 | 50.43 |
| true violations | 2606 | 2387 | 2174 | 1957 | 1730 | 1519 |

### sg13g2_dlhq_1

![rule errors](figures/rule_errors_sg13g2_dlhq_1.png)

| pin | state | dc_nm con_pct | dynamic_nm con_pct | keeper_nm con_pct | table_nm con_pct | dc_nm missed | dynamic_nm missed | keeper_nm missed | table_nm missed | dc_nm viol | dynamic_nm viol | keeper_nm viol | table_nm viol | true_viol |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| D | q0 |  |  |  |  | 0 | 0 | 0 | 0 | 228 | 162 | 162 | 0 | 0 |
| D | q1 |  |  |  |  | 0 | 0 | 0 | 0 | 246 | 166 | 166 | 0 | 0 |
| GATE | q0 | 190.7 | 163.0 | 163.0 | 30.6 | 0 | 0 | 0 | 0 | 314 | 284 | 284 | 141 | 108 |
| GATE | q1 | 123.4 | 108.5 | 108.5 | 0.0 | 0 | 0 | 0 | 0 | 315 | 294 | 294 | 141 | 141 |

Device sweeps (devices.csv):

| pin | state | attack_path | rule_node | reader | keeper | vth_v | gm_s | c_d_f | nm_inv_v | i_k_max_a | v_il_v | v_ih_v |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| D | q0 | D>Db>qint | Db | qint |  | 0.388 | 0.000464 | 3.85e-15 | 0.542 | 0.0 | 0.532 | 0.679 |
| D | q1 | D>Db>qint | Db | qint |  | 0.385 | 0.000386 | 3.77e-15 | 0.532 | 0.0 | 0.532 | 0.679 |
| GATE | q0 | GATE>GATE_B>qint | GATE_B | qint |  | 0.384 | 0.000634 | 5.72e-15 | 0.495 | 0.0 | 0.513 | 0.661 |
| GATE | q1 | GATE>GATE_B>qint | GATE_B | qint |  | 0.384 | 0.000634 | 5.29e-15 | 0.495 | 0.0 | 0.513 | 0.661 |

No rule missed a true violation of this cell.

### sg13g2_dllrq_1

![rule errors](figures/rule_errors_sg13g2_dllrq_1.png)

| pin | state | dc_nm con_pct | dynamic_nm con_pct | keeper_nm con_pct | table_nm con_pct | dc_nm missed | dynamic_nm missed | keeper_nm missed | table_nm missed | dc_nm viol | dynamic_nm viol | keeper_nm viol | table_nm viol | true_viol |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| D | q0 |  |  |  |  | 0 | 0 | 0 | 0 | 240 | 173 | 173 | 0 | 0 |
| D | q1 |  |  |  |  | 0 | 0 | 0 | 0 | 251 | 175 | 175 | 0 | 0 |
| GATE_N | q0 | 144.4 | 125.0 | 125.0 | 0.0 | 0 | 0 | 0 | 1 | 303 | 279 | 279 | 124 | 124 |
| GATE_N | q1 | 202.9 | 158.1 | 158.1 | 30.5 | 0 | 0 | 0 | 0 | 318 | 271 | 271 | 137 | 105 |
| RESET_B | q0 |  |  |  |  | 0 | 0 | 0 | 0 | 224 | 0 | 0 | 32 | 0 |
| RESET_B | q1 | 156.8 | 124.6 | 124.6 | 0.0 | 0 | 0 | 0 | 0 | 303 | 265 | 265 | 118 | 118 |

Device sweeps (devices.csv):

| pin | state | attack_path | rule_node | reader | keeper | vth_v | gm_s | c_d_f | nm_inv_v | i_k_max_a | v_il_v | v_ih_v |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| D | q0 | D>Db>qint | Db | qint |  | 0.388 | 0.000464 | 3.65e-15 | 0.532 | 0.0 | 0.532 | 0.679 |
| D | q1 | D>Db>qint | Db | qint |  | 0.385 | 0.000386 | 3.66e-15 | 0.543 | 0.0 | 0.532 | 0.679 |
| GATE_N | q0 | GATE_N>gnb>qint | gnb | qint |  | 0.385 | 0.000386 | 4.93e-15 | 0.472 | 0.0 | 0.513 | 0.661 |
| GATE_N | q1 | GATE_N>gnb>qint | gnb | qint |  | 0.385 | 0.000386 | 5.3e-15 | 0.472 | 0.0 | 0.513 | 0.661 |
| RESET_B | q0 | RESET_B>qint_b>qint |  |  |  |  |  |  |  |  | 0.539 | 0.675 |
| RESET_B | q1 | RESET_B>qint_b>qint | qint_b | qint |  | 0.383 | 0.000455 | 6.78e-15 | 0.518 | 0.0 | 0.539 | 0.675 |

wunoise's tables missed 1 flipping shapes: there the table was above the shape by at most 0.02 % (0.2 mV), within the axis's 1 % interpolation bound and the 1 mV bisection step where it is <= 1 %.

Missed true violations (1, all listed in missed.csv):

| pin | state | rule | n | width_ns_min | width_ns_max | height_v_min | height_v_max |
|---|---|---|---|---|---|---|---|
| GATE_N | q0 | table_nm | 1 | 0.267 | 0.267 | 1.0375 | 1.0375 |

### sg13g2_dfrbp_2

![rule errors](figures/rule_errors_sg13g2_dfrbp_2.png)

| pin | state | dc_nm con_pct | dynamic_nm con_pct | keeper_nm con_pct | table_nm con_pct | dc_nm missed | dynamic_nm missed | keeper_nm missed | table_nm missed | dc_nm viol | dynamic_nm viol | keeper_nm viol | table_nm viol | true_viol |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| CLK | q0_clk0 | 178.9 | 142.1 | 142.1 | 41.2 | 0 | 0 | 0 | 0 | 318 | 276 | 276 | 161 | 114 |
| CLK | q0_clk1 | 192.2 | 155.3 | 155.3 | 4.9 | 0 | 0 | 0 | 0 | 301 | 263 | 263 | 108 | 103 |
| CLK | q1_clk0 | 182.7 | 149.1 | 149.1 | 0.9 | 0 | 0 | 0 | 0 | 311 | 274 | 274 | 111 | 110 |
| CLK | q1_clk1 | 153.6 | 116.0 | 116.0 | 0.0 | 0 | 0 | 0 | 0 | 317 | 270 | 270 | 125 | 125 |
| D | q0_clk0 |  |  |  |  | 0 | 0 | 0 | 0 | 235 | 129 | 129 | 0 | 0 |
| D | q0_clk1 |  |  |  |  | 0 | 0 | 0 | 0 | 225 | 131 | 112 | 0 | 0 |
| D | q1_clk0 |  |  |  |  | 0 | 0 | 0 | 0 | 232 | 104 | 104 | 0 | 0 |
| D | q1_clk1 |  |  |  |  | 0 | 0 | 0 | 0 | 235 | 113 | 72 | 0 | 0 |
| RESET_B | q0_clk0 |  |  |  |  | 0 | 0 | 0 | 0 | 242 | 126 | 126 | 25 | 0 |
| RESET_B | q0_clk1 |  |  |  |  | 0 | 0 | 0 | 0 | 209 | 0 | 0 | 19 | 0 |
| RESET_B | q1_clk0 | 190.7 | 145.8 | 145.8 | 0.0 | 0 | 0 | 0 | 0 | 311 | 263 | 263 | 107 | 107 |
| RESET_B | q1_clk1 | 161.5 | 123.8 | 123.0 | 41.8 | 0 | 0 | 0 | 0 | 319 | 273 | 272 | 173 | 122 |

Device sweeps (devices.csv):

| pin | state | attack_path | rule_node | reader | keeper | vth_v | gm_s | c_d_f | nm_inv_v | i_k_max_a | v_il_v | v_ih_v |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| CLK | q0_clk0 | CLK>clkneg>net5 | clkneg | clkpos |  | 0.384 | 0.000634 | 7.51e-15 | 0.522 | 0.0 | 0.529 | 0.678 |
| CLK | q1_clk0 | CLK>clkneg>net5 | clkneg | clkpos |  | 0.384 | 0.000634 | 6.9e-15 | 0.522 | 0.0 | 0.529 | 0.678 |
| CLK | q0_clk1 | CLK>clkneg>net6 | clkneg | net6 |  | 0.383 | 0.000507 | 7.28e-15 | 0.508 | 0.0 | 0.529 | 0.678 |
| CLK | q1_clk1 | CLK>clkneg>net6 | clkneg | net6 |  | 0.383 | 0.000507 | 7.46e-15 | 0.508 | 0.0 | 0.529 | 0.678 |
| D | q0_clk0 | D>net6>net4>net5 | net6 | net4 |  | 0.392 | 0.000351 | 5.02e-15 | 0.529 | 0.0 | 0.515 | 0.659 |
| D | q1_clk0 | D>net6>net4>net5 | net6 | net4 |  | 0.393 | 0.000201 | 5.59e-15 | 0.523 | 0.0 | 0.515 | 0.659 |
| D | q0_clk1 | D>net6 | net6 | net4 | XP6+XP5 | 0.392 | 0.000351 | 4.74e-15 | 0.529 | 3.83e-05 | 0.515 | 0.659 |
| D | q1_clk1 | D>net6 | net6 | net4 | XN5+XN6+XN7 | 0.393 | 0.000201 | 5.19e-15 | 0.523 | 5.31e-05 | 0.515 | 0.659 |
| RESET_B | q0_clk0 | RESET_B>net2>net5 | net6 | net4 |  | 0.393 | 0.000402 | 5.59e-15 | 0.523 | 0.0 | 0.527 | 0.658 |
| RESET_B | q1_clk0 | RESET_B>net2>net5 | net2 | net5 |  | 0.393 | 0.000201 | 2.62e-15 | 0.518 | 0.0 | 0.527 | 0.658 |
| RESET_B | q0_clk1 | RESET_B>net6 |  |  |  |  |  |  |  |  | 0.527 | 0.658 |
| RESET_B | q1_clk1 | RESET_B>net6 | net2 | net5 |  | 0.393 | 0.000201 | 2.64e-15 | 0.518 | 0.0 | 0.527 | 0.658 |
| RESET_B | q1_clk1 | RESET_B>net6 | net6 | net4 | XN5+XN6+XN7 | 0.393 | 0.000402 | 5.19e-15 | 0.523 | 5.31e-05 | 0.527 | 0.658 |

No rule missed a true violation of this cell.

### sg13g2_sdfrbpq_1

![rule errors](figures/rule_errors_sg13g2_sdfrbpq_1.png)

| pin | state | dc_nm con_pct | dynamic_nm con_pct | keeper_nm con_pct | table_nm con_pct | dc_nm missed | dynamic_nm missed | keeper_nm missed | table_nm missed | dc_nm viol | dynamic_nm viol | keeper_nm viol | table_nm viol | true_viol |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| CLK | q0_clk0 | 167.2 | 133.6 | 133.6 | 16.4 | 0 | 0 | 0 | 0 | 326 | 285 | 285 | 142 | 122 |
| CLK | q0_clk1 | 146.9 | 107.0 | 107.0 | 7.8 | 0 | 0 | 0 | 0 | 316 | 265 | 265 | 138 | 128 |
| CLK | q1_clk0 | 138.3 | 109.0 | 109.0 | 0.8 | 0 | 0 | 0 | 0 | 317 | 278 | 278 | 134 | 133 |
| CLK | q1_clk1 | 173.5 | 135.0 | 135.0 | 0.0 | 0 | 0 | 0 | 0 | 320 | 275 | 275 | 117 | 117 |
| D | q0_clk0 |  |  |  |  | 0 | 0 | 0 | 0 | 232 | 149 | 149 | 0 | 0 |
| D | q0_clk1 |  |  |  |  | 0 | 0 | 0 | 0 | 225 | 155 | 155 | 0 | 0 |
| D | q1_clk0 |  |  |  |  | 0 | 0 | 0 | 0 | 220 | 131 | 131 | 0 | 0 |
| D | q1_clk1 |  |  |  |  | 0 | 0 | 0 | 0 | 229 | 141 | 141 | 0 | 0 |
| RESET_B | q0_clk0 |  |  |  |  | 0 | 0 | 0 | 0 | 225 | 143 | 143 | 14 | 0 |
| RESET_B | q0_clk1 |  |  |  |  | 0 | 0 | 0 | 0 | 223 | 0 | 0 | 18 | 0 |
| RESET_B | q1_clk0 | 195.3 | 145.3 | 145.3 | 3.8 | 0 | 0 | 0 | 0 | 313 | 260 | 260 | 110 | 106 |
| RESET_B | q1_clk1 | 169.3 | 136.0 | 126.3 | 0.0 | 0 | 0 | 0 | 0 | 307 | 269 | 258 | 114 | 114 |
| SCD | q0_clk0 |  |  |  |  | 0 | 0 | 0 | 0 | 235 | 170 | 170 | 0 | 0 |
| SCD | q0_clk1 |  |  |  |  | 0 | 0 | 0 | 0 | 234 | 170 | 170 | 0 | 0 |
| SCD | q1_clk0 |  |  |  |  | 0 | 0 | 0 | 0 | 224 | 139 | 139 | 0 | 0 |
| SCD | q1_clk1 |  |  |  |  | 0 | 0 | 0 | 0 | 227 | 123 | 123 | 0 | 0 |
| SCE | q0_clk0 |  |  |  |  | 0 | 0 | 0 | 0 | 222 | 158 | 158 | 0 | 0 |
| SCE | q0_clk1 |  |  |  |  | 0 | 0 | 0 | 0 | 230 | 175 | 175 | 0 | 0 |
| SCE | q1_clk0 |  |  |  |  | 0 | 0 | 0 | 0 | 220 | 155 | 155 | 0 | 0 |
| SCE | q1_clk1 |  |  |  |  | 0 | 0 | 0 | 0 | 227 | 168 | 168 | 0 | 0 |

Device sweeps (devices.csv):

| pin | state | attack_path | rule_node | reader | keeper | vth_v | gm_s | c_d_f | nm_inv_v | i_k_max_a | v_il_v | v_ih_v |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| CLK | q0_clk0 | CLK>clkneg>net5 | clkneg | clkpos |  | 0.384 | 0.000634 | 7.51e-15 | 0.522 | 0.0 | 0.529 | 0.678 |
| CLK | q1_clk0 | CLK>clkneg>net5 | clkneg | clkpos |  | 0.384 | 0.000634 | 6.9e-15 | 0.522 | 0.0 | 0.529 | 0.678 |
| CLK | q0_clk1 | CLK>clkneg>net6 | clkneg | net6 |  | 0.383 | 0.000507 | 7.28e-15 | 0.508 | 0.0 | 0.529 | 0.678 |
| CLK | q1_clk1 | CLK>clkneg>net6 | clkneg | net6 |  | 0.383 | 0.000507 | 7.46e-15 | 0.508 | 0.0 | 0.529 | 0.678 |
| D | q0_clk0 | D>Db>Dbb>net6>net4>net5 | Db | Dbb |  | 0.384 | 0.000634 | 6.56e-15 | 0.522 | 0.0 | 0.517 | 0.666 |
| D | q1_clk0 | D>Db>Dbb>net6>net4>net5 | Db | Dbb |  | 0.383 | 0.000455 | 6.5e-15 | 0.529 | 0.0 | 0.517 | 0.666 |
| D | q0_clk1 | D>Db>Dbb>net6 | Db | Dbb |  | 0.384 | 0.000634 | 6.56e-15 | 0.522 | 0.0 | 0.517 | 0.666 |
| D | q1_clk1 | D>Db>Dbb>net6 | Db | Dbb |  | 0.383 | 0.000455 | 6.5e-15 | 0.529 | 0.0 | 0.517 | 0.666 |
| RESET_B | q0_clk0 | RESET_B>net2>net5 | net6 | net4 |  | 0.393 | 0.000402 | 5.59e-15 | 0.523 | 0.0 | 0.527 | 0.658 |
| RESET_B | q1_clk0 | RESET_B>net2>net5 | net2 | net5 |  | 0.393 | 0.000201 | 5.37e-15 | 0.518 | 0.0 | 0.527 | 0.658 |
| RESET_B | q0_clk1 | RESET_B>net6 |  |  |  |  |  |  |  |  | 0.527 | 0.658 |
| RESET_B | q1_clk1 | RESET_B>net6 | net2 | net5 |  | 0.393 | 0.000201 | 5.4e-15 | 0.518 | 0.0 | 0.527 | 0.658 |
| RESET_B | q1_clk1 | RESET_B>net6 | net6 | net4 | XN11+XN12+XN13 | 0.393 | 0.000402 | 5.19e-15 | 0.523 | 5.31e-05 | 0.527 | 0.658 |
| SCD | q0_clk0 | SCD>Db>Dbb>net6>net4>net5 | Db | Dbb |  | 0.384 | 0.000634 | 6.56e-15 | 0.522 | 0.0 | 0.517 | 0.666 |
| SCD | q1_clk0 | SCD>Db>Dbb>net6>net4>net5 | Db | Dbb |  | 0.383 | 0.000455 | 6.5e-15 | 0.529 | 0.0 | 0.517 | 0.666 |
| SCD | q0_clk1 | SCD>Db>Dbb>net6 | Db | Dbb |  | 0.384 | 0.000634 | 6.56e-15 | 0.522 | 0.0 | 0.517 | 0.666 |
| SCD | q1_clk1 | SCD>Db>Dbb>net6 | Db | Dbb |  | 0.383 | 0.000455 | 6.5e-15 | 0.529 | 0.0 | 0.517 | 0.666 |
| SCE | q0_clk0 | SCE>Db>Dbb>net6>net4>net5 | Db | Dbb |  | 0.384 | 0.000634 | 6.56e-15 | 0.522 | 0.0 | 0.532 | 0.658 |
| SCE | q0_clk0 | SCE>Db>Dbb>net6>net4>net5 | SCEb | Db |  | 0.388 | 0.000464 | 3.85e-15 | 0.542 | 0.0 | 0.532 | 0.658 |
| SCE | q1_clk0 | SCE>Db>Dbb>net6>net4>net5 | SCEb | Db |  | 0.388 | 0.000464 | 3.79e-15 | 0.542 | 0.0 | 0.532 | 0.658 |
| SCE | q0_clk1 | SCE>Db>Dbb>net6 | Db | Dbb |  | 0.384 | 0.000634 | 6.56e-15 | 0.522 | 0.0 | 0.532 | 0.658 |
| SCE | q0_clk1 | SCE>Db>Dbb>net6 | SCEb | Db |  | 0.388 | 0.000464 | 3.85e-15 | 0.542 | 0.0 | 0.532 | 0.658 |
| SCE | q1_clk1 | SCE>Db>Dbb>net6 | SCEb | Db |  | 0.388 | 0.000464 | 3.79e-15 | 0.542 | 0.0 | 0.532 | 0.658 |

No rule missed a true violation of this cell.

### sg13g2_sdfbbp_1

![rule errors](figures/rule_errors_sg13g2_sdfbbp_1.png)

| pin | state | dc_nm con_pct | dynamic_nm con_pct | keeper_nm con_pct | table_nm con_pct | dc_nm missed | dynamic_nm missed | keeper_nm missed | table_nm missed | dc_nm viol | dynamic_nm viol | keeper_nm viol | table_nm viol | true_viol |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| CLK | q0_clk0 | 177.3 | 147.1 | 147.1 | 0.0 | 0 | 0 | 0 | 0 | 330 | 294 | 294 | 119 | 119 |
| CLK | q0_clk1 | 135.1 | 100.8 | 100.8 | 9.2 | 0 | 0 | 0 | 0 | 308 | 263 | 263 | 143 | 131 |
| CLK | q1_clk0 | 148.8 | 131.5 | 131.5 | 24.4 | 0 | 0 | 0 | 0 | 316 | 294 | 294 | 158 | 127 |
| CLK | q1_clk1 | 151.6 | 118.3 | 118.3 | 2.4 | 0 | 0 | 0 | 0 | 317 | 275 | 275 | 129 | 126 |
| D | q0_clk0 |  |  |  |  | 0 | 0 | 0 | 0 | 236 | 141 | 141 | 0 | 0 |
| D | q0_clk1 |  |  |  |  | 0 | 0 | 0 | 0 | 237 | 152 | 130 | 0 | 0 |
| D | q1_clk0 |  |  |  |  | 0 | 0 | 0 | 0 | 221 | 143 | 143 | 0 | 0 |
| D | q1_clk1 |  |  |  |  | 0 | 0 | 0 | 0 | 230 | 143 | 94 | 0 | 0 |
| RESET_B | q0_clk0 |  |  |  |  | 0 | 0 | 0 | 0 | 227 | 118 | 118 | 24 | 0 |
| RESET_B | q0_clk1 |  |  |  |  | 0 | 0 | 0 | 0 | 235 | 133 | 133 | 24 | 0 |
| RESET_B | q1_clk0 | 140.2 | 109.4 | 109.4 | 0.0 | 0 | 0 | 0 | 0 | 305 | 266 | 266 | 127 | 127 |
| RESET_B | q1_clk1 | 176.6 | 133.3 | 133.3 | 3.6 | 0 | 0 | 0 | 0 | 307 | 259 | 259 | 115 | 111 |
| SCD | q0_clk0 |  |  |  |  | 0 | 0 | 0 | 0 | 232 | 137 | 137 | 0 | 0 |
| SCD | q0_clk1 |  |  |  |  | 0 | 0 | 0 | 0 | 217 | 142 | 120 | 0 | 0 |
| SCD | q1_clk0 |  |  |  |  | 0 | 0 | 0 | 0 | 225 | 138 | 138 | 0 | 0 |
| SCD | q1_clk1 |  |  |  |  | 0 | 0 | 0 | 0 | 228 | 144 | 89 | 0 | 0 |
| SCE | q0_clk0 |  |  |  |  | 0 | 0 | 0 | 0 | 221 | 182 | 182 | 0 | 0 |
| SCE | q0_clk1 |  |  |  |  | 0 | 0 | 0 | 0 | 222 | 177 | 177 | 0 | 0 |
| SCE | q1_clk0 |  |  |  |  | 0 | 0 | 0 | 0 | 224 | 172 | 172 | 0 | 0 |
| SCE | q1_clk1 |  |  |  |  | 0 | 0 | 0 | 0 | 236 | 190 | 190 | 0 | 0 |
| SET_B | q0_clk0 | 211.0 | 148.0 | 148.0 | 43.0 | 0 | 0 | 0 | 0 | 311 | 248 | 248 | 143 | 100 |
| SET_B | q0_clk1 | 145.3 | 107.0 | 107.0 | 0.0 | 0 | 0 | 0 | 0 | 314 | 265 | 265 | 128 | 128 |
| SET_B | q1_clk0 |  |  |  |  | 0 | 0 | 0 | 0 | 246 | 148 | 148 | 40 | 0 |
| SET_B | q1_clk1 |  |  |  |  | 0 | 0 | 0 | 0 | 219 | 0 | 0 | 38 | 0 |

Device sweeps (devices.csv):

| pin | state | attack_path | rule_node | reader | keeper | vth_v | gm_s | c_d_f | nm_inv_v | i_k_max_a | v_il_v | v_ih_v |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| CLK | q0_clk0 | CLK>CLKb>DbbLatch2 | CLKb | DbbLatch2 |  | 0.384 | 0.000634 | 6.93e-15 | 0.507 | 0.0 | 0.529 | 0.678 |
| CLK | q1_clk0 | CLK>CLKb>DbbLatch2 | CLKb | DbbLatch2 |  | 0.384 | 0.000634 | 7.14e-15 | 0.507 | 0.0 | 0.529 | 0.678 |
| CLK | q0_clk1 | CLK>CLKb>DbbTG | CLKb | DbbTG |  | 0.383 | 0.000507 | 7.5e-15 | 0.508 | 0.0 | 0.529 | 0.678 |
| CLK | q1_clk1 | CLK>CLKb>DbbTG | CLKb | DbbTG |  | 0.383 | 0.000507 | 6.68e-15 | 0.508 | 0.0 | 0.529 | 0.678 |
| D | q0_clk0 | D>DbbTG>DbLatchM>DbbLatch2 | DbbTG | DbLatchM |  | 0.392 | 0.000351 | 5.46e-15 | 0.525 | 0.0 | 0.529 | 0.675 |
| D | q1_clk0 | D>DbbTG>DbLatchM>DbbLatch2 | DbbTG | DbLatchM |  | 0.387 | 0.000298 | 5.36e-15 | 0.528 | 0.0 | 0.529 | 0.675 |
| D | q0_clk1 | D>DbbTG | DbbTG | DbLatchM | XP13+XP12 | 0.392 | 0.000351 | 4.01e-15 | 0.525 | 3.83e-05 | 0.529 | 0.675 |
| D | q1_clk1 | D>DbbTG | DbbTG | DbLatchM | XN12+XN13 | 0.387 | 0.000298 | 4.16e-15 | 0.528 | 7.72e-05 | 0.529 | 0.675 |
| RESET_B | q0_clk0 | RESET_B>resetbb>DbLatchM>DbbLatch2 | resetbb | pre_q |  | 0.387 | 0.000298 | 5.67e-15 | 0.523 | 0.0 | 0.533 | 0.679 |
| RESET_B | q1_clk0 | RESET_B>resetbb>DbLatchM>DbbLatch2 | resetbb | pre_q |  | 0.387 | 0.000298 | 5.65e-15 | 0.523 | 0.0 | 0.533 | 0.679 |
| RESET_B | q0_clk1 | RESET_B>resetbb>DbLatchM>DbbTG | resetbb | pre_q |  | 0.387 | 0.000298 | 5.71e-15 | 0.523 | 0.0 | 0.533 | 0.679 |
| RESET_B | q1_clk1 | RESET_B>resetbb>DbLatchM>DbbTG | resetbb | pre_q |  | 0.387 | 0.000298 | 5.61e-15 | 0.523 | 0.0 | 0.533 | 0.679 |
| SCD | q0_clk0 | SCD>DbbTG>DbLatchM>DbbLatch2 | DbbTG | DbLatchM |  | 0.392 | 0.000351 | 5.49e-15 | 0.524 | 0.0 | 0.543 | 0.667 |
| SCD | q1_clk0 | SCD>DbbTG>DbLatchM>DbbLatch2 | DbbTG | DbLatchM |  | 0.387 | 0.000298 | 5.42e-15 | 0.527 | 0.0 | 0.543 | 0.667 |
| SCD | q0_clk1 | SCD>DbbTG | DbbTG | DbLatchM | XP13+XP12 | 0.392 | 0.000351 | 4.01e-15 | 0.525 | 3.83e-05 | 0.543 | 0.667 |
| SCD | q1_clk1 | SCD>DbbTG | DbbTG | DbLatchM | XN12+XN13 | 0.387 | 0.000298 | 4.16e-15 | 0.528 | 7.72e-05 | 0.543 | 0.667 |
| SCE | q0_clk0 | SCE>DbbTG>DbLatchM>DbbLatch2 | DbbTG | DbLatchM |  | 0.392 | 0.000351 | 5.46e-15 | 0.525 | 0.0 | 0.533 | 0.679 |
| SCE | q0_clk0 | SCE>DbbTG>DbLatchM>DbbLatch2 | SCEb | DbbTG |  | 0.392 | 0.000351 | 2.54e-15 | 0.529 | 0.0 | 0.533 | 0.679 |
| SCE | q1_clk0 | SCE>DbbTG>DbLatchM>DbbLatch2 | SCEb | DbbTG |  | 0.392 | 0.000351 | 2.56e-15 | 0.529 | 0.0 | 0.533 | 0.679 |
| SCE | q0_clk1 | SCE>DbbTG | DbbTG | DbLatchM | XP13+XP12 | 0.392 | 0.000351 | 4.01e-15 | 0.525 | 3.83e-05 | 0.533 | 0.679 |
| SCE | q0_clk1 | SCE>DbbTG | SCEb | DbbTG |  | 0.392 | 0.000351 | 2.54e-15 | 0.529 | 0.0 | 0.533 | 0.679 |
| SCE | q1_clk1 | SCE>DbbTG | SCEb | DbbTG |  | 0.392 | 0.000351 | 2.56e-15 | 0.529 | 0.0 | 0.533 | 0.679 |
| SET_B | q0_clk0 | SET_B>DbLatchM>DbbLatch2 | pre_q | DbbLatch2 |  | 0.383 | 0.000455 | 9.79e-15 | 0.518 | 0.0 | 0.548 | 0.683 |
| SET_B | q1_clk0 | SET_B>DbLatchM>DbbLatch2 | DbLatchM | DbbTG |  | 0.385 | 0.000386 | 6.17e-15 | 0.518 | 0.0 | 0.548 | 0.683 |
| SET_B | q0_clk1 | SET_B>DbLatchM>DbbTG | DbLatchM | DbbTG |  | 0.385 | 0.000386 | 6.12e-15 | 0.518 | 0.0 | 0.548 | 0.683 |
| SET_B | q0_clk1 | SET_B>DbLatchM>DbbTG | pre_q | DbbLatch2 |  | 0.383 | 0.000455 | 9.81e-15 | 0.518 | 0.0 | 0.548 | 0.683 |
| SET_B | q1_clk1 | SET_B>DbLatchM>DbbTG |  |  |  |  |  |  |  |  | 0.548 | 0.683 |

No rule missed a true violation of this cell.

### sg13g2_lgcp_1

![rule errors](figures/rule_errors_sg13g2_lgcp_1.png)

| pin | state | dc_nm con_pct | dynamic_nm con_pct | keeper_nm con_pct | table_nm con_pct | dc_nm missed | dynamic_nm missed | keeper_nm missed | table_nm missed | dc_nm viol | dynamic_nm viol | keeper_nm viol | table_nm viol | true_viol |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| CLK | en0_clk0 |  |  |  |  | 0 | 0 | 0 | 0 | 228 | 156 | 156 | 37 | 0 |
| CLK | en0_clk1 | 157.5 | 124.2 | 124.2 | 20.0 | 0 | 0 | 0 | 0 | 309 | 269 | 269 | 144 | 120 |
| CLK | en1_clk0 | 166.1 | 131.3 | 131.3 | 0.0 | 0 | 0 | 0 | 0 | 306 | 266 | 266 | 115 | 115 |
| CLK | en1_clk1 | 157.9 | 124.0 | 124.0 | 0.8 | 0 | 0 | 0 | 0 | 312 | 271 | 271 | 122 | 121 |
| GATE | en0_clk0 |  |  |  |  | 0 | 0 | 0 | 0 | 231 | 158 | 158 | 0 | 0 |
| GATE | en0_clk1 |  |  |  |  | 0 | 0 | 0 | 0 | 238 | 175 | 163 | 0 | 0 |
| GATE | en1_clk0 |  |  |  |  | 0 | 0 | 0 | 0 | 227 | 139 | 139 | 0 | 0 |
| GATE | en1_clk1 |  |  |  |  | 0 | 0 | 0 | 0 | 230 | 156 | 122 | 0 | 0 |

Device sweeps (devices.csv):

| pin | state | attack_path | rule_node | reader | keeper | vth_v | gm_s | c_d_f | nm_inv_v | i_k_max_a | v_il_v | v_ih_v |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| CLK | en0_clk0 |  | CLKB | CLKBB |  | 0.384 | 0.000634 | 5.02e-15 | 0.539 | 0.0 | 0.513 | 0.661 |
| CLK | en0_clk0 |  | net3 | GCLK |  | 0.386 | 0.000544 | 5.03e-15 | 0.522 | 0.0 | 0.513 | 0.661 |
| CLK | en1_clk0 |  | CLKB | CLKBB |  | 0.384 | 0.000634 | 5.52e-15 | 0.539 | 0.0 | 0.513 | 0.661 |
| CLK | en1_clk0 |  | net3 | GCLK |  | 0.386 | 0.000544 | 4.86e-15 | 0.522 | 0.0 | 0.513 | 0.661 |
| CLK | en0_clk1 | CLK>CLKB>net1 | CLKB | net1 |  | 0.385 | 0.000386 | 5.3e-15 | 0.472 | 0.0 | 0.539 | 0.673 |
| CLK | en1_clk1 | CLK>CLKB>net1 | CLKB | net1 |  | 0.385 | 0.000386 | 4.93e-15 | 0.472 | 0.0 | 0.539 | 0.673 |
| CLK | en1_clk1 | CLK>CLKB>net1 | net3 | GCLK |  | 0.385 | 0.000386 | 5.23e-15 | 0.529 | 0.0 | 0.539 | 0.673 |
| GATE | en0_clk0 |  | net1 | int_GATE |  | 0.386 | 0.000544 | 5.71e-15 | 0.522 | 0.0 | 0.543 | 0.668 |
| GATE | en1_clk0 |  | net1 | int_GATE |  | 0.383 | 0.000455 | 5.6e-15 | 0.529 | 0.0 | 0.543 | 0.668 |
| GATE | en0_clk1 | GATE>net1 | net1 | int_GATE | XP6+XP5 | 0.386 | 0.000544 | 5.15e-15 | 0.522 | 3.84e-05 | 0.543 | 0.668 |
| GATE | en1_clk1 | GATE>net1 | net1 | int_GATE | XN5+XN6 | 0.383 | 0.000455 | 5.31e-15 | 0.529 | 7.72e-05 | 0.543 | 0.668 |

No rule missed a true violation of this cell.


## Liberty and its checks

Libraries in `/work/runs28/typ/liberty`. Each check below ran on them in this study.

| check | verdict | problems |
|---|---|---|
| kit accuracy | FAILED | sg13g2_sdfrbpq_1 CLK->SCE setup_rising fall_constraint: median |error| 61.7 ps, 1.21 of its bound (max(25 % of the kit's value, 43.1 ps)) against the kit's table; sg13g2_sdfbbp_1 CLK->SCE hold_rising rise_constraint: median |error| 106.9 ps, 1.48 of its bound (max(25 % of the kit's value, 51.2 ps)) against the kit's table; sg13g2_lgcp_1 CLK->GATE hold_rising rise_constraint: median |error| 45.5 ps, 1.21 of its bound (max(25 % of the kit's value, 15.3 ps)) against the kit's table; sg13g2_lgcp_1 CLK->GATE hold_rising fall_constraint: median |error| 27.2 ps, 1.53 of its bound (max(25 % of the kit's value, 15.3 ps)) against the kit's table |
| check-liberty | ok |  |
| yosys+sta | ok |  |
| playback | ok |  |
| arc playback | FAILED | sg13g2_sdfbbp_1 SET_B->Q_N clear fall_transition at i5+0.3 j0+0.7: -6.67 % (limit 5 %); sg13g2_sdfrbpq_1 CLK->SCE hold_rising rise_constraint at i0+0.3 j0+0.7: +16.0 ps (limit 14 ps); sg13g2_sdfrbpq_1 CLK->RESET_B recovery_rising rise_constraint at i2+0.3 j0+0.7: +67.0 ps (limit 14 ps); sg13g2_sdfrbpq_1 CLK->RESET_B recovery_rising rise_constraint at i2+0.7 j2+0.3: +33.0 ps (limit 14 ps); sg13g2_sdfbbp_1 CLK->SET_B recovery_rising rise_constraint at i2+0.3 j0+0.7: +31.0 ps (limit 14 ps) |
| timed paths | ok |  |

timed paths:

- sg13g2_dlhq_1 GATE->Q, 4 sg13g2_inv_1, sg13g2_dlhq_1 D rise: OpenSTA 0.2882 ns, ngspice 0.2872 ns (2 cycles), +0.35 %
- sg13g2_dlhq_1 GATE->Q, 4 sg13g2_inv_1, sg13g2_dlhq_1 D fall: OpenSTA 0.2932 ns, ngspice 0.2930 ns (1 cycle), +0.09 %
- sg13g2_dfrbp_2 CLK->Q, 4 sg13g2_inv_1, sg13g2_dfrbp_2 D rise: OpenSTA 0.3603 ns, ngspice 0.3598 ns (2 cycles), +0.13 %
- sg13g2_dfrbp_2 CLK->Q, 4 sg13g2_inv_1, sg13g2_dfrbp_2 D fall: OpenSTA 0.3274 ns, ngspice 0.3272 ns (1 cycle), +0.08 %
- worst |error| 0.35 % (sg13g2_dlhq_1 GATE->Q, 4 sg13g2_inv_1, sg13g2_dlhq_1 D rise) of 4 path edges

### Every table against the kit's tables

Median over each table's points of |ours - kit| / allowed; allowed = 25 % of the kit's value (constraints: or the floor, that bound times the cell's smallest clock-to-output delay in the kit's tables, whichever is larger). A table whose median exceeds 1 misses (timing/accuracy.py).

| cell | tables | n | worst table | its median |err| | of its bound | misses |
|---|---|---|---|---|---|---|
| sg13g2_dlhq_1 | constraint | 4 | GATE->D setup_falling rise_constraint | 12.2 ps | 0.2 | 0 |
| sg13g2_dlhq_1 | delay/transition | 8 | D->Q combinational cell_fall | 3.8 % | 0.15 | 0 |
| sg13g2_dllrq_1 | constraint | 6 | GATE_N->RESET_B recovery_rising rise_constraint | 18.0 ps | 0.46 | 0 |
| sg13g2_dllrq_1 | delay/transition | 12 | GATE_N->Q falling_edge cell_rise | 3.2 % | 0.13 | 0 |
| sg13g2_dfrbp_2 | constraint | 6 | CLK->D hold_rising fall_constraint | 10.6 ps | 0.25 | 0 |
| sg13g2_dfrbp_2 | delay/transition | 12 | CLK->Q_N rising_edge cell_fall | 4.2 % | 0.17 | 0 |
| sg13g2_sdfrbpq_1 | constraint | 14 | CLK->SCE setup_rising fall_constraint | 61.7 ps | 1.21 | 1 |
| sg13g2_sdfrbpq_1 | delay/transition | 14 | CLK->Q rising_edge when SCE cell_fall | 3.5 % | 0.14 | 0 |
| sg13g2_sdfbbp_1 | constraint | 16 | CLK->SCE hold_rising rise_constraint | 106.9 ps | 1.48 | 1 |
| sg13g2_sdfbbp_1 | delay/transition | 24 | CLK->Q_N rising_edge when SCE cell_fall | 5.5 % | 0.22 | 0 |
| sg13g2_lgcp_1 | constraint | 4 | CLK->GATE hold_rising fall_constraint | 27.2 ps | 1.53 | 2 |
| sg13g2_lgcp_1 | delay/transition | 4 | CLK->GCLK combinational cell_rise | 1.4 % | 0.06 | 0 |

Left out of the library (until it passes; listed in UNMET.md):

- sg13g2_sdfrbpq_1 (CLK->SCE setup_rising fall_constraint): sg13g2_sdfrbpq_1 CLK->SCE setup_rising fall_constraint: median |error| 61.7 ps, 1.21 of its bound (max(25 % of the kit's value, 43.1 ps)) against the kit's table
- sg13g2_sdfbbp_1 (CLK->SCE hold_rising rise_constraint): sg13g2_sdfbbp_1 CLK->SCE hold_rising rise_constraint: median |error| 106.9 ps, 1.48 of its bound (max(25 % of the kit's value, 51.2 ps)) against the kit's table
- sg13g2_lgcp_1 (the cell): sg13g2_lgcp_1 CLK->GATE hold_rising rise_constraint: median |error| 45.5 ps, 1.21 of its bound (max(25 % of the kit's value, 15.3 ps)) against the kit's table; it leaves CLK->GATE hold_rising without a table
- sg13g2_lgcp_1 (the cell): sg13g2_lgcp_1 CLK->GATE hold_rising fall_constraint: median |error| 27.2 ps, 1.53 of its bound (max(25 % of the kit's value, 15.3 ps)) against the kit's table; it leaves CLK->GATE hold_rising without a table
- sg13g2_sdfbbp_1 (the cell): arc playback: sg13g2_sdfbbp_1 SET_B->Q_N clear fall_transition at i5+0.3 j0+0.7: -6.67 % (limit 5 %)
- sg13g2_sdfbbp_1 (the cell): arc playback: sg13g2_sdfbbp_1 CLK->SET_B recovery_rising rise_constraint at i2+0.3 j0+0.7: +31.0 ps (limit 14 ps)
- sg13g2_sdfbbp_1 (the cell): arc playback: sg13g2_sdfbbp_1 CLK->SET_B recovery_rising rise_constraint at i2+0.7 j2+0.3: +18.0 ps (limit 14 ps)
- sg13g2_sdfrbpq_1 (the cell): arc playback: sg13g2_sdfrbpq_1 CLK->SCE hold_rising rise_constraint at i0+0.3 j0+0.7: +16.0 ps (limit 14 ps)
- sg13g2_sdfrbpq_1 (the cell): arc playback: sg13g2_sdfrbpq_1 CLK->RESET_B recovery_rising rise_constraint at i2+0.3 j0+0.7: +67.0 ps (limit 14 ps)
- sg13g2_sdfrbpq_1 (the cell): arc playback: sg13g2_sdfrbpq_1 CLK->RESET_B recovery_rising rise_constraint at i2+0.7 j2+0.3: +33.0 ps (limit 14 ps)


### Timing tables played back off the grid

Each delay arc re-simulated and each constraint table bisected at points off the grid in both axes (first, last and middle intervals, fractions 0.3 and 0.7) and compared with the table's bilinear interpolation; the timing_sense checked against the simulated output move.

| cell | arc | points | worst |err| % | worst |err| ps |
|---|---|---|---|---|
| sg13g2_dfrbp_2 | CLK->D hold_rising | 5 |  | 13.0 |
| sg13g2_dfrbp_2 | CLK->D setup_rising | 5 |  | 9.0 |
| sg13g2_dfrbp_2 | CLK->Q rising_edge | 5 | 1.54 |  |
| sg13g2_dfrbp_2 | CLK->Q_N rising_edge | 5 | 3.61 |  |
| sg13g2_dfrbp_2 | CLK->RESET_B recovery_rising | 5 |  | 8.0 |
| sg13g2_dfrbp_2 | CLK->RESET_B removal_rising | 5 |  | 7.0 |
| sg13g2_dfrbp_2 | RESET_B->Q clear | 5 | 1.4 |  |
| sg13g2_dfrbp_2 | RESET_B->Q_N preset | 5 | 2.98 |  |
| sg13g2_dlhq_1 | D->Q combinational | 5 | 1.43 |  |
| sg13g2_dlhq_1 | GATE->D hold_falling | 5 |  | 13.0 |
| sg13g2_dlhq_1 | GATE->D setup_falling | 5 |  | 12.0 |
| sg13g2_dlhq_1 | GATE->Q rising_edge | 5 | 1.47 |  |
| sg13g2_dllrq_1 | D->Q combinational | 5 | 1.46 |  |
| sg13g2_dllrq_1 | GATE_N->D hold_rising | 5 |  | 14.0 |
| sg13g2_dllrq_1 | GATE_N->D setup_rising | 5 |  | 11.0 |
| sg13g2_dllrq_1 | GATE_N->Q falling_edge | 5 | 1.44 |  |
| sg13g2_dllrq_1 | GATE_N->RESET_B recovery_rising | 5 |  | 11.0 |
| sg13g2_dllrq_1 | GATE_N->RESET_B removal_rising | 5 |  | 11.0 |
| sg13g2_dllrq_1 | RESET_B->Q clear | 5 | 4.81 |  |
| sg13g2_dllrq_1 | RESET_B->Q preset | 5 | 3.43 |  |
| sg13g2_sdfbbp_1 | CLK->D hold_rising | 5 |  | 9.0 |
| sg13g2_sdfbbp_1 | CLK->D setup_rising | 5 |  | 8.5 |
| sg13g2_sdfbbp_1 | CLK->Q rising_edge | 5 | 1.7 |  |
| sg13g2_sdfbbp_1 | CLK->Q rising_edge when SCE | 5 | 1.7 |  |
| sg13g2_sdfbbp_1 | CLK->Q_N rising_edge | 5 | 3.13 |  |
| sg13g2_sdfbbp_1 | CLK->Q_N rising_edge when SCE | 5 | 3.13 |  |
| sg13g2_sdfbbp_1 | CLK->RESET_B recovery_rising | 5 |  | 10.0 |
| sg13g2_sdfbbp_1 | CLK->RESET_B removal_rising | 5 |  | 10.5 |
| sg13g2_sdfbbp_1 | CLK->SCD hold_rising | 5 |  | 6.0 |
| sg13g2_sdfbbp_1 | CLK->SCD setup_rising | 5 |  | 8.0 |
| sg13g2_sdfbbp_1 | CLK->SCE hold_rising | 5 |  | 5.0 |
| sg13g2_sdfbbp_1 | CLK->SCE setup_rising | 5 |  | 11.0 |
| sg13g2_sdfbbp_1 | CLK->SET_B recovery_rising | 5 |  | 31.0 |
| sg13g2_sdfbbp_1 | CLK->SET_B removal_rising | 5 |  | 12.0 |
| sg13g2_sdfbbp_1 | RESET_B->Q clear | 5 | 1.4 |  |
| sg13g2_sdfbbp_1 | RESET_B->Q_N preset | 5 | 2.13 |  |
| sg13g2_sdfbbp_1 | SET_B->Q preset | 5 | 2.66 |  |
| sg13g2_sdfbbp_1 | SET_B->Q_N clear | 5 | 6.67 |  |
| sg13g2_sdfrbpq_1 | CLK->D hold_rising | 5 |  | 11.0 |
| sg13g2_sdfrbpq_1 | CLK->D setup_rising | 5 |  | 11.0 |
| sg13g2_sdfrbpq_1 | CLK->Q rising_edge | 5 | 1.74 |  |
| sg13g2_sdfrbpq_1 | CLK->Q rising_edge when !SCE | 5 | 1.74 |  |
| sg13g2_sdfrbpq_1 | CLK->Q rising_edge when SCE | 5 | 1.74 |  |
| sg13g2_sdfrbpq_1 | CLK->RESET_B recovery_rising | 5 |  | 67.0 |
| sg13g2_sdfrbpq_1 | CLK->RESET_B removal_rising | 5 |  | 7.0 |
| sg13g2_sdfrbpq_1 | CLK->SCD hold_rising | 5 |  | 11.0 |
| sg13g2_sdfrbpq_1 | CLK->SCD setup_rising | 5 |  | 11.0 |
| sg13g2_sdfrbpq_1 | CLK->SCE hold_rising | 5 |  | 16.0 |
| sg13g2_sdfrbpq_1 | CLK->SCE setup_rising | 5 |  | 14.0 |
| sg13g2_sdfrbpq_1 | RESET_B->Q clear | 5 | 4.3 |  |

### Playback of wunoise_sg13g2_typ.lib in ngspice

Each held state bisected directly (1 mV) at widths off the table grid (geometric midpoints and seeded random widths); the table read back with liberty-parser and interpolated linearly in log(width). err = 100 (table - direct) / direct against the lowest direct height over the states that share the table (an immune direct result counts as the ceiling: the rail, VDD, or for above_high/below_low the clamp limit). Tolerance 2 %.

| cell | points (governing) | both immune | flips | table rail, flips | table finite, immune | worst abs err % | median abs err % (flips) |
|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_2 | 546 (221) | 126 | 95 | 0 | 0 | 0.18 | 0.10 |
| sg13g2_dlhq_1 | 168 (114) | 81 | 32 | 0 | 1 | 0.17 | 0.09 |
| sg13g2_dllrq_1 | 276 (168) | 104 | 64 | 0 | 0 | 0.83 | 0.10 |
| sg13g2_sdfbbp_1 | 1016 (369) | 236 | 131 | 0 | 2 | 0.71 | 0.09 |
| sg13g2_sdfrbpq_1 | 780 (308) | 216 | 91 | 0 | 1 | 0.99 | 0.10 |

Histogram of err % over the governing points (counts):

| cell | -inf..-5 | -5..-3 | -3..-2 | -2..-1 | -1..-0.5 | -0.5..0.5 | 0.5..1 | 1..2 | 2..3 | 3..5 | 5..inf |
|---|---|---|---|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_2 | 0 | 0 | 0 | 0 | 0 | 221 | 0 | 0 | 0 | 0 | 0 |
| sg13g2_dlhq_1 | 0 | 0 | 0 | 0 | 0 | 114 | 0 | 0 | 0 | 0 | 0 |
| sg13g2_dllrq_1 | 0 | 0 | 0 | 0 | 1 | 167 | 0 | 0 | 0 | 0 | 0 |
| sg13g2_sdfbbp_1 | 0 | 0 | 0 | 0 | 1 | 368 | 0 | 0 | 0 | 0 | 0 |
| sg13g2_sdfrbpq_1 | 0 | 0 | 0 | 0 | 2 | 306 | 0 | 0 | 0 | 0 | 0 |

Points where the table and the direct result disagree on immunity:

| cell | pin | state | width_ns | table_v | direct_v | err % |
|---|---|---|---|---|---|---|
| sg13g2_dlhq_1 | GATE | q0 | 0.1174 | 1.1985 | immune | -0.12 |
| sg13g2_sdfrbpq_1 | CLK | q0_clk1 | 0.2296 | 1.1882 | immune | -0.99 |
| sg13g2_sdfbbp_1 | CLK | q0_clk1 | 0.2194 | 1.1915 | immune | -0.71 |
| sg13g2_sdfbbp_1 | RESET_B | q0_clk0 | 0.279 | 1.1969 | immune | -0.26 |


### Clock-to-output tables against the kit's shipped tables (sg13g2_stdcell_typ_1p20V_25C)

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



## Profile

Per stage: ngspice runs (cache hits apart), their analysis time, the stage's wall time and `ratio` = wall / (analysis / jobs) (1.0: every worker in ngspice all the stage long). Analysis in all: 4459 s, 37.2 min on 2 fully used workers.

| stage | runs | hits | analysis_s | wall_s | jobs | ratio |
|---|---|---|---|---|---|---|
| width grids | 0 | 6 | 0.0 | 0.3 | 2 |  |
| noise tables | 0 | 24846 | 0.0 | 60.9 | 2 |  |
| evaluation shapes | 0 | 30196 | 0.0 | 56.2 | 2 |  |
| device sweeps | 0 | 464 | 0.0 | 2.5 | 2 |  |
| timing | 0 | 10199 | 0.0 | 14.2 | 2 |  |
| playback | 7068 | 9620 | 3515.1 | 2014.9 | 2 | 1.15 |
| arc playback | 1772 | 260 | 943.6 | 572.9 | 2 | 1.21 |
| timed paths | 0 | 2 | 0.0 | 0.3 | 2 |  |

Glitch decks per width decade (the base width of the triangle):

| stage | width_decade | runs | hits | analysis_s |
|---|---|---|---|---|
| noise tables | 1-10 ns | 0 | 5391 | 0.0 |
| noise tables | 0.1-1 ns | 0 | 6355 | 0.0 |
| noise tables | 0.01-0.1 ns | 0 | 1334 | 0.0 |
| noise tables | 10-100 ns | 0 | 2736 | 0.0 |
| noise tables | 100-1000 ns | 0 | 679 | 0.0 |
| noise tables | 1000-10000 ns | 0 | 557 | 0.0 |
| evaluation shapes | 0.01-0.1 ns | 0 | 11652 | 0.0 |
| evaluation shapes | 0.1-1 ns | 0 | 17063 | 0.0 |
| evaluation shapes | 1-10 ns | 0 | 889 | 0.0 |
| playback | 0.01-0.1 ns | 0 | 613 | 0.0 |
| playback | 0.1-1 ns | 3756 | 929 | 931.7 |
| playback | 1-10 ns | 2005 | 1537 | 620.0 |
| playback | 10-100 ns | 654 | 1141 | 239.89999999999998 |
| playback | 100-1000 ns | 415 | 412 | 496.0 |
| playback | 1000-10000 ns | 238 | 222 | 1227.6 |

