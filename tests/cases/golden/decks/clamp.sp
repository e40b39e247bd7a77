* wunoise junction clamp: sg13g2_dlhq_1 D low Q low
* The drain junctions of the kit's sg13g2_inv_1, its output net forced beyond the rails. Each
* device has its netlist geometry (ad, pd: the junction), its gate tied to the forced drain
* so its channel stays off (the forced terminal is its source then, Vgs = 0): what flows is
* the drain junction's forward current. Beside it the same device on at |Vgs| = |Vds| = VDD:
* the current the driver itself delivers.
.lib cornerMOSlv.lib mos_tt
.temp 25
VVDD vdd 0 1.2
VJ j 0 1.2
MN0 j j vss vss sg13_lv_nmos w=0.74u l=0.13u ad=0.2p pd=2u
VON on 0 1.2
MN1 on vdd 0 0 sg13_lv_nmos w=0.74u l=0.13u
.control
op
wrdata on.txt i(von)
destroy all
dc VJ 1.2 2.4 0.005
wrdata clamp.txt i(vj)
.endc
.end
