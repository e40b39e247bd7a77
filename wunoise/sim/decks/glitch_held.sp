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
.ic $ic
.tran $tstep $tstop 0 $tmax
* the output at its held level when the glitch starts
.meas tran out_pre FIND v($out) AT=$t_glitch
* the glitch reached the pin: its peak, and (a run stopped at the crossing) the pin then
.meas tran vin_peak FIND v($victim_node) AT=$t_peak
.meas tran vin_cross FIND v($victim_node) WHEN v($out)=$vhalf CROSS=1
* the output crossed VDD/2 (absent when it never did); the last crossing times the settling
.meas tran t_cross WHEN v($out)=$vhalf CROSS=1
.meas tran t_last WHEN v($out)=$vhalf CROSS=LAST
* where the output and the storage nodes sat over the window's last $hold_ns ns
$end_measures
.end
