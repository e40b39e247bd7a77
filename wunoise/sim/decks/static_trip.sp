* wunoise static round trip: $title
* The held state as a DC operating point (.nodeset at the voltages the held run $held saved),
* the victim pin swept from its held level to $peak, $step V a point, then back to its held
* level. The second sweep starts from the first one's last solution, so a state the cell
* captured while the pin was out (a latch that opened) shows when the pin returns: the
* quasi-static limit of a glitch that goes out and comes back.
.lib cornerMOSlv.lib $mos_lib
.temp $temp
$options
$subckt
VVDD vdd 0 $vdd
VVSS vss 0 0
XDUT $connections $cell
CLOAD $out 0 $c_load
$sources
.nodeset $nodeset
.control
dc V$victim $start $peak $step
wrdata out.txt v($out)
dc V$victim $peak $start $back
wrdata back.txt v($out)
.endc
.end
