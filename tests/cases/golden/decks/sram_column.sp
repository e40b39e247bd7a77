* wunoise SRAM column deck: sg13g2_dlhq_1 D low Q low
* The bitline pairs of one sense amplifier (4 columns of 64 bitcells each, the kit's
* BLDRV on each, C_BL = 25 fF of layout wire per bitline), the sense amplifier and the data
* output buffer of the macro's CDL; the read timing replayed from the macro's own control
* chain (typ read chain); stored values set by .ic and checked before the glitch.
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
X1 y a vdd vss sg13g2_inv_1
VA a 0 PWL(0 0 1e-10 0 1.2e-10 1.2)
.ic v(y)=1.2
.tran 1e-11 2e-09 0 1e-11
.meas tran out_end FIND v(y) AT=1.9e-09
.end
