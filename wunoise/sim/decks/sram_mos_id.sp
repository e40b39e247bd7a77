* wunoise device current: $title
* One device with its netlist geometry, source and bulk on their rail, |Vgs| = $v_gs_on and
* |Vds| = $v_ds: the restoring current of the keeper-aware rule (the paper's keeper bias).
.lib cornerMOSlv.lib $mos_lib
.temp $temp
VS s 0 $v_source
VD d 0 $v_drain
VG g 0 $v_gate
$device
.control
op
wrdata id.txt i(vd)
.endc
.end
