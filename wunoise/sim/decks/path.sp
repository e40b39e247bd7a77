* wunoise whole-path deck: $title
* A gate-level netlist at transistor level (kit subckts, no parasitics), driven by ramps.
.lib cornerMOSlv.lib $mos_lib
.temp $temp
$subckts
VVDD vdd 0 $vdd
VVSS vss 0 0
$instances
$sources
.tran $tstep $tstop 0 $tstep
$measures
.end
