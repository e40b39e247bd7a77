* wunoise held-state deck: $title
* Write the state by the same pulses as the glitch deck, hold it, no glitch: every net's
* voltage just before the glitch time is the held bias of the device sweeps.
.lib cornerMOSlv.lib $mos_lib
.temp $temp
$options
$subckt
VVDD vdd 0 $vdd
VVSS vss 0 0
XDUT $connections $cell
CLOAD $out 0 $c_load
$sources
.tran $tstep $tstop 0 $tstep
$measures
.end
