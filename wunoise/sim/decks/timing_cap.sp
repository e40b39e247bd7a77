* wunoise input capacitance deck: $title
* The pin is ramped across the rail and back; the charge its source delivers over each
* full ramp, divided by VDD, is the pin's rise / fall capacitance.
.lib cornerMOSlv.lib $mos_lib
.temp $temp
$options
$subckt
VVDD vdd 0 $vdd
VVSS vss 0 0
XDUT $connections $cell
$sources
.tran $tstep $tstop 0 $tmax
.meas tran q_rise INTEG i($source) FROM=$t_rise0 TO=$t_rise1
.meas tran q_fall INTEG i($source) FROM=$t_fall0 TO=$t_fall1
.meas tran v_rise_end FIND v($pin) AT=$t_rise1
.meas tran v_fall_end FIND v($pin) AT=$t_fall1
.end
