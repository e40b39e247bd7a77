# Period of a ring oscillator from Liberty delay tables: the sum, over the loop's stages, of
# each stage's arc delay for a rising and for a falling input, every stage at the load its
# netlist gives it (pin capacitances, no wire) and at the input slews the previous stage
# produces, iterated until the slews around the loop agree with themselves.
#
# Why per arc (report_dcalc) and not a path report: OpenSTA times a latch's D->Q arc only as
# time borrowing from a clocked enable. With GATE tied high there is no clock, and a path
# through a transparent latch shows the first latch's delay, then 0 delay and 0 slew at every
# later stage (seen with OpenSTA 3.1.0). Annotating each stage's input slew
# (set_assigned_transition) and asking delay calculation for the arc avoids the search.
#
# $WUNOISE_LIBS: Liberty files, one per line; $WUNOISE_NETLIST / $WUNOISE_TOP: the closed ring;
# $WUNOISE_STAGES: "instance input_pin output_pin" per line, in loop order;
# $WUNOISE_SLEW: starting slew (library time units); $WUNOISE_TOL: convergence of the slews;
# $WUNOISE_MAX_ITER: iterations before giving up.
foreach path [split $::env(WUNOISE_LIBS) "\n"] {
  if {$path ne ""} { read_liberty $path }
}
read_verilog $::env(WUNOISE_NETLIST)
link_design $::env(WUNOISE_TOP)

set stages {}
foreach line [split $::env(WUNOISE_STAGES) "\n"] {
  if {[llength $line] == 3} { lappend stages $line }
}

# Delay and output slew of one stage for each input direction: dict in_dir -> {out_dir delay slew}.
proc stage_arcs {inst in_pin out_pin slew_rise slew_fall} {
  set from [get_pins $inst/$in_pin]
  set_assigned_transition -rise $slew_rise $from
  set_assigned_transition -fall $slew_fall $from
  # report_dcalc writes to the report stream; capture it as a string
  sta::redirect_string_begin
  report_dcalc -from $from -to [get_pins $inst/$out_pin] -digits 6
  set rep [sta::redirect_string_end]
  # each arc block: "D ^ -> Q v", then "Delay = x" (delay table), then "Slew = y" (transition)
  set arcs [dict create]
  foreach line [split $rep "\n"] {
    if {[regexp {^\S+ (\^|v) -> \S+ (\^|v)$} $line -> in_dir out_dir]} {
      set delay ""
    } elseif {[regexp {^Delay = (\S+)$} $line -> value]} {
      set delay $value
    } elseif {[regexp {^Slew = (\S+)$} $line -> value] && $delay ne ""} {
      dict set arcs $in_dir [list $out_dir $delay $value]
    }
  }
  if {![dict exists $arcs ^] || ![dict exists $arcs v]} {
    error "wunoise: no rise and fall arc $inst/$in_pin -> $inst/$out_pin:\n$rep"
  }
  return $arcs
}

set slew [dict create ^ $::env(WUNOISE_SLEW) v $::env(WUNOISE_SLEW)]
set converged 0
for {set iter 1} {$iter <= $::env(WUNOISE_MAX_ITER)} {incr iter} {
  set s $slew
  set period 0.0
  set report {}
  foreach stage $stages {
    lassign $stage inst in_pin out_pin
    set arcs [stage_arcs $inst $in_pin $out_pin [dict get $s ^] [dict get $s v]]
    set next [dict create]
    foreach in_dir {^ v} {
      lassign [dict get $arcs $in_dir] out_dir delay out_slew
      set period [expr {$period + $delay}]
      dict set next $out_dir $out_slew
      lappend report "wunoise: stage $inst $in_pin $in_dir $out_pin $out_dir [dict get $s $in_dir] $delay $out_slew"
    }
    set s $next
  }
  set change [expr {max(abs([dict get $s ^] - [dict get $slew ^]), abs([dict get $s v] - [dict get $slew v]))}]
  puts "wunoise: iteration $iter period $period slew_change $change"
  set slew $s
  if {$change <= $::env(WUNOISE_TOL)} {
    set converged 1
    break
  }
}
if {!$converged} {
  error "wunoise: loop slews did not converge in $::env(WUNOISE_MAX_ITER) iterations"
}
puts [join $report "\n"]
puts "wunoise: period $period"
