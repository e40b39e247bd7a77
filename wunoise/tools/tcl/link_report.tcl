# Link a mapped netlist against the libraries in $WUNOISE_LIBS (read in that order) and time it.
# $WUNOISE_NETLIST: Verilog netlist; $WUNOISE_TOP: top module; $WUNOISE_CLOCK: clock port.
foreach path [split $::env(WUNOISE_LIBS) "\n"] {
  if {$path ne ""} { read_liberty $path }
}
read_verilog $::env(WUNOISE_NETLIST)
link_design $::env(WUNOISE_TOP)
create_clock -name clk -period 2.0 [get_ports $::env(WUNOISE_CLOCK)]
set_input_delay 0.1 -clock clk [delete_from_list [all_inputs] [get_ports $::env(WUNOISE_CLOCK)]]
set_output_delay 0.1 -clock clk [all_outputs]
report_checks -path_delay min_max -format full
check_setup -verbose
puts "wunoise: linked [llength [get_cells *]] instances"
