* wunoise timing arc deck: sg13g2_dlhq_1 D low Q low
* Ideal PWL ramps on the inputs (50 % crossing and 20-80 % slew per the shipped header),
* one capacitive load on the measured output; one block of measures per measured edge.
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
.meas tran delay_0 TRIG v(a) VAL=0.6 RISE=1 TARG v(y) VAL=0.6 FALL=1
.end
