* wunoise static round trip: sg13g2_dlhq_1 D low Q low
* The held state as a DC operating point (.nodeset at the voltages the held run sg13g2_inv_1 A low saved),
* the victim pin swept from its held level to 1.2, 0.005 V a point, then back to its held
* level. The second sweep starts from the first one's last solution, so a state the cell
* captured while the pin was out (a latch that opened) shows when the pin returns: the
* quasi-static limit of a glitch that goes out and comes back.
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
wrdata out.txt v(y)
dc VA 1.2 0 -0.005
wrdata back.txt v(y)
.endc
.end
