* wunoise glitch deck from the held state: $title
* Every net starts at its held level (.ic, read by the held run $held); one triangular glitch
* on $victim at $t_glitch, then the settle window.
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
* time in ns as a node: a breakpoint on `time` is dropped when a loaded circuit is rerun
VCLOCK wunoise_t 0 PWL(0 0 $tstop $tstop_ns)
.ic $ic
.tran $tstep $tstop 0 $tmax
* the output at its held level when the glitch starts
.meas tran out_pre FIND v($out) AT=$t_glitch
* the glitch reached the pin: its extreme over the run, and the pin at the crossing (no time
* here depends on the width, so the decks of a state and stop time share one loaded circuit)
.meas tran vin_ext $extreme v($victim_node) FROM=$t_glitch
.meas tran vin_cross FIND v($victim_node) WHEN v($out)=$vhalf CROSS=1
* the output crossed VDD/2 (absent when it never did); its last crossing each way tells the
* side it ended on and times the settling
.meas tran t_cross WHEN v($out)=$vhalf CROSS=1
.meas tran t_fall_last WHEN v($out)=$vhalf FALL=LAST
.meas tran t_rise_last WHEN v($out)=$vhalf RISE=LAST
* a run that reached its stop time (absent where a breakpoint ended it): where the output and
* the storage nodes sat over the window's last $hold_ns ns
.meas tran reached FIND v($out) AT=$t_end
$end_measures
.end
