* wunoise SRAM read chain: sg13g2_dlhq_1 D low Q low
* The macro's own top level (control block, delay chain, row and column decoders, drivers)
* with the repeated blocks reduced to their input loads (sram/chain.py): one read of
* address 0 with the read column's cells all storing 0, clocked at 2e-09. `uic`: the
* operating point of ~10k devices with latches did not converge (gmin stepping failed), so
* every net not set by .ic starts at 0 with the supplies on and settles before the clock.
.lib cornerMOSlv.lib mos_tt
.temp 25
.options rshunt=1e12
.subckt sg13g2_inv_1 Y A VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends
VVDD vdd_g 0 1.2
VVDDA vddarray_g 0 1.2
VVSS vss_g 0 0
X1 y a vdd vss sg13g2_inv_1
VA a 0 PWL(0 0 1e-10 0 1.2e-10 1.2)
.ic v(y)=1.2
.tran 1e-11 2e-09 0 1e-11 uic
.control
run
rusage time
wrdata chain.txt v(y) v(a)
.endc
.end
