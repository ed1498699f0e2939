# ---------------------------------------------------------------------------
# read_spef.tcl     OpenSTA reads a promoted SPEF on its harness
# ---------------------------------------------------------------------------

# Run as sta -no_init -exit tcl/read_spef.tcl with STUB, HARNESS, TOP and SPEF in the
# environment. Ends with "read_spef: passed" or exits 1. Warnings print to the output, where
# the caller looks for them.

foreach name {STUB HARNESS TOP SPEF} {
  if {![info exists ::env($name)]} {
    puts "read_spef: $name is not set"
    exit 1
  }
  if {$name ne "TOP" && ![file exists $::env($name)]} {
    puts "read_spef: $name file $::env($name) is missing"
    exit 1
  }
}

read_liberty $::env(STUB)
read_verilog $::env(HARNESS)
link_design $::env(TOP)
read_spef $::env(SPEF)

# ---------------------------------------------------------------------------
# Totals of the SPEF
# ---------------------------------------------------------------------------

set totals {}
set channel [open $::env(SPEF)]
set unit 1.0
while {[gets $channel line] >= 0} {
  if {[regexp {^\*C_UNIT\s+(\S+)\s+(\S+)} $line -> scale name]} {
    switch -- $name {
      FF      { set unit [expr {$scale * 1.0}] }
      PF      { set unit [expr {$scale * 1000.0}] }
      default { puts "read_spef: unknown capacitance unit $name"; exit 1 }
    }
  }
  if {[regexp {^\*D_NET\s+(\S+)\s+(\S+)} $line -> net total]} {
    dict set totals $net [expr {$total * $unit}]
  }
}
close $channel
if {[dict size $totals] == 0} {
  puts "read_spef: no *D_NET in $::env(SPEF)"
  exit 1
}

# ---------------------------------------------------------------------------
# Wire capacitance as OpenSTA sees it
# ---------------------------------------------------------------------------

# The gray box's pin of each D_NET is core/NET. OpenSTA reports pF to six digits, so the
# comparison allows 0.002 fF.
set failed 0
dict for {net total} $totals {
  set pin [get_pins -quiet core/$net]
  if {$pin eq ""} {
    puts "read_spef: no pin core/$net for D_NET $net"
    exit 1
  }
  # The body runs in the scope of with_output_to_variable, so the net goes through a global.
  set ::report_target [get_full_name [get_nets -of_objects $pin]]
  sta::with_output_to_variable text { report_net -digits 6 $::report_target }
  if {![regexp {Wire capacitance:\s+(\S+)} $text -> wire]} {
    puts "read_spef: no wire capacitance for net $net"
    exit 1
  }
  set seen [expr {$wire * 1000.0}]
  set state ok
  if {abs($seen - $total) > 0.002} {
    set state mismatch
    set failed 1
  }
  puts [format "read_spef: net %-8s SPEF %10.4f fF  OpenSTA %10.4f fF  %s" $net $total $seen $state]
}
if {$failed} {
  puts "read_spef: failed"
  exit 1
}
puts "read_spef: passed"
