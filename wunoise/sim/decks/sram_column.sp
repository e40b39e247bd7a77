* wunoise SRAM column deck: $title
* The bitline pairs of one sense amplifier ($mux columns of $rows bitcells each, the kit's
* BLDRV on each, C_BL = $c_bl of layout wire per bitline), the sense amplifier and the data
* output buffer of the macro's CDL; the read timing replayed from the macro's own control
* chain ($timing); stored values set by .ic and checked before the glitch.
$stop
.lib cornerMOSlv.lib $mos_lib
.temp $temp
$options
$subckts
VVDD vdd 0 $vdd
VVSS vss 0 0
$circuit
$sources
.ic $ic
.tran $tstep $tstop 0 $tmax
$measures
.end
