# ---------------------------------------------------------------------------
# wire_part.tcl     OpenSTA's wire delay to each physical output
# ---------------------------------------------------------------------------

# Run as sta -no_init -exit tcl/wire_part.tcl with LIBRARY, HARNESS, TOP, SPEF and CONTEXT in
# the environment, and DELAY_CALCULATOR to replace OpenSTA's default. Ends with
# "wire_part: done" or exits 1.

proc fail {message} {
  puts "wire_part: $message"
  exit 1
}

# Environment
foreach name {LIBRARY HARNESS TOP SPEF CONTEXT} {
  if {![info exists ::env($name)]} {
    fail "$name is not set"
  }
  if {$name ne "TOP" && ![file exists $::env($name)]} {
    fail "$name file $::env($name) is missing"
  }
}

# OpenSTA only prints its warnings, so each step runs with the report captured and stops on
# a warning as on an error.
proc step {name body} {
  sta::redirect_string_begin
  set status [catch {uplevel #0 $body} message]
  set text [sta::redirect_string_end]
  puts -nonewline $text
  if {$status} {
    fail "$name: $message"
  }
  if {[regexp {(Warning|Error)[^\n]*} $text line]} {
    fail "$name: $line"
  }
}

# ---------------------------------------------------------------------------
# Design and wiring
# ---------------------------------------------------------------------------

step "LIBRARY $::env(LIBRARY)" { read_liberty $::env(LIBRARY) }
step "HARNESS $::env(HARNESS)" { read_verilog $::env(HARNESS) }
step "TOP $::env(TOP)"         { link_design $::env(TOP) }

if {[info exists ::env(DELAY_CALCULATOR)] && $::env(DELAY_CALCULATOR) ne ""} {
  step "DELAY_CALCULATOR $::env(DELAY_CALCULATOR)" {
    set_delay_calculator $::env(DELAY_CALCULATOR)
  }
}

step "SPEF $::env(SPEF)" { read_spef $::env(SPEF) }

# ---------------------------------------------------------------------------
# Context
# ---------------------------------------------------------------------------

# The period is in the library's time unit, since the command units follow the library here.
step "virtual clock" { create_clock -name virtual -period 1000 }

# Context delays on the virtual clock
rename set_input_delay  context_set_input_delay
rename set_output_delay context_set_output_delay

proc set_input_delay {args} {
  if {"-clock" in $args} {
    error "a context names no clock"
  }
  context_set_input_delay -clock virtual {*}$args
}

proc set_output_delay {args} {
  if {"-clock" in $args} {
    error "a context names no clock"
  }
  context_set_output_delay -clock virtual {*}$args
}

# The context runs in an interpreter that knows only its four commands and get_ports, so any
# other command is refused by name. Lines are fed one whole command at a time to keep the
# line number of a refusal.
set context [interp create -safe]
foreach command [$context eval {info commands}] {
  $context hide $command
}
foreach command {set_input_transition set_input_delay set_load set_output_delay get_ports} {
  interp alias $context $command {} $command
}

# Context lines
set channel [open $::env(CONTEXT)]
set number 0
set command ""
while {[gets $channel line] >= 0} {
  incr number
  if {$command eq ""} {
    set first $number
  }
  append command $line "\n"
  if {![info complete $command]} {
    continue
  }
  step "CONTEXT $::env(CONTEXT):$first" {
    if {[catch {$context eval $command} message]} {
      regsub {^invalid command name "(.*)"$} $message {\1 is not a context command} message
      error $message
    }
  }
  set command ""
}
close $channel
if {[string trim $command] ne ""} {
  fail "CONTEXT $::env(CONTEXT):$first: command is not complete"
}
interp delete $context

# ---------------------------------------------------------------------------
# Worst path to each output
# ---------------------------------------------------------------------------

# Arrivals in ps from here on, with digits to spare for the three decimals printed.
step "units" { set_cmd_units -time ps -digits 6 }

set ports {}
step "output ports" { set ::ports [get_ports -filter "direction == output"] }
if {[llength $ports] == 0} {
  fail "TOP $::env(TOP) has no output port"
}

foreach port $ports {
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

    # Gray box pin before the port
    set points [get_property $path_end points]
    set last   [lindex $points end]
    set before [lindex $points end-1]
    if {[llength $points] < 2 || [get_full_name [get_property $last pin]] ne $port_name} {
      fail "port $port_name $edge: the path does not end at the port"
    }
    set pin [get_full_name [get_property $before pin]]
    if {![string match core/* $pin]} {
      fail "port $port_name $edge: no core pin before the port, $pin instead"
    }

    # Arrivals and their difference
    set port_arrival [get_property $last arrival]
    set pin_arrival  [get_property $before arrival]
    puts [format "wire_part: %s %s pin %s port_arrival %.3f pin_arrival %.3f wire_part %.3f" \
              $port_name $edge $pin $port_arrival $pin_arrival \
              [expr {$port_arrival - $pin_arrival}]]
  }
}

puts "wire_part: done"
