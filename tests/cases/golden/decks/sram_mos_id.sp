* wunoise device current: sg13g2_dlhq_1 D low Q low
* One device with its netlist geometry, source and bulk on their rail, |Vgs| = 1.2 and
* |Vds| = 0.6: the restoring current of the keeper-aware rule (the paper's keeper bias).
.lib cornerMOSlv.lib mos_tt
.temp 25
VS s 0 0
VD d 0 1.2
VG g 0 1.2
MN0 d g s s sg13_lv_nmos w=0.2u l=0.13u
.control
op
wrdata id.txt i(vd)
.endc
.end
