* wunoise keeper current: $title
* The conducting paths that hold $node, cut out of the cell with the feedback cut: gates
* tied to their held (on) levels, the node held at $v_drain V by VDRAIN.
.lib cornerMOSlv.lib $mos_lib
.temp $temp
VVDD vdd 0 $vdd
VVSS vss 0 0
$gates
VDRAIN $node 0 $v_drain
$devices
.control
op
let ik = i(vdrain)
wrdata ik.txt ik
.endc
.end
