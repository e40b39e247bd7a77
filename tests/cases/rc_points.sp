* rc_points: an RC step whose transient takes exactly 112 time points in ngspice-45
* t=0, then steps from 0.1 ps doubling to the pulse's first corner at 10 ps, then about 10 ps
* (tmax) to 1 ns; counted with `print length(time)` in -b and in -p (loaded, rerun, altered).
VIN a 0 PULSE(0 1.2 0 10p 10p 1n 2n)
R1 a b 1k
C1 b 0 10f
.tran 10p 1n 0 10p
.meas tran vb FIND v(b) AT=0.9n
.end
