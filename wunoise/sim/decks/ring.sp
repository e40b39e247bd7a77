* wunoise ring-oscillator deck: $title
* A closed ring of cells at transistor level (kit subckts or keeper variants, no parasitics),
* started from one node forced by .ic; the times of its VDD/2 crossings are measured.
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
