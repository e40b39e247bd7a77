* wunoise glitch deck from the held state: sg13g2_dlhq_1 D low Q low
* Every net starts at its held level (.ic, read by the held run sg13g2_inv_1 A low); one triangular glitch
* on A at 1e-09, then the settle window.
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
* time in ns as a node: a breakpoint on `time` is dropped when a loaded circuit is rerun
VCLOCK wunoise_t 0 PWL(0 0 2e-09 2)
.ic v(y)=1.2
.tran 1e-11 2e-09 0 1e-11
* the output at its held level when the glitch starts
.meas tran out_pre FIND v(y) AT=1e-09
* the glitch reached the pin: its extreme over the run, and the pin at the crossing (no time
* here depends on the width, so the decks of a state and stop time share one loaded circuit)
.meas tran vin_ext MAX v(a) FROM=1e-09
.meas tran vin_cross FIND v(a) WHEN v(y)=0.6 CROSS=1
* the output crossed VDD/2 (absent when it never did); its last crossing each way tells the
* side it ended on and times the settling
.meas tran t_cross WHEN v(y)=0.6 CROSS=1
.meas tran t_fall_last WHEN v(y)=0.6 FALL=LAST
.meas tran t_rise_last WHEN v(y)=0.6 RISE=LAST
* a run that reached its stop time (absent where a breakpoint ended it): where the output and
* the storage nodes sat over the window's last 0.4 ns
.meas tran reached FIND v(y) AT=1.9e-09
.meas tran out_end FIND v(y) AT=1.9e-09
.end
