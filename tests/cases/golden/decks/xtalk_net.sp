* wunoise crosstalk deck: sg13g2_dlhq_1 D low Q low
* The victim net from its SPEF (resistors, ground capacitances), its driver sg13g2_inv_1 holding
* 0 V, and every coupling capacitance to its aggressor net's ramp: the aggressors switch
* together at 1e-09 s toward the other rail (no timing windows). The pins of the net load it
* with their Liberty input capacitance, or with the receiving cell at transistor level held
* in its stored state (the SPICE verdict).
.lib cornerMOSlv.lib mos_tt
.temp 25
.options method=gear
.subckt sg13g2_inv_1 Y A VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends
VVDD vdd 0 1.2
VVSS vss 0 0
XDRV n1 vss vdd vss sg13g2_inv_1
R1 n1 n2 12.5
C1 n2 0 1e-15
CC1 n2 agg1 2e-16
CL1 n2 0 2e-15
v(y)=1.2
.tran 1e-11 2e-09 0 1e-11
.meas tran out_end FIND v(y) AT=1.9e-09
.end
