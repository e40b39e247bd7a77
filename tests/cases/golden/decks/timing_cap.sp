* wunoise input capacitance deck: sg13g2_dlhq_1 D low Q low
* The pin is ramped across the rail and back; the charge its source delivers over each
* full ramp, divided by VDD, is the pin's rise / fall capacitance.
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
VA a 0 PWL(0 0 1e-10 0 1.2e-10 1.2)
.tran 1e-11 2e-09 0 1e-11
.meas tran q_rise INTEG i(va) FROM=1e-10 TO=6e-10
.meas tran q_fall INTEG i(va) FROM=1e-09 TO=1.5e-09
.meas tran v_rise_end FIND v(a) AT=6e-10
.meas tran v_fall_end FIND v(a) AT=1.5e-09
.end
