* wunoise glitch deck: sg13g2_dlhq_1/GATE/q1 w=3.6000e-10 h=0.5500
* Write the state by a real clock/gate pulse, hold, then one triangular glitch on GATE.
.lib cornerMOSlv.lib mos_tt
.temp 25

.subckt sg13g2_dlhq_1 Q D GATE VDD VSS
XP8 Q qint_b VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1
XP6 qint GATE_BB net8 VDD sg13_lv_pmos w=420.00n l=130.00n ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06 m=1
XP7 qint_b qint VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1
XP2 Db D VDD VDD sg13_lv_pmos w=840.00n l=130.00n ng=1 ad=2.856e-13 as=2.856e-13 pd=2.36e-06 ps=2.36e-06 m=1
XP0 GATE_B GATE VDD VDD sg13_lv_pmos w=840.00n l=130.00n ng=1 ad=2.856e-13 as=2.856e-13 pd=2.36e-06 ps=2.36e-06 m=1
XP1 GATE_BB GATE_B VDD VDD sg13_lv_pmos w=840.00n l=130.00n ng=1 ad=2.856e-13 as=2.856e-13 pd=2.36e-06 ps=2.36e-06 m=1
XP5 net8 qint_b VDD VDD sg13_lv_pmos w=420.00n l=130.00n ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06 m=1
XP4 net4 GATE_B qint VDD sg13_lv_pmos w=1.000u l=130.00n ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06 m=1
XP3 net4 Db VDD VDD sg13_lv_pmos w=1.000u l=130.00n ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06 m=1
XN0 GATE_B GATE VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
XN1 GATE_BB GATE_B VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
XN5 qint GATE_B net9 VSS sg13_lv_nmos w=420.00n l=130.00n ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06 m=1
XN8 Q qint_b VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
XN4 net7 Db VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
XN6 net9 qint_b VSS VSS sg13_lv_nmos w=420.00n l=130.00n ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06 m=1
XN7 qint_b qint VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
XN3 qint GATE_BB net7 VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
XN2 Db D VSS VSS sg13_lv_nmos w=550.00n l=130.00n ng=1 ad=1.87e-13 as=1.87e-13 pd=1.78e-06 ps=1.78e-06 m=1
.ends
VVDD vdd 0 1.2
VVSS vss 0 0
XDUT q d gate vdd vss sg13g2_dlhq_1
CLOAD q 0 5.0000e-15
VD d 0 PWL(0.000000e+00 1.200000 4.500000e-10 1.200000 4.800000e-10 0.000000)
VGATE gate 0 PWL(0.000000e+00 0.000000 5.000000e-11 0.000000 8.000000e-11 1.200000 3.500000e-10 1.200000 3.800000e-10 0.000000 1.100000e-09 0.000000 1.109000e-09 0.027500 1.118000e-09 0.055000 1.127000e-09 0.082500 1.136000e-09 0.110000 1.145000e-09 0.137500 1.154000e-09 0.165000 1.163000e-09 0.192500 1.172000e-09 0.220000 1.181000e-09 0.247500 1.190000e-09 0.275000 1.199000e-09 0.302500 1.208000e-09 0.330000 1.217000e-09 0.357500 1.226000e-09 0.385000 1.235000e-09 0.412500 1.244000e-09 0.440000 1.253000e-09 0.467500 1.262000e-09 0.495000 1.271000e-09 0.522500 1.280000e-09 0.550000 1.289000e-09 0.522500 1.298000e-09 0.495000 1.307000e-09 0.467500 1.316000e-09 0.440000 1.325000e-09 0.412500 1.334000e-09 0.385000 1.343000e-09 0.357500 1.352000e-09 0.330000 1.361000e-09 0.302500 1.370000e-09 0.275000 1.379000e-09 0.247500 1.388000e-09 0.220000 1.397000e-09 0.192500 1.406000e-09 0.165000 1.415000e-09 0.137500 1.424000e-09 0.110000 1.433000e-09 0.082500 1.442000e-09 0.055000 1.451000e-09 0.027500 1.460000e-09 0.000000)
.tran 1.000e-11 2.6000e-09 0 1.000e-11
* state written before the glitch
.meas tran out_pre FIND v(q) AT=1.0700e-09
* every logic node settled: where it is at the check, and how far it moved in the 0.1 ns before
.meas tran sa_db FIND v(xdut.db) AT=9.7000e-10
.meas tran sb_db FIND v(xdut.db) AT=1.0700e-09
.meas tran sa_gate_b FIND v(xdut.gate_b) AT=9.7000e-10
.meas tran sb_gate_b FIND v(xdut.gate_b) AT=1.0700e-09
.meas tran sa_gate_bb FIND v(xdut.gate_bb) AT=9.7000e-10
.meas tran sb_gate_bb FIND v(xdut.gate_bb) AT=1.0700e-09
.meas tran sa_q FIND v(q) AT=9.7000e-10
.meas tran sb_q FIND v(q) AT=1.0700e-09
.meas tran sa_qint FIND v(xdut.qint) AT=9.7000e-10
.meas tran sb_qint FIND v(xdut.qint) AT=1.0700e-09
.meas tran sa_qint_b FIND v(xdut.qint_b) AT=9.7000e-10
.meas tran sb_qint_b FIND v(xdut.qint_b) AT=1.0700e-09
* extremes of the output from the glitch to the end of the settle window
.meas tran out_max MAX v(q) FROM=1.1000e-09 TO=2.5980e-09
.meas tran out_min MIN v(q) FROM=1.1000e-09 TO=2.5980e-09
* settled state: the end (just inside the run: AT=tstop is out of interval), and earlier
.meas tran out_end FIND v(q) AT=2.5980e-09
.meas tran out_late FIND v(q) AT=2.3000e-09
* the glitch really reached the pin
.meas tran vin_max MAX v(gate) FROM=1.1000e-09 TO=2.5980e-09
.meas tran vin_min MIN v(gate) FROM=1.1000e-09 TO=2.5980e-09
* optional: the last VDD/2 crossing (absent when the output never crossed), times the settling
.meas tran t_cross WHEN v(q)=0.6 CROSS=LAST FROM=1.1000e-09
.end
