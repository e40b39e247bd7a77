## Ring-oscillator periods: OpenSTA on our Liberty against ngspice

Prediction: `wunoise/tools/tcl/ring_period.tcl`, the sum of report_dcalc arc delays around the loop at loop-consistent slews (our Liberty of the keeper point plus our own sg13g2_inv_1). Truth: ngspice on the closed ring at transistor level, mean period after 3 start-up periods (a 2 ps step gives ring periods within 0.05 % of a 0.5 ps step (ring_dlhq, ring_lgcp, measured)). err = (OpenSTA - ngspice) / ngspice.

Worst |err| 2.51 % (ring_lgcp, w0p5_l1); bound 10 %: met.

Error per ring and keeper point (%):

| ring | w0p5_l1 | w1_l1 | w1_l1p5 | w1_l2 | w2_l1 | w3_l1 |
|---|---|---|---|---|---|---|
| ring_dlhq | 0.02 | 0.04 | 0.0 | -0.04 | 0.03 | 0.02 |
| ring_dllrq | -0.23 | -0.22 | -0.27 | -0.32 | -0.2 | -0.2 |
| ring_lgcp | -2.51 | -2.48 | -2.47 | -2.46 | -2.43 | -2.37 |
| ring_mixed | -0.6 | -0.59 | -0.62 | -0.66 | -0.59 | -0.6 |

| ring | keeper | keeper_scale_w | keeper_scale_l | stages | sta_period_ns | spice_period_ns | err_pct | spice_period_spread_pct | sta_iterations |
|---|---|---|---|---|---|---|---|---|---|
| ring_dlhq | w0p5_l1 | 0.5 | 1.0 | 4 | 0.97994 | 0.97971 | 0.023 | 0.0071 | 2 |
| ring_dllrq | w0p5_l1 | 0.5 | 1.0 | 4 | 1.05829 | 1.06069 | -0.226 | 0.0057 | 2 |
| ring_lgcp | w0p5_l1 | 0.5 | 1.0 | 4 | 0.32089 | 0.32916 | -2.513 | 0.0061 | 2 |
| ring_mixed | w0p5_l1 | 0.5 | 1.0 | 4 | 0.83684 | 0.8419 | -0.602 | 0.0036 | 2 |
| ring_dlhq | w1_l1 | 1.0 | 1.0 | 4 | 1.01713 | 1.01672 | 0.04 | 0.0128 | 2 |
| ring_dllrq | w1_l1 | 1.0 | 1.0 | 4 | 1.10162 | 1.10407 | -0.222 | 0.0091 | 2 |
| ring_lgcp | w1_l1 | 1.0 | 1.0 | 4 | 0.32097 | 0.32914 | -2.484 | 0.0061 | 2 |
| ring_mixed | w1_l1 | 1.0 | 1.0 | 4 | 0.86178 | 0.86685 | -0.586 | 0.0092 | 2 |
| ring_dlhq | w2_l1 | 2.0 | 1.0 | 4 | 1.09058 | 1.09025 | 0.03 | 0.0092 | 2 |
| ring_dllrq | w2_l1 | 2.0 | 1.0 | 4 | 1.18779 | 1.19023 | -0.205 | 0.0084 | 2 |
| ring_lgcp | w2_l1 | 2.0 | 1.0 | 4 | 0.32112 | 0.32912 | -2.43 | 0.0091 | 2 |
| ring_mixed | w2_l1 | 2.0 | 1.0 | 4 | 0.91107 | 0.91648 | -0.591 | 0.0022 | 2 |
| ring_dlhq | w3_l1 | 3.0 | 1.0 | 4 | 1.16321 | 1.16302 | 0.016 | 0.0086 | 2 |
| ring_dllrq | w3_l1 | 3.0 | 1.0 | 4 | 1.27296 | 1.27546 | -0.196 | 0.0078 | 2 |
| ring_lgcp | w3_l1 | 3.0 | 1.0 | 4 | 0.32127 | 0.32907 | -2.37 | 0.0061 | 2 |
| ring_mixed | w3_l1 | 3.0 | 1.0 | 4 | 0.95984 | 0.96563 | -0.599 | 0.0104 | 2 |
| ring_dlhq | w1_l1p5 | 1.0 | 1.5 | 4 | 1.03122 | 1.03117 | 0.005 | 0.0097 | 2 |
| ring_dllrq | w1_l1p5 | 1.0 | 1.5 | 4 | 1.11951 | 1.12251 | -0.267 | 0.0125 | 2 |
| ring_lgcp | w1_l1p5 | 1.0 | 1.5 | 4 | 0.32094 | 0.32908 | -2.473 | 0.0122 | 2 |
| ring_mixed | w1_l1p5 | 1.0 | 1.5 | 4 | 0.87123 | 0.87667 | -0.62 | 0.0137 | 2 |
| ring_dlhq | w1_l2 | 1.0 | 2.0 | 4 | 1.04439 | 1.0448 | -0.039 | 0.0029 | 2 |
| ring_dllrq | w1_l2 | 1.0 | 2.0 | 4 | 1.13637 | 1.14 | -0.319 | 0.0009 | 2 |
| ring_lgcp | w1_l2 | 1.0 | 2.0 | 4 | 0.3209 | 0.32901 | -2.464 | 0.0122 | 2 |
| ring_mixed | w1_l2 | 1.0 | 2.0 | 4 | 0.88009 | 0.88598 | -0.665 | 0.0045 | 2 |

Per stage (delay in ns; a stage's rise and fall input):

| ring | keeper | inst | in_dir | out_dir | in_slew_ns | delay_ns_sta | delay_ns_spice | err_pct |
|---|---|---|---|---|---|---|---|---|
| ring_dlhq | w0p5_l1 | u_l1 | rise | rise | 0.0188 | 0.1653 | 0.1656 | -0.2107 |
| ring_dlhq | w0p5_l1 | u_l1 | fall | fall | 0.0151 | 0.1411 | 0.1427 | -1.141 |
| ring_dlhq | w0p5_l1 | u_l2 | rise | rise | 0.0228 | 0.1669 | 0.166 | 0.5313 |
| ring_dlhq | w0p5_l1 | u_l2 | fall | fall | 0.019 | 0.1426 | 0.1429 | -0.2218 |
| ring_dlhq | w0p5_l1 | u_l3 | rise | rise | 0.0228 | 0.1696 | 0.1681 | 0.8855 |
| ring_dlhq | w0p5_l1 | u_l3 | fall | fall | 0.019 | 0.1449 | 0.1449 | -0.0069 |
| ring_dlhq | w0p5_l1 | u_inv | rise | fall | 0.0264 | 0.0243 | 0.025 | -2.9165 |
| ring_dlhq | w0p5_l1 | u_inv | fall | rise | 0.0217 | 0.0253 | 0.0244 | 3.6431 |
| ring_dllrq | w0p5_l1 | u_l1 | rise | rise | 0.0191 | 0.1777 | 0.1785 | -0.4337 |
| ring_dllrq | w0p5_l1 | u_l1 | fall | fall | 0.0158 | 0.1531 | 0.1548 | -1.0848 |
| ring_dllrq | w0p5_l1 | u_l2 | rise | rise | 0.0266 | 0.1807 | 0.1804 | 0.1591 |
| ring_dllrq | w0p5_l1 | u_l2 | fall | fall | 0.0203 | 0.1549 | 0.1553 | -0.2871 |
| ring_dllrq | w0p5_l1 | u_l3 | rise | rise | 0.0266 | 0.1837 | 0.1831 | 0.3354 |
| ring_dllrq | w0p5_l1 | u_l3 | fall | fall | 0.0203 | 0.1573 | 0.1574 | -0.1061 |
| ring_dllrq | w0p5_l1 | u_inv | rise | fall | 0.0302 | 0.0253 | 0.0264 | -3.9826 |
| ring_dllrq | w0p5_l1 | u_inv | fall | rise | 0.023 | 0.0256 | 0.0248 | 3.3007 |
| ring_lgcp | w0p5_l1 | u_cg | rise | rise | 0.0287 | 0.0838 | 0.0859 | -2.512 |
| ring_lgcp | w0p5_l1 | u_cg | fall | fall | 0.022 | 0.0683 | 0.0721 | -5.1583 |
| ring_lgcp | w0p5_l1 | u_i1 | rise | fall | 0.0291 | 0.0272 | 0.0282 | -3.5037 |
| ring_lgcp | w0p5_l1 | u_i1 | fall | rise | 0.0231 | 0.0284 | 0.0271 | 4.5386 |
| ring_lgcp | w0p5_l1 | u_i2 | rise | fall | 0.0228 | 0.0254 | 0.0267 | -4.7703 |
| ring_lgcp | w0p5_l1 | u_i2 | fall | rise | 0.0183 | 0.027 | 0.0265 | 2.0649 |
| ring_lgcp | w0p5_l1 | u_i3 | rise | fall | 0.0219 | 0.029 | 0.0314 | -7.5583 |
| ring_lgcp | w0p5_l1 | u_i3 | fall | rise | 0.0172 | 0.0317 | 0.0312 | 1.4728 |
| ring_mixed | w0p5_l1 | u_l1 | rise | rise | 0.0188 | 0.1732 | 0.1731 | 0.0624 |
| ring_mixed | w0p5_l1 | u_l1 | fall | fall | 0.0151 | 0.1475 | 0.1498 | -1.535 |
| ring_mixed | w0p5_l1 | u_cg | rise | rise | 0.0332 | 0.0825 | 0.0841 | -1.9371 |
| ring_mixed | w0p5_l1 | u_cg | fall | fall | 0.0266 | 0.0679 | 0.0703 | -3.4299 |
| ring_mixed | w0p5_l1 | u_l2 | rise | rise | 0.0255 | 0.1707 | 0.1697 | 0.6271 |
| ring_mixed | w0p5_l1 | u_l2 | fall | fall | 0.0204 | 0.1455 | 0.1455 | -0.0454 |
| ring_mixed | w0p5_l1 | u_inv | rise | fall | 0.0264 | 0.0243 | 0.025 | -2.897 |
| ring_mixed | w0p5_l1 | u_inv | fall | rise | 0.0217 | 0.0253 | 0.0244 | 3.6601 |
| ring_dlhq | w1_l1 | u_l1 | rise | rise | 0.0189 | 0.1718 | 0.1721 | -0.1888 |
| ring_dlhq | w1_l1 | u_l1 | fall | fall | 0.0152 | 0.1466 | 0.1482 | -1.1192 |
| ring_dlhq | w1_l1 | u_l2 | rise | rise | 0.0233 | 0.1736 | 0.1726 | 0.5753 |
| ring_dlhq | w1_l1 | u_l2 | fall | fall | 0.0196 | 0.1483 | 0.1487 | -0.2341 |
| ring_dlhq | w1_l1 | u_l3 | rise | rise | 0.0233 | 0.1764 | 0.1748 | 0.8791 |
| ring_dlhq | w1_l1 | u_l3 | fall | fall | 0.0196 | 0.1506 | 0.1507 | -0.0119 |
| ring_dlhq | w1_l1 | u_inv | rise | fall | 0.0269 | 0.0244 | 0.0251 | -2.6296 |
| ring_dlhq | w1_l1 | u_inv | fall | rise | 0.0222 | 0.0254 | 0.0245 | 3.6181 |
| ring_dllrq | w1_l1 | u_l1 | rise | rise | 0.0192 | 0.1856 | 0.1863 | -0.387 |
| ring_dllrq | w1_l1 | u_l1 | fall | fall | 0.0159 | 0.1593 | 0.161 | -1.0789 |
| ring_dllrq | w1_l1 | u_l2 | rise | rise | 0.0273 | 0.1889 | 0.1885 | 0.2011 |
| ring_dllrq | w1_l1 | u_l2 | fall | fall | 0.0208 | 0.1612 | 0.1617 | -0.3018 |
| ring_dllrq | w1_l1 | u_l3 | rise | rise | 0.0273 | 0.1918 | 0.1912 | 0.3295 |
| ring_dllrq | w1_l1 | u_l3 | fall | fall | 0.0208 | 0.1636 | 0.1639 | -0.1696 |
| ring_dllrq | w1_l1 | u_inv | rise | fall | 0.0309 | 0.0255 | 0.0265 | -3.8115 |
| ring_dllrq | w1_l1 | u_inv | fall | rise | 0.0235 | 0.0258 | 0.025 | 3.0961 |
| ring_lgcp | w1_l1 | u_cg | rise | rise | 0.0287 | 0.0839 | 0.086 | -2.4472 |
| ring_lgcp | w1_l1 | u_cg | fall | fall | 0.022 | 0.0683 | 0.072 | -5.1072 |
| ring_lgcp | w1_l1 | u_i1 | rise | fall | 0.0291 | 0.0272 | 0.0282 | -3.4732 |
| ring_lgcp | w1_l1 | u_i1 | fall | rise | 0.0231 | 0.0284 | 0.0271 | 4.5305 |
| ring_lgcp | w1_l1 | u_i2 | rise | fall | 0.0228 | 0.0254 | 0.0267 | -4.7703 |
| ring_lgcp | w1_l1 | u_i2 | fall | rise | 0.0183 | 0.027 | 0.0265 | 2.0612 |
| ring_lgcp | w1_l1 | u_i3 | rise | fall | 0.0219 | 0.029 | 0.0314 | -7.5485 |
| ring_lgcp | w1_l1 | u_i3 | fall | rise | 0.0172 | 0.0317 | 0.0312 | 1.4535 |
| ring_mixed | w1_l1 | u_l1 | rise | rise | 0.0189 | 0.1798 | 0.1797 | 0.0328 |
| ring_mixed | w1_l1 | u_l1 | fall | fall | 0.0152 | 0.1531 | 0.1556 | -1.5874 |
| ring_mixed | w1_l1 | u_cg | rise | rise | 0.0337 | 0.0827 | 0.0842 | -1.7452 |
| ring_mixed | w1_l1 | u_cg | fall | fall | 0.0271 | 0.0681 | 0.0704 | -3.2552 |
| ring_mixed | w1_l1 | u_l2 | rise | rise | 0.0255 | 0.1773 | 0.1762 | 0.593 |
| ring_mixed | w1_l1 | u_l2 | fall | fall | 0.0204 | 0.151 | 0.1512 | -0.1211 |
| ring_mixed | w1_l1 | u_inv | rise | fall | 0.0269 | 0.0244 | 0.0251 | -2.6256 |
| ring_mixed | w1_l1 | u_inv | fall | rise | 0.0222 | 0.0254 | 0.0245 | 3.6308 |
| ring_dlhq | w2_l1 | u_l1 | rise | rise | 0.0191 | 0.1848 | 0.1851 | -0.1621 |
| ring_dlhq | w2_l1 | u_l1 | fall | fall | 0.0153 | 0.1575 | 0.1592 | -1.1034 |
| ring_dlhq | w2_l1 | u_l2 | rise | rise | 0.0242 | 0.1869 | 0.1857 | 0.6057 |
| ring_dlhq | w2_l1 | u_l2 | fall | fall | 0.0205 | 0.1595 | 0.1599 | -0.2557 |
| ring_dlhq | w2_l1 | u_l3 | rise | rise | 0.0242 | 0.1897 | 0.1881 | 0.8465 |
| ring_dlhq | w2_l1 | u_l3 | fall | fall | 0.0205 | 0.1619 | 0.1621 | -0.1086 |
| ring_dlhq | w2_l1 | u_inv | rise | fall | 0.0278 | 0.0246 | 0.0252 | -2.3337 |
| ring_dlhq | w2_l1 | u_inv | fall | rise | 0.0232 | 0.0257 | 0.0248 | 3.3692 |
| ring_dllrq | w2_l1 | u_l1 | rise | rise | 0.0194 | 0.2012 | 0.2018 | -0.3092 |
| ring_dllrq | w2_l1 | u_l1 | fall | fall | 0.0162 | 0.1715 | 0.1733 | -1.0473 |
| ring_dllrq | w2_l1 | u_l2 | rise | rise | 0.0289 | 0.205 | 0.2044 | 0.2832 |
| ring_dllrq | w2_l1 | u_l2 | fall | fall | 0.0219 | 0.1737 | 0.1744 | -0.3504 |
| ring_dllrq | w2_l1 | u_l3 | rise | rise | 0.0289 | 0.2081 | 0.2073 | 0.3555 |
| ring_dllrq | w2_l1 | u_l3 | fall | fall | 0.0219 | 0.1762 | 0.1767 | -0.2428 |
| ring_dllrq | w2_l1 | u_inv | rise | fall | 0.0324 | 0.0259 | 0.0269 | -3.6294 |
| ring_dllrq | w2_l1 | u_inv | fall | rise | 0.0246 | 0.0261 | 0.0254 | 2.76 |
| ring_lgcp | w2_l1 | u_cg | rise | rise | 0.0287 | 0.084 | 0.086 | -2.3165 |
| ring_lgcp | w2_l1 | u_cg | fall | fall | 0.022 | 0.0683 | 0.0719 | -5.0084 |
| ring_lgcp | w2_l1 | u_i1 | rise | fall | 0.0292 | 0.0272 | 0.0282 | -3.4105 |
| ring_lgcp | w2_l1 | u_i1 | fall | rise | 0.0231 | 0.0284 | 0.0271 | 4.4647 |
| ring_lgcp | w2_l1 | u_i2 | rise | fall | 0.0228 | 0.0254 | 0.0267 | -4.7737 |
| ring_lgcp | w2_l1 | u_i2 | fall | rise | 0.0183 | 0.027 | 0.0265 | 2.0764 |
| ring_lgcp | w2_l1 | u_i3 | rise | fall | 0.0219 | 0.029 | 0.0314 | -7.6103 |
| ring_lgcp | w2_l1 | u_i3 | fall | rise | 0.0172 | 0.0317 | 0.0312 | 1.473 |
| ring_mixed | w2_l1 | u_l1 | rise | rise | 0.0191 | 0.1928 | 0.1929 | -0.0456 |
| ring_mixed | w2_l1 | u_l1 | fall | fall | 0.0153 | 0.1642 | 0.167 | -1.6849 |
| ring_mixed | w2_l1 | u_cg | rise | rise | 0.0345 | 0.0832 | 0.0844 | -1.4377 |
| ring_mixed | w2_l1 | u_cg | fall | fall | 0.0279 | 0.0684 | 0.0706 | -3.0143 |
| ring_mixed | w2_l1 | u_l2 | rise | rise | 0.0256 | 0.1902 | 0.1892 | 0.5195 |
| ring_mixed | w2_l1 | u_l2 | fall | fall | 0.0204 | 0.1619 | 0.1623 | -0.2446 |
| ring_mixed | w2_l1 | u_inv | rise | fall | 0.0278 | 0.0246 | 0.0252 | -2.3492 |
| ring_mixed | w2_l1 | u_inv | fall | rise | 0.0232 | 0.0257 | 0.0248 | 3.3442 |
| ring_dlhq | w3_l1 | u_l1 | rise | rise | 0.0193 | 0.1976 | 0.1979 | -0.1425 |
| ring_dlhq | w3_l1 | u_l1 | fall | fall | 0.0155 | 0.1682 | 0.1701 | -1.0902 |
| ring_dlhq | w3_l1 | u_l2 | rise | rise | 0.0252 | 0.2 | 0.1988 | 0.6203 |
| ring_dlhq | w3_l1 | u_l2 | fall | fall | 0.0215 | 0.1706 | 0.1711 | -0.2812 |
| ring_dlhq | w3_l1 | u_l3 | rise | rise | 0.0252 | 0.2028 | 0.2012 | 0.8061 |
| ring_dlhq | w3_l1 | u_l3 | fall | fall | 0.0215 | 0.1731 | 0.1734 | -0.1788 |
| ring_dlhq | w3_l1 | u_inv | rise | fall | 0.0288 | 0.0249 | 0.0254 | -2.0633 |
| ring_dlhq | w3_l1 | u_inv | fall | rise | 0.0242 | 0.026 | 0.0252 | 3.1233 |
| ring_dllrq | w3_l1 | u_l1 | rise | rise | 0.0196 | 0.2166 | 0.2172 | -0.2422 |
| ring_dllrq | w3_l1 | u_l1 | fall | fall | 0.0165 | 0.1836 | 0.1855 | -1.025 |
| ring_dllrq | w3_l1 | u_l2 | rise | rise | 0.0305 | 0.221 | 0.2202 | 0.3356 |
| ring_dllrq | w3_l1 | u_l2 | fall | fall | 0.0231 | 0.1862 | 0.1868 | -0.3516 |
| ring_dllrq | w3_l1 | u_l3 | rise | rise | 0.0304 | 0.2241 | 0.2233 | 0.3609 |
| ring_dllrq | w3_l1 | u_l3 | fall | fall | 0.0231 | 0.1888 | 0.1893 | -0.3121 |
| ring_dllrq | w3_l1 | u_inv | rise | fall | 0.0339 | 0.0264 | 0.0273 | -3.6126 |
| ring_dllrq | w3_l1 | u_inv | fall | rise | 0.0257 | 0.0264 | 0.0258 | 2.4232 |
| ring_lgcp | w3_l1 | u_cg | rise | rise | 0.0287 | 0.0842 | 0.0861 | -2.1924 |
| ring_lgcp | w3_l1 | u_cg | fall | fall | 0.022 | 0.0683 | 0.0718 | -4.9037 |
| ring_lgcp | w3_l1 | u_i1 | rise | fall | 0.0292 | 0.0273 | 0.0282 | -3.3572 |
| ring_lgcp | w3_l1 | u_i1 | fall | rise | 0.0231 | 0.0284 | 0.0272 | 4.4109 |
| ring_lgcp | w3_l1 | u_i2 | rise | fall | 0.0228 | 0.0254 | 0.0267 | -4.7951 |
| ring_lgcp | w3_l1 | u_i2 | fall | rise | 0.0183 | 0.027 | 0.0265 | 2.0917 |
| ring_lgcp | w3_l1 | u_i3 | rise | fall | 0.0219 | 0.029 | 0.0314 | -7.6277 |
| ring_lgcp | w3_l1 | u_i3 | fall | rise | 0.0172 | 0.0317 | 0.0312 | 1.5409 |
| ring_mixed | w3_l1 | u_l1 | rise | rise | 0.0193 | 0.2058 | 0.206 | -0.1276 |
| ring_mixed | w3_l1 | u_l1 | fall | fall | 0.0155 | 0.1751 | 0.1783 | -1.7537 |
| ring_mixed | w3_l1 | u_cg | rise | rise | 0.0354 | 0.0836 | 0.0846 | -1.12 |
| ring_mixed | w3_l1 | u_cg | fall | fall | 0.0289 | 0.0688 | 0.0708 | -2.7989 |
| ring_mixed | w3_l1 | u_l2 | rise | rise | 0.0256 | 0.203 | 0.2021 | 0.4369 |
| ring_mixed | w3_l1 | u_l2 | fall | fall | 0.0204 | 0.1726 | 0.1732 | -0.3487 |
| ring_mixed | w3_l1 | u_inv | rise | fall | 0.0288 | 0.0249 | 0.0254 | -2.0787 |
| ring_mixed | w3_l1 | u_inv | fall | rise | 0.0242 | 0.026 | 0.0252 | 3.1069 |
| ring_dlhq | w1_l1p5 | u_l1 | rise | rise | 0.019 | 0.174 | 0.1744 | -0.2466 |
| ring_dlhq | w1_l1p5 | u_l1 | fall | fall | 0.0152 | 0.1489 | 0.1506 | -1.1276 |
| ring_dlhq | w1_l1p5 | u_l2 | rise | rise | 0.0236 | 0.1758 | 0.1749 | 0.5248 |
| ring_dlhq | w1_l1p5 | u_l2 | fall | fall | 0.02 | 0.1508 | 0.1511 | -0.2323 |
| ring_dlhq | w1_l1p5 | u_l3 | rise | rise | 0.0236 | 0.1786 | 0.1772 | 0.8088 |
| ring_dlhq | w1_l1p5 | u_l3 | fall | fall | 0.02 | 0.1531 | 0.1532 | -0.0457 |
| ring_dlhq | w1_l1p5 | u_inv | rise | fall | 0.0272 | 0.0245 | 0.0251 | -2.52 |
| ring_dlhq | w1_l1p5 | u_inv | fall | rise | 0.0226 | 0.0255 | 0.0247 | 3.5691 |
| ring_dllrq | w1_l1p5 | u_l1 | rise | rise | 0.0193 | 0.1887 | 0.1895 | -0.4548 |
| ring_dllrq | w1_l1p5 | u_l1 | fall | fall | 0.016 | 0.1618 | 0.1636 | -1.0894 |
| ring_dllrq | w1_l1p5 | u_l2 | rise | rise | 0.028 | 0.1921 | 0.1919 | 0.1371 |
| ring_dllrq | w1_l1p5 | u_l2 | fall | fall | 0.0213 | 0.1639 | 0.1644 | -0.3236 |
| ring_dllrq | w1_l1p5 | u_l3 | rise | rise | 0.028 | 0.1952 | 0.1947 | 0.2538 |
| ring_dllrq | w1_l1p5 | u_l3 | fall | fall | 0.0213 | 0.1663 | 0.1666 | -0.1902 |
| ring_dllrq | w1_l1p5 | u_inv | rise | fall | 0.0315 | 0.0257 | 0.0267 | -3.7044 |
| ring_dllrq | w1_l1p5 | u_inv | fall | rise | 0.0239 | 0.0259 | 0.0252 | 2.8851 |
| ring_lgcp | w1_l1p5 | u_cg | rise | rise | 0.0287 | 0.0839 | 0.0859 | -2.4273 |
| ring_lgcp | w1_l1p5 | u_cg | fall | fall | 0.022 | 0.0683 | 0.072 | -5.0872 |
| ring_lgcp | w1_l1p5 | u_i1 | rise | fall | 0.0291 | 0.0272 | 0.0282 | -3.46 |
| ring_lgcp | w1_l1p5 | u_i1 | fall | rise | 0.0231 | 0.0284 | 0.0271 | 4.5535 |
| ring_lgcp | w1_l1p5 | u_i2 | rise | fall | 0.0228 | 0.0254 | 0.0267 | -4.781 |
| ring_lgcp | w1_l1p5 | u_i2 | fall | rise | 0.0183 | 0.027 | 0.0265 | 2.0727 |
| ring_lgcp | w1_l1p5 | u_i3 | rise | fall | 0.0219 | 0.029 | 0.0314 | -7.5669 |
| ring_lgcp | w1_l1p5 | u_i3 | fall | rise | 0.0172 | 0.0317 | 0.0312 | 1.4568 |
| ring_mixed | w1_l1p5 | u_l1 | rise | rise | 0.019 | 0.182 | 0.1821 | -0.0522 |
| ring_mixed | w1_l1p5 | u_l1 | fall | fall | 0.0152 | 0.1555 | 0.1581 | -1.648 |
| ring_mixed | w1_l1p5 | u_cg | rise | rise | 0.0339 | 0.0828 | 0.0842 | -1.6643 |
| ring_mixed | w1_l1p5 | u_cg | fall | fall | 0.0274 | 0.0682 | 0.0705 | -3.1586 |
| ring_mixed | w1_l1p5 | u_l2 | rise | rise | 0.0255 | 0.1794 | 0.1785 | 0.5071 |
| ring_mixed | w1_l1p5 | u_l2 | fall | fall | 0.0204 | 0.1533 | 0.1536 | -0.1693 |
| ring_mixed | w1_l1p5 | u_inv | rise | fall | 0.0272 | 0.0245 | 0.0251 | -2.5278 |
| ring_mixed | w1_l1p5 | u_inv | fall | rise | 0.0226 | 0.0255 | 0.0247 | 3.5649 |
| ring_dlhq | w1_l2 | u_l1 | rise | rise | 0.0191 | 0.176 | 0.1765 | -0.2941 |
| ring_dlhq | w1_l2 | u_l1 | fall | fall | 0.0153 | 0.1511 | 0.1528 | -1.1401 |
| ring_dlhq | w1_l2 | u_l2 | rise | rise | 0.0239 | 0.1779 | 0.1771 | 0.458 |
| ring_dlhq | w1_l2 | u_l2 | fall | fall | 0.0204 | 0.1531 | 0.1534 | -0.2281 |
| ring_dlhq | w1_l2 | u_l3 | rise | rise | 0.0239 | 0.1807 | 0.1794 | 0.7302 |
| ring_dlhq | w1_l2 | u_l3 | fall | fall | 0.0204 | 0.1555 | 0.1556 | -0.0797 |
| ring_dlhq | w1_l2 | u_inv | rise | fall | 0.0275 | 0.0246 | 0.0252 | -2.5554 |
| ring_dlhq | w1_l2 | u_inv | fall | rise | 0.0231 | 0.0257 | 0.0248 | 3.423 |
| ring_dllrq | w1_l2 | u_l1 | rise | rise | 0.0194 | 0.1916 | 0.1926 | -0.5213 |
| ring_dllrq | w1_l2 | u_l1 | fall | fall | 0.0161 | 0.1642 | 0.166 | -1.0953 |
| ring_dllrq | w1_l2 | u_l2 | rise | rise | 0.0285 | 0.1952 | 0.1951 | 0.0661 |
| ring_dllrq | w1_l2 | u_l2 | fall | fall | 0.0218 | 0.1664 | 0.1669 | -0.3205 |
| ring_dllrq | w1_l2 | u_l3 | rise | rise | 0.0285 | 0.1983 | 0.198 | 0.1495 |
| ring_dllrq | w1_l2 | u_l3 | fall | fall | 0.0218 | 0.1689 | 0.1693 | -0.244 |
| ring_dllrq | w1_l2 | u_inv | rise | fall | 0.032 | 0.0258 | 0.0268 | -3.7408 |
| ring_dllrq | w1_l2 | u_inv | fall | rise | 0.0244 | 0.026 | 0.0253 | 2.825 |
| ring_lgcp | w1_l2 | u_cg | rise | rise | 0.0287 | 0.0838 | 0.0859 | -2.41 |
| ring_lgcp | w1_l2 | u_cg | fall | fall | 0.022 | 0.0683 | 0.072 | -5.0688 |
| ring_lgcp | w1_l2 | u_i1 | rise | fall | 0.0291 | 0.0272 | 0.0282 | -3.4398 |
| ring_lgcp | w1_l2 | u_i1 | fall | rise | 0.0231 | 0.0284 | 0.0271 | 4.5572 |
| ring_lgcp | w1_l2 | u_i2 | rise | fall | 0.0228 | 0.0254 | 0.0267 | -4.7737 |
| ring_lgcp | w1_l2 | u_i2 | fall | rise | 0.0183 | 0.027 | 0.0265 | 2.0766 |
| ring_lgcp | w1_l2 | u_i3 | rise | fall | 0.0219 | 0.029 | 0.0314 | -7.5948 |
| ring_lgcp | w1_l2 | u_i3 | fall | rise | 0.0172 | 0.0317 | 0.0312 | 1.4601 |
| ring_mixed | w1_l2 | u_l1 | rise | rise | 0.0191 | 0.184 | 0.1842 | -0.1297 |
| ring_mixed | w1_l2 | u_l1 | fall | fall | 0.0153 | 0.1578 | 0.1605 | -1.7089 |
| ring_mixed | w1_l2 | u_cg | rise | rise | 0.0342 | 0.0828 | 0.0842 | -1.6315 |
| ring_mixed | w1_l2 | u_cg | fall | fall | 0.0278 | 0.0684 | 0.0706 | -3.1097 |
| ring_mixed | w1_l2 | u_l2 | rise | rise | 0.0255 | 0.1814 | 0.1806 | 0.4403 |
| ring_mixed | w1_l2 | u_l2 | fall | fall | 0.0204 | 0.1555 | 0.1558 | -0.2028 |
| ring_mixed | w1_l2 | u_inv | rise | fall | 0.0275 | 0.0246 | 0.0252 | -2.6172 |
| ring_mixed | w1_l2 | u_inv | fall | rise | 0.0231 | 0.0257 | 0.0248 | 3.3938 |
