* edge 0: a RISE -> y FALL, window 1e-10 .. 1e-09
.meas tran out_start_0 FIND v(y) AT=1e-10
.meas tran delay_0 TRIG v(a) VAL=0.6 RISE=1 TD=1e-10 TARG v(y) VAL=0.6 FALL=1 TD=1e-10
.meas tran slew_0 TRIG v(y) VAL=0.96 FALL=1 TD=1e-10 TARG v(y) VAL=0.24 FALL=1 TD=1e-10
.meas tran out_end_0 FIND v(y) AT=1e-09
