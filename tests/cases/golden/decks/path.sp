* wunoise whole-path deck: sg13g2_dlhq_1 D low Q low
* A gate-level netlist at transistor level (kit subckts, no parasitics), driven by ramps.
.lib cornerMOSlv.lib mos_tt
.temp 25
.subckt sg13g2_inv_1 Y A VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends
VVDD vdd 0 1.2
VVSS vss 0 0
X1 y a vdd vss sg13g2_inv_1
VA a 0 PWL(0 0 1e-10 0 1.2e-10 1.2)
.tran 1e-11 2e-09 0 1e-11
.meas tran out_end FIND v(y) AT=1.9e-09
.end
