* wunoise ring-oscillator deck: $title
* A closed ring of cells at transistor level (the view's subckts, an extracted one with its own
* parasitic capacitors, or keeper variants; no wires between the cells), started from one node
* forced by .ic; the times of its VDD/2 crossings are measured.
.lib cornerMOSlv.lib $mos_lib
.temp $temp
$subckts
VVDD vdd 0 $vdd
VVSS vss 0 0
$instances
.ic $ic
.tran $tstep $tstop 0 $tmax
$measures
.end
