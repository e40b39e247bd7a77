# Read every Liberty file named in $WUNOISE_LIBS (one path per line) into OpenSTA.
# wunoise/liberty/checks.py fails the check on any output line containing "Warning" or "Error".
foreach path [split $::env(WUNOISE_LIBS) "\n"] {
  if {$path ne ""} {
    read_liberty $path
    puts "wunoise: read $path"
  }
}
