# ---------------------------------------------------------------------------
# read_liberty.tcl     OpenSTA reads a committed Liberty library
# ---------------------------------------------------------------------------

# Run as sta -no_init -exit tcl/read_liberty.tcl with LIBRARY in the environment. The caller
# fails on any warning in the output, and on a missing last line.

if {![info exists ::env(LIBRARY)] || ![file exists $::env(LIBRARY)]} {
  puts "read_liberty: LIBRARY is not set or its file is missing"
  exit 1
}
read_liberty $::env(LIBRARY)
puts "read_liberty: passed"
