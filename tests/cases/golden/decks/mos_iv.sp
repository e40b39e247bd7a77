* wunoise device sweep: sg13g2_dlhq_1 D low Q low
* One device of the cell with its netlist geometry, source and bulk on their rail, drain at
* the other rail (|Vds| = VDD): Id(Vgs) swept, then the PSP operating point at |Vgs| = VDD.
.lib cornerMOSlv.lib mos_tt
.temp 25
VS s 0 0
VD d 0 1.2
VG g 0 0
MN0 d g s s sg13_lv_nmos w=0.74u l=0.13u
.dc VG 0 1.2 0.005
.control
run
wrdata iv.txt i(vd)
destroy all
alter vg dc = 1.2
op
let gm_op = @n.xmn0.nsg13_lv_nmos[gm]
let id_op = i(vd)
wrdata op.txt gm_op id_op
.endc
.end
