* wunoise device sweep: $title
* One device of the cell with its netlist geometry, source and bulk on their rail, drain at
* the other rail (|Vds| = VDD): Id(Vgs) swept, then the PSP operating point at |Vgs| = VDD.
.lib cornerMOSlv.lib $mos_lib
.temp $temp
VS s 0 $v_source
VD d 0 $v_drain
VG g 0 $v_source
$device
.dc VG 0 $vdd $step
.control
run
wrdata iv.txt i(vd)
destroy all
alter vg dc = $v_gate_on
op
let gm_op = $instance[gm]
let id_op = i(vd)
wrdata op.txt gm_op id_op
.endc
.end
