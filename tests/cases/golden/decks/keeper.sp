* wunoise keeper current: sg13g2_dlhq_1 D low Q low
* The conducting paths that hold y, cut out of the cell with the feedback cut: gates
* tied to their held (on) levels, the node held at 0.6 V by VDRAIN.
.lib cornerMOSlv.lib mos_tt
.temp 25
VVDD vdd 0 1.2
VVSS vss 0 0
VG1 g1 0 0
VDRAIN y 0 0.6
MN0 y a vss vss sg13_lv_nmos w=0.74u l=0.13u
MP0 y a vdd vdd sg13_lv_pmos w=1.12u l=0.13u
.control
op
let ik = i(vdrain)
wrdata ik.txt ik
.endc
.end
