* wunoise transitions deck: $title
* Write 0, 1, 0 by clock/gate pulses and record every gate-driving node; the slowest
* full 20-80 % edge sets the widest glitch of the cell's width grid.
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
.control
run
wrdata nodes.txt $vectors
.endc
.end
