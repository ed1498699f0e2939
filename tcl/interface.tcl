# ---------------------------------------------------------------------------
# interface.tcl     OpenSTA's side of the interface comparator
# ---------------------------------------------------------------------------

set label interface
source [file join [file dirname [info script]] sta_context.tcl]

# ---------------------------------------------------------------------------
# Driven inputs
# ---------------------------------------------------------------------------

set inputs {}
step "input ports" {
  foreach port [get_ports -filter "direction == input"] {
    if {[get_full_name $port] in $::driven_inputs} {
      lappend ::inputs $port
    }
  }
}
if {[llength $inputs] == 0} {
  fail "CONTEXT $::env(CONTEXT) drives no input port of $::env(TOP)"
}

# ---------------------------------------------------------------------------
# Worst path for each pair of edges
# ---------------------------------------------------------------------------

foreach output $outputs {
  set output_name [get_full_name $output]
  set found 0

  foreach input $inputs {
    set input_name [get_full_name $input]
    foreach input_edge {rise fall} {
      foreach output_edge {rise fall} {
        set where "$input_name $input_edge to $output_name $output_edge"
        set path_end {}
        step $where {
          set ::path_end [find_timing_paths -${::input_edge}_from $::input \
                              -${::output_edge}_to $::output -path_delay max \
                              -group_path_count 1 -endpoint_path_count 1]
        }
        if {[llength $path_end] == 0} {
          continue
        }
        incr found

        set input_arrival [get_property [lindex [get_property $path_end points] 0] arrival]
        lassign [path_tail $path_end $output_name $where] pin pin_arrival port_arrival
        set slack [get_property $path_end slack]
        puts [format "interface: %s %s %s %s input_arrival %.3f pin %s pin_arrival %.3f\
                      port_arrival %.3f slack %.3f" \
                  $input_name $input_edge $output_name $output_edge $input_arrival \
                  $pin $pin_arrival $port_arrival $slack]
      }
    }
  }

  if {$found == 0} {
    fail "port $output_name has no path from any driven input"
  }
}

puts "interface: done"
