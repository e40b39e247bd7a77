# Read each corner's Liberty files into its own OpenSTA corner.
# $WUNOISE_CORNERS: corner names, space-separated; $WUNOISE_LIBS_<corner>: paths, one a line.
# OpenSTA compares a corner's cells with the first corner's as it reads them and warns (1111)
# on a timing group one lacks; wunoise/flows/corners.py fails the check on any Warning/Error line.
set corners [split $::env(WUNOISE_CORNERS) " "]
define_corners {*}$corners
foreach corner $corners {
  foreach path [split $::env(WUNOISE_LIBS_$corner) "\n"] {
    if {$path ne ""} {
      read_liberty -corner $corner $path
      puts "wunoise: read $corner $path"
    }
  }
}
