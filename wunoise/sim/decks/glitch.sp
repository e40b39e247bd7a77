* wunoise glitch deck: $title
* Write the state by a real clock/gate pulse, hold, then one triangular glitch on $victim.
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
* state written before the glitch
.meas tran out_pre FIND v($out) AT=$t_check
* every logic node settled: where it is at the check, and how far it moved in the 0.1 ns before
$settle_measures
* extremes of the output from the glitch to the end of the settle window
.meas tran out_max MAX v($out) FROM=$t_glitch TO=$t_end
.meas tran out_min MIN v($out) FROM=$t_glitch TO=$t_end
* settled state: the end (just inside the run: AT=tstop is out of interval), and earlier
.meas tran out_end FIND v($out) AT=$t_end
.meas tran out_late FIND v($out) AT=$t_late
* the glitch really reached the pin
.meas tran vin_max MAX v($victim_node) FROM=$t_glitch TO=$t_end
.meas tran vin_min MIN v($victim_node) FROM=$t_glitch TO=$t_end
* optional: the last VDD/2 crossing (absent when the output never crossed), times the settling
.meas tran t_cross WHEN v($out)=$vhalf CROSS=LAST FROM=$t_glitch
.end
