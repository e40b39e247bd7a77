* collapsing_step: a kit inverter clocked with a 2 fs period (a period typed in fs, not ns)
* ngspice lands time points on every edge of the clock, so the transient planned at 10 ps
* steps (201 points) took 20 000 points to reach 2.26 ps (measured): some 18 million to 2 ns.
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
VVDD vdd 0 1.2
VVSS vss 0 0
X1 out in vdd vss sg13g2_inv_1
VIN in 0 PULSE(0 1.2 0 0.5f 0.5f 0.5f 2f)
C1 out 0 5f
.tran 10p 2n 0 10p
.meas tran vo FIND v(out) AT=1.9n
.end
