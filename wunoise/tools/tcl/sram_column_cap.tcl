# wunoise: wire capacitance of one bitcell column of an sg13g2_sram macro.
# Run as: magic -dnull -noconsole -rcfile <kit magicrc> sram_column_cap.tcl
# with WUNOISE_GDS (the macro GDS), WUNOISE_CELL (the column cell) and WUNOISE_OUT (the
# .spice to write) in the environment. Extracted hierarchically: a `flatten`ed copy of the
# column gave ~26x the capacitance of the same nets (measured on the 64x64 column), so the
# cell is extracted as it stands and ext2spice flattens the result.
gds read $::env(WUNOISE_GDS)
load $::env(WUNOISE_CELL)
select top cell
extract all
ext2spice hierarchy off
ext2spice cthresh 0
ext2spice rthresh 0
ext2spice -o $::env(WUNOISE_OUT)
quit -noprompt
