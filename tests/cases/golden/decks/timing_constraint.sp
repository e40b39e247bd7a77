* wunoise constraint deck: sg13g2_dlhq_1 D low Q low
* One related edge and one constrained edge at a given separation; Python judges the
* outcome (clock-to-Q push-out, or the output staying put) from these measures. The run ends
* once that outcome is decided: the output at its rail band after the test edges (a move), or
* past the stay limit (an output that must hold).
* stop when v(y) lt 0.6
.lib cornerMOSlv.lib mos_tt
.temp 25
.options method=gear
.subckt sg13g2_inv_1 Y A VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends
VVDD vdd 0 1.2
VVSS vss 0 0
XDUT y a vdd vss sg13g2_inv_1
CLOAD y 0 5e-15
VA a 0 PWL(0 0 1e-10 0 1.2e-10 1.2)
.tran 1e-11 2e-09 0 1e-11
* the output before either test edge
.meas tran out_pre FIND v(y) AT=9e-10
* first crossing of the output threshold toward the expected value (absent if none)
.meas tran t_cross WHEN v(y)=0.6 RISE=1 TD=9e-10
.meas tran out_max MAX v(y) FROM=9e-10 TO=1.9e-09
.meas tran out_min MIN v(y) FROM=9e-10 TO=1.9e-09
.meas tran out_end FIND v(y) AT=1.9e-09
* the crossing that ends the run (absent if the run went to its stop time)
.meas tran decided WHEN v(y)=1.08 RISE=1 TD=9e-10
.end
