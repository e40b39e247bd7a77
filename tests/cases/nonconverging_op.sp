* nonconverging_op: a kit inverter whose input is its own output through a hard, zero-delay buffer
* No operating point exists (the buffer jumps at 0.6 V, the inverter would need to sit there),
* so Newton, gmin stepping and source stepping fail; ngspice-45 then tries its transient
* operating point, which has no count of its own and had not ended after 120 s (sim/counts.py).
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
VVDD vdd 0 1.2
VVSS vss 0 0
X1 out in vdd vss sg13g2_inv_1
B1 in 0 V = v(out) > 0.6 ? 1.2 : 0
.tran 10p 2n 0 10p
.meas tran vo FIND v(out) AT=1.9n
.end
