# The whole macro's netlist for LVS of the flattened layout: every leaf's
# xschem netlist, then power_stage and tetrail as written in spice/, and the
# ring copy around tetrail.
#
# The metal resistors of the two levels above the leaves stand for drawn metal
# that extraction gives no resistance, so each is replaced by one node joining
# its ends, and the wire loads, which are the drawing's own capacitance, are
# left out. The leaves keep their resistors (the Kelvin taps are drawn as
# resistor layers).

set root [file dirname [file dirname [file normalize [info script]]]]
set leaves {level_shifter bias_mirror ramp_driver switch_array pg_comparator oc_sense}
set output [lindex $argv 0]
if {$output eq ""} {
    set output [file join $root build macro tetrail.spice]
}

proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# lines with their continuations joined
proc logical_lines {text} {
    set lines {}
    foreach line [split $text "\n"] {
        if {[string match "+*" $line] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# One subcircuit of a level above the leaves, its metal joined and its wire
# loads dropped. Returns the rewritten subcircuit.
proc joined_level {path name} {
    set lines [logical_lines [read_text $path]]
    set first [lsearch -regexp $lines "^\\.subckt\\s+$name\\s"]
    set last [lsearch -start $first -regexp $lines {^\.ends}]
    if {$first < 0 || $last < 0} {
        error "$path holds no subckt $name"
    }
    set header [lindex $lines $first]
    set ports [lrange $header 2 end]
    set body [lrange $lines [expr {$first + 1}] [expr {$last - 1}]]

    # node joins, the port kept where one end is a port
    set alias [dict create]
    set kept {}
    foreach line $body {
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words] || [string index [lindex $words 0] 0] eq "*"} {
            continue
        }
        set kind [string tolower [string index [lindex $words 0] 0]]
        if {$kind eq "r"} {
            if {![string match sky130_fd_pr__res_generic_m* [lindex $words 3]]} {
                error "$path: [lindex $words 0] is not a metal resistor"
            }
            lassign [lrange $words 1 2] a b
            while {[dict exists $alias $a]} {set a [dict get $alias $a]}
            while {[dict exists $alias $b]} {set b [dict get $alias $b]}
            if {$a eq $b} continue
            if {$b in $ports && $a ni $ports} {
                dict set alias $a $b
            } elseif {$a in $ports && $b in $ports} {
                error "$path: [lindex $words 0] joins two ports, $a and $b"
            } else {
                dict set alias $b $a
            }
        } elseif {$kind eq "c"} {
            continue
        } elseif {$kind eq "x"} {
            lappend kept $words
        } else {
            error "$path: unexpected element [lindex $words 0] in $name"
        }
    }

    set text "$header\n"
    foreach words $kept {
        set nodes {}
        foreach node [lrange $words 1 end-1] {
            while {[dict exists $alias $node]} {set node [dict get $alias $node]}
            lappend nodes $node
        }
        append text "[lindex $words 0] [join $nodes] [lindex $words end]\n"
    }
    append text ".ends $name\n"
    return $text
}

set text "* tetrail, whole macro for LVS, written by scripts/macro_netlist.tcl from\n"
append text "* build/xschem, spice/power_stage.spice and spice/tetrail.spice\n\n"
foreach leaf $leaves {
    set path [file join $root build xschem $leaf.spice]
    if {![file exists $path]} {
        error "$path is missing (make netlists)"
    }
    append text [read_text $path] "\n"
}
append text [joined_level [file join $root spice power_stage.spice] power_stage] "\n"
set macro [joined_level [file join $root spice tetrail.spice] tetrail]
append text $macro "\n"

# the ring copy holds the macro and a floating n-well
set ports [lrange [lindex [split $macro "\n"] 0] 2 end]
append text ".subckt tetrail_ring [join $ports]\nxmacro [join $ports] tetrail\n.ends tetrail_ring\n"

file mkdir [file dirname $output]
set handle [open $output w]
puts -nonewline $handle $text
close $handle
