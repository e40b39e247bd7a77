# wunoise: the cell names of an sg13g2_sram macro GDS, one a line, into WUNOISE_OUT.
gds read $::env(WUNOISE_GDS)
set f [open $::env(WUNOISE_OUT) w]
foreach c [cellname list allcells] { puts $f $c }
close $f
quit -noprompt
