# Arrival time at $WUNOISE_TO through $WUNOISE_THROUGH, rising and falling endpoint, with the
# clock $WUNOISE_CLOCK propagated (so clock-network cells such as a clock gate count).
# No parasitics and no wire load: the ngspice run it is compared with has none either.
foreach path [split $::env(WUNOISE_LIBS) "\n"] {
  if {$path ne ""} { read_liberty $path }
}
read_verilog $::env(WUNOISE_NETLIST)
link_design $::env(WUNOISE_TOP)
create_clock -name clk -period $::env(WUNOISE_PERIOD) [get_ports $::env(WUNOISE_CLOCK)]
set_propagated_clock [get_clocks clk]
# A propagated clock takes its slew from the port (set_clock_transition is for ideal clocks).
set_input_transition $::env(WUNOISE_SLEW) [all_inputs]
foreach edge {rise fall} {
  set paths [find_timing_paths -path_delay max -through [get_pins $::env(WUNOISE_THROUGH)] \
               -${edge}_to [get_pins $::env(WUNOISE_TO)]]
  foreach p $paths {
    # a path end's last point is the endpoint pin; its arrival is the data arrival time
    set last [lindex [get_property $p points] end]
    puts "wunoise: arrival $edge [get_property $last arrival]"
    # the through pin's own arrival: the launch's share (clock network and clock-to-Q)
    foreach pt [get_property $p points] {
      if {[get_full_name [get_property $pt pin]] eq $::env(WUNOISE_THROUGH)} {
        puts "wunoise: launch $edge [get_property $pt arrival]"
      }
    }
  }
  report_checks -path_delay max -through [get_pins $::env(WUNOISE_THROUGH)] \
    -${edge}_to [get_pins $::env(WUNOISE_TO)] -fields {slew cap input_pins} -digits 4
}
