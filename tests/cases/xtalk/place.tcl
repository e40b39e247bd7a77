# ORFS hook of the crosstalk test design (config.mk), sourced before and after the floorplan.
# Every instance is dont_touch (no buffer on the long lines, no resizing); once the rows
# exist, each victim driver sits at X0 on its own row with its aggressor's driver just left
# of it, the receiving cell LENGTH um further right and the aggressor's load just left of
# it: both lines run the same span of the same row, so the router lays them side by side.
set block [ord::get_db_block]
foreach inst [$block getInsts] { $inst setDoNotTouch 1 }
foreach net [$block getNets] {
  if {[regexp {^[va][0-9]+$} [$net getName]]} { $net setDoNotTouch 1 }
}
set rows [$block getRows]
if {[llength $rows] == 0} { return }
# receiver -> (first victim, line length in um)
array set length {r_dlhq 300 r_dllrq 500 r_dfrbp 1000 r_sdfrbpq 800 r_sdfbbp 600 r_lgcp 400}
set first {r_dlhq 0 r_dllrq 2 r_dfrbp 5 r_sdfrbpq 8 r_sdfbbp 11 r_lgcp 14}
set dbu [$block getDbUnitsPerMicron]
set x0 [expr {40 * $dbu}]
proc put {block rows name row x} {
  set inst [$block findInst $name]
  set r [lindex $rows $row]
  set site [[$r getSite] getWidth]
  set x [expr {[lindex [$r getOrigin] 0] + ($x / $site) * $site}]
  $inst setOrient [$r getOrient]
  $inst setLocation $x [lindex [$r getOrigin] 1]
  $inst setPlacementStatus FIRM
}
foreach {recv k0} $first {
  set xe [expr {$x0 + $length($recv) * $dbu}]
  put $block $rows $recv [expr {3 * $k0 + 2}] $xe
}
for {set k 0} {$k < 16} {incr k} {
  foreach {recv k0} $first { if {$k >= $k0} { set r $recv } }
  set xe [expr {$x0 + $length($r) * $dbu}]
  put $block $rows vdrv$k [expr {3 * $k + 2}] $x0
  put $block $rows adrv$k [expr {3 * $k + 2}] [expr {$x0 - 10 * $dbu}]
  put $block $rows aload$k [expr {3 * $k + 2}] [expr {$xe - 10 * $dbu}]
}
puts "place.tcl: fixed [expr {16 * 3 + 6}] instances"
