* divider: a resistor divider, the smallest deck that loads the kit's models (issue 19 tests)
.lib cornerMOSlv.lib mos_tt
VDD vdd 0 1.2
R1 vdd a 1k
R2 a 0 1k
.tran 5p 1n
.meas tran ok FIND v(a) AT=0.5n
.end
