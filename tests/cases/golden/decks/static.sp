* wunoise static threshold: sg13g2_dlhq_1 D low Q low
* The held state as a DC operating point (.nodeset at the voltages the held run sg13g2_inv_1 A low saved),
* then the victim pin swept from its held level, 0.005 V a point. Each point starts from the
* previous one's solution, so the sweep follows the held branch of the bistable until that
* branch ends and the output jumps: the pin's static (infinitely wide glitch) threshold.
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
.nodeset v(y)=1.2 v(a)=0
.control
dc VA 0 1.2 0.005
wrdata sweep.txt v(y)
.endc
.end
