* wunoise constraint deck: $title
* One related edge and one constrained edge at a given separation; Python judges the
* outcome (clock-to-Q push-out, or the output staying put) from these measures. The run ends
* once that outcome is decided: the output at its rail band after the test edges (a move), or
* past the stay limit (an output that must hold).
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
* the output before either test edge
.meas tran out_pre FIND v($out) AT=$t_win
* first crossing of the output threshold toward the expected value (absent if none)
.meas tran t_cross WHEN v($out)=$v_out $out_dir=1 TD=$t_win
.meas tran out_max MAX v($out) FROM=$t_win TO=$t_end
.meas tran out_min MIN v($out) FROM=$t_win TO=$t_end
.meas tran out_end FIND v($out) AT=$t_end
* the crossing that ends the run (absent if the run went to its stop time)
.meas tran decided WHEN v($out)=$v_decided $decided_dir=1 TD=$t_win
.end
