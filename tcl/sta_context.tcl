# ---------------------------------------------------------------------------
# sta_context.tcl     gray box, SPEF and context read into OpenSTA
# ---------------------------------------------------------------------------

# The sourcing script sets label, which begins each line that it prints and each failure.

proc fail {message} {
  puts "$::label: $message"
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

# The period is in the library's time unit, ns, since the command units follow the library here.
# OpenSTA keeps times in single precision, so a short period keeps the slack's last digit: 10 ns
# resolves it to about 1 fs, where 1000 ns left 0.1 ps.
step "virtual clock" { create_clock -name virtual -period 10 }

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

# Driven inputs by name
rename set_input_transition context_set_input_transition
set driven_inputs {}

proc set_input_transition {args} {
  context_set_input_transition {*}$args
  foreach port [sta::get_ports_error "ports" [lindex $args end]] {
    set name [get_full_name $port]
    if {$name ni $::driven_inputs} {
      lappend ::driven_inputs $name
    }
  }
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
# Physical outputs
# ---------------------------------------------------------------------------

# Arrivals in ps from here on, with digits to spare for the three decimals printed.
step "units" { set_cmd_units -time ps -digits 6 }

set outputs {}
step "output ports" { set ::outputs [get_ports -filter "direction == output"] }
if {[llength $outputs] == 0} {
  fail "TOP $::env(TOP) has no output port"
}

# Gives the gray box pin before the port, its arrival and the port's arrival. A failure
# begins with where.
proc path_tail {path_end port_name where} {
  set points [get_property $path_end points]
  set last   [lindex $points end]
  set before [lindex $points end-1]
  if {[llength $points] < 2 || [get_full_name [get_property $last pin]] ne $port_name} {
    fail "$where: the path does not end at the port"
  }
  set pin [get_full_name [get_property $before pin]]
  if {![string match core/* $pin]} {
    fail "$where: no core pin before the port, $pin instead"
  }
  return [list $pin [get_property $before arrival] [get_property $last arrival]]
}
