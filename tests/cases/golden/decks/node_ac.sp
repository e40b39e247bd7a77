* wunoise node capacitance: sg13g2_dlhq_1 D low Q low
* The whole cell, flattened, inputs at their held levels, state set by .nodeset from the
* held transient; a 1 A AC current into y gives Y = 1/v = G + jwC at the held bias.
.lib cornerMOSlv.lib mos_tt
.temp 25
VVDD vdd 0 1.2
VVSS vss 0 0
VA a 0 0
MN0 y a vss vss sg13_lv_nmos w=0.74u l=0.13u
MP0 y a vdd vdd sg13_lv_pmos w=1.12u l=0.13u
CLOAD y 0 5e-15
IINJ 0 y DC 0 AC 1
.nodeset v(y)=1.2 v(a)=0
.control
op
wrdata op.txt v(y) v(a)
ac lin 1 1e+09 1e+09
wrdata ac.txt real(v(y)) imag(v(y))
.endc
.end
