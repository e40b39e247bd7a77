* wunoise static threshold: $title
* The held state as a DC operating point (.nodeset at the voltages the held run $held saved),
* then the victim pin swept from its held level, $step V a point. Each point starts from the
* previous one's solution, so the sweep follows the held branch of the bistable until that
* branch ends and the output jumps: the pin's static (infinitely wide glitch) threshold.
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
dc V$victim $start $stop $step
wrdata sweep.txt v($out)
.endc
.end
