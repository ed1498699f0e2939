# ---------------------------------------------------------------------------
# map_design.tcl     mapping of a small design with the cell library
# ---------------------------------------------------------------------------

package require json

proc fail {message} {
    error "map_design: $message"
}

proc read_json {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return [json::json2dict $text]
}

# ---------------------------------------------------------------------------
# Arguments
# ---------------------------------------------------------------------------

set names {-liberty -verilog -top -netlist -report}
if {[llength $argv] % 2 != 0} {
    fail "arguments come as pairs of a name and a value, the names are $names"
}
foreach {name value} $argv {
    if {$name ni $names} {
        fail "unknown argument $name, the names are $names"
    }
    set option($name) $value
}
foreach name $names {
    if {![info exists option($name)] || $option($name) eq ""} {
        fail "argument $name is missing"
    }
}
foreach name {-liberty -verilog} {
    if {![file isfile $option($name)] || ![file readable $option($name)]} {
        fail "$name file $option($name) is missing"
    }
}

set liberty $option(-liberty)
set verilog $option(-verilog)
set top     $option(-top)
set netlist $option(-netlist)
set report  $option(-report)
set stem    [file rootname $report]
file mkdir [file dirname $netlist] [file dirname $report]

# yosys-abc hangs when TERM is unset or dumb and TMPDIR is long. TERM is set to xterm here, so
# that a caller who left it out gets a run and not a hang.
if {![info exists ::env(TERM)] || $::env(TERM) in {"" dumb}} {
    set ::env(TERM) xterm
}

# ---------------------------------------------------------------------------
# Library
# ---------------------------------------------------------------------------

yosys read_liberty -lib $liberty
yosys write_json $stem.library.json
set library [lsort [dict keys [dict get [read_json $stem.library.json] modules]]]
if {[llength $library] == 0} {
    fail "library $liberty holds no cell"
}

# ---------------------------------------------------------------------------
# Synthesis and mapping
# ---------------------------------------------------------------------------

yosys read_verilog $verilog
yosys synth -top $top -flatten

# flatten leaves a $scopeinfo cell for each flattened instance. They carry no logic and are
# deleted, so that a hierarchical design does not count them as unmapped.
yosys delete {t:$scopeinfo}

yosys abc -liberty $liberty
yosys opt_clean
yosys write_verilog -noattr $netlist
yosys write_json $stem.design.json

# ---------------------------------------------------------------------------
# Instances of the mapped design
# ---------------------------------------------------------------------------

set modules [dict get [read_json $stem.design.json] modules]
if {![dict exists $modules $top]} {
    fail "top module $top is missing from the mapped design"
}
set cells {}
if {[dict exists $modules $top cells]} {
    set cells [dict get $modules $top cells]
}

set used     [dict create]
set unmapped 0
set foreign  {}
dict for {instance cell} $cells {
    set type [dict get $cell type]
    if {$type in $library} {
        dict incr used $type
    } else {
        incr unmapped
        if {$type ni $foreign} {
            lappend foreign $type
        }
    }
}

# ---------------------------------------------------------------------------
# Report and verdict
# ---------------------------------------------------------------------------

set lines {}
foreach type [lsort [dict keys $used]] {
    lappend lines "mapped $type [dict get $used $type]"
}
lappend lines "unmapped $unmapped"

set channel [open $report w]
puts $channel [join $lines \n]
close $channel
puts [join $lines \n]

if {[dict size $cells] == 0} {
    fail "the mapped design $top holds no instance"
}
if {$unmapped > 0} {
    fail "$top keeps $unmapped unmapped instances of [join [lsort $foreign] {, }]"
}
