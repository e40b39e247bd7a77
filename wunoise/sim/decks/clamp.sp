* wunoise junction clamp: $title
* The drain junctions of the kit's $driver, its output net forced beyond the rails. Each
* device has its netlist geometry (ad, pd: the junction), its gate tied to the forced drain
* so its channel stays off (the forced terminal is its source then, Vgs = 0): what flows is
* the drain junction's forward current. Beside it the same device on at |Vgs| = |Vds| = VDD:
* the current the driver itself delivers.
.lib cornerMOSlv.lib $mos_lib
.temp $temp
VVDD vdd 0 $vdd
VJ j 0 $v_rail
$clamped
VON on 0 $v_on_drain
$driving
.control
op
wrdata on.txt i(von)
destroy all
dc VJ $v_rail $v_far $step
wrdata clamp.txt i(vj)
.endc
.end
