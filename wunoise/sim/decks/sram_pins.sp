* wunoise SRAM pin glitch: $title
* The macro's top level ($deck: sram/pins.py) with the read column's cells storing $data,
* the control pins held for the state ($state), and one triangular glitch on $pin in series
* with its held level or clock. `uic` as the read chain (sram_chain.sp): every net not set by
* .ic starts at 0 with the supplies on and settles before the first event at $t_first.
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
wrdata pins.txt $vectors
.endc
.end
