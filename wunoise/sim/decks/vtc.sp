* wunoise reader VTC: $title
* The stage reading $in at $out, cut out of the cell: its pull-up and pull-down paths
* through $in, side gates at their on level, output unloaded (a DC curve).
.lib cornerMOSlv.lib $mos_lib
.temp $temp
VVDD vdd 0 $vdd
VVSS vss 0 0
VIN $in 0 0
$sides
$devices
.dc VIN 0 $vdd $step
.control
run
wrdata vtc.txt v($out)
.endc
.end
