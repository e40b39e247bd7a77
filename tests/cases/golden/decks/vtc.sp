* wunoise reader VTC: sg13g2_dlhq_1 D low Q low
* The stage reading a at y, cut out of the cell: its pull-up and pull-down paths
* through a, side gates at their on level, output unloaded (a DC curve).
.lib cornerMOSlv.lib mos_tt
.temp 25
VVDD vdd 0 1.2
VVSS vss 0 0
VIN a 0 0
VS1 s1 0 1.2
MN0 y a vss vss sg13_lv_nmos w=0.74u l=0.13u
MP0 y a vdd vdd sg13_lv_pmos w=1.12u l=0.13u
.dc VIN 0 1.2 0.005
.control
run
wrdata vtc.txt v(y)
.endc
.end
