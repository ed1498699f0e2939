# ---------------------------------------------------------------------------
# wire_part.tcl     OpenSTA's wire delay to each physical output
# ---------------------------------------------------------------------------

# Run as sta -no_init -exit tcl/wire_part.tcl with LIBRARY, HARNESS, TOP, SPEF and CONTEXT in
# the environment, and DELAY_CALCULATOR to replace OpenSTA's default. Ends with
# "wire_part: done" or exits 1.

set label wire_part
source [file join [file dirname [info script]] sta_context.tcl]

# ---------------------------------------------------------------------------
# Worst path to each output
# ---------------------------------------------------------------------------

foreach port $outputs {
  set port_name [get_full_name $port]
  foreach edge {rise fall} {
    set path_end {}
    step "port $port_name $edge" {
      set ::path_end [find_timing_paths -${::edge}_to $::port -path_delay max \
                          -group_path_count 1 -endpoint_path_count 1]
    }
    if {[llength $path_end] != 1} {
      fail "port $port_name $edge has no path"
    }

    lassign [path_tail $path_end $port_name "port $port_name $edge"] \
        pin pin_arrival port_arrival
    puts [format "wire_part: %s %s pin %s port_arrival %.3f pin_arrival %.3f wire_part %.3f" \
              $port_name $edge $pin $port_arrival $pin_arrival \
              [expr {$port_arrival - $pin_arrival}]]
  }
}

puts "wire_part: done"
