* wunoise SRAM bitline capacitance: sg13g2_dlhq_1 D low Q low
* The column deck's circuit held static in evaluation (precharge off, the read column
* selected, every wordline low, SAE low), cells set by .nodeset; a 1 A AC current into y
* gives Y = 1/v = G + jwC: C_d of the DOMINO rules, the wire (C_BL) and every junction on it.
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
* a dynamic node has no DC level of its own: an inductor holds it at VDD for the operating
* point and is open at 1e+09 Hz (|Z| = 6e10 ohm, against 1e6 ohm of 15 fF)
LHOLD y vhold 1e3
VHOLD vhold 0 1.2
IINJ 0 y DC 0 AC 1
.nodeset v(y)=1.2 v(a)=0
.control
op
wrdata op.txt v(y)
ac lin 1 1e+09 1e+09
wrdata ac.txt real(v(y)) imag(v(y))
.endc
.end
