# One standard cell from the kit's GDS to two ngspice subckts (run by wunoise/tools/magic.py
# as `magic -dnull -noconsole -rcfile <kit magicrc> extract_cell.tcl`, in its own folder):
#   $WUNOISE_LVS_SPICE  devices only, for netgen LVS against the kit's netlist
#   $WUNOISE_PEX_SPICE  devices and every parasitic capacitance (coupling and to ground)
# Capacitance only: magic 8.3's extresist loses internal nets' ground capacitance.
# `gds flatglob *` is not used: the cells then come out empty.
gds read $::env(WUNOISE_GDS)
load $::env(WUNOISE_CELL)
select top cell
port makeall
# the kit's .subckt pin order (magic otherwise writes its own)
set index 1
foreach pin [split $::env(WUNOISE_PORTS) " "] {
  port $pin index $index
  incr index
}
extract all
ext2spice lvs
ext2spice -o $::env(WUNOISE_LVS_SPICE)
ext2spice lvs
ext2spice cthresh 0
ext2spice rthresh 0
ext2spice -o $::env(WUNOISE_PEX_SPICE)
puts "wunoise: extracted $::env(WUNOISE_CELL)"
quit -noprompt
