* wunoise transitions deck: sg13g2_dlhq_1 D low Q low
* Write 0, 1, 0 by clock/gate pulses and record every gate-driving node; the slowest
* full 20-80 % edge sets the widest glitch of the cell's width grid.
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
.control
run
wrdata nodes.txt v(y) v(a)
.endc
.end
