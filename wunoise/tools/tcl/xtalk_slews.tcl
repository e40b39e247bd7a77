# OpenSTA on a routed design for the crosstalk check (wunoise/xtalk/sta.py): the Liberty files
# in $WUNOISE_LIBS (one per line), the netlist, the SDC and the SPEF; then the slew of every
# net's driver (a cell output or an input port), rise and fall, in the library's time unit.
# Any line with Warning or Error fails the check: OpenSTA must read the SPEF clean.
foreach path [split $::env(WUNOISE_LIBS) "\n"] {
  if {$path ne ""} { read_liberty $path }
}
read_verilog $::env(WUNOISE_NETLIST)
link_design $::env(WUNOISE_TOP)
read_sdc $::env(WUNOISE_SDC)
read_spef $::env(WUNOISE_SPEF)
puts "wunoise: read spef"
foreach net [get_nets *] {
  foreach pin [get_pins -quiet -of_objects $net -filter "direction==output"] {
    puts "wunoise: slew\t[get_full_name $net]\t[get_property $pin slew_max_rise]\t[get_property $pin slew_max_fall]"
  }
}
foreach port [all_inputs] {
  puts "wunoise: slew\t[get_full_name $port]\t[get_property $port slew_max_rise]\t[get_property $port slew_max_fall]"
}
