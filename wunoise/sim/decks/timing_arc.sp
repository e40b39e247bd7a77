* wunoise timing arc deck: $title
* Ideal PWL ramps on the inputs (50 % crossing and 20-80 % slew per the shipped header),
* one capacitive load on the measured output; one block of measures per measured edge.
$stop
.lib cornerMOSlv.lib $mos_lib
.temp $temp
$options
$subckt
VVDD vdd 0 $vdd
VVSS vss 0 0
XDUT $connections $cell
CLOAD $out 0 $c_load
$sources
.tran $tstep $tstop 0 $tmax
$edges
.end
