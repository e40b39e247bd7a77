* edge $k: $in_node $in_dir -> $out $out_dir, window $t_from .. $t_to
.meas tran out_start_$k FIND v($out) AT=$t_from
.meas tran delay_$k TRIG v($in_node) VAL=$v_in $in_dir=1 TD=$t_from TARG v($out) VAL=$v_out $out_dir=1 TD=$t_from
.meas tran slew_$k TRIG v($out) VAL=$v_slew_first $out_dir=1 TD=$t_from TARG v($out) VAL=$v_slew_second $out_dir=1 TD=$t_from
.meas tran out_end_$k FIND v($out) AT=$t_to
