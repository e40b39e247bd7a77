* wunoise SRAM read chain: $title
* The macro's own top level (control block, delay chain, row and column decoders, drivers)
* with the repeated blocks reduced to their input loads (sram/chain.py): one read of
* address 0 with the read column's cells all storing $data, clocked at $t_clk. `uic`: the
* operating point of ~10k devices with latches did not converge (gmin stepping failed), so
* every net not set by .ic starts at 0 with the supplies on and settles before the clock.
.lib cornerMOSlv.lib $mos_lib
.temp $temp
.options rshunt=1e12
$subckts
VVDD vdd_g 0 $vdd
VVDDA vddarray_g 0 $vdd
VVSS vss_g 0 0
$instances
$sources
.ic $ic
.tran $tstep $tstop 0 $tstep uic
.control
run
rusage time
wrdata chain.txt $vectors
.endc
.end
