* wunoise glitch deck: sg13g2_dlhq_1 D low Q low
* Write the state by a real clock/gate pulse, hold, then one triangular glitch on A.
.lib cornerMOSlv.lib mos_tt
.temp 25
.options method=gear
.subckt sg13g2_inv_1 Y A VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends
VVDD vdd 0 1.2
VVSS vss 0 0
XDUT y a vdd vss sg13g2_inv_1
CLOAD y 0 5e-15
VA a 0 PWL(0 0 1e-10 0 1.2e-10 1.2)
.tran 1e-11 2e-09 0 1e-11
* state written before the glitch
.meas tran out_pre FIND v(y) AT=9e-10
* every logic node settled: where it is at the check, and how far it moved in the 0.1 ns before
.meas tran n1_at FIND v(xdut.n1) AT=9e-10
* extremes of the output from the glitch to the end of the settle window
.meas tran out_max MAX v(y) FROM=1e-09 TO=1.9e-09
.meas tran out_min MIN v(y) FROM=1e-09 TO=1.9e-09
* settled state: the end (just inside the run: AT=tstop is out of interval), and earlier
.meas tran out_end FIND v(y) AT=1.9e-09
.meas tran out_late FIND v(y) AT=1.8e-09
* the glitch really reached the pin
.meas tran vin_max MAX v(a) FROM=1e-09 TO=1.9e-09
.meas tran vin_min MIN v(a) FROM=1e-09 TO=1.9e-09
* optional: the last VDD/2 crossing (absent when the output never crossed), times the settling
.meas tran t_cross WHEN v(y)=0.6 CROSS=LAST FROM=1e-09
.end
