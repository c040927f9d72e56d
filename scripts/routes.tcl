# Rail routes and wire loads of spice/tetrail.spice, from the drawing: the
# routes that layout/tetrail.tcl reports and the capacitance that Magic
# extracts from its wiring with the leaves taken out. `tclsh scripts/routes.tcl`
# rewrites the generated part of spice/tetrail.spice; tests/routes.tcl sources
# this file and checks that the committed part is what the drawing gives.

namespace eval routes {
    variable begin "* Routes and wire loads from the drawing, written by scripts/routes.tcl"
    variable end "* End of the part written by scripts/routes.tcl"

    # each route as two nodes of tetrail, a resistor name and its metal
    variable nodes {
        vcore {rroute_vcore VCORE vcore_stage}
        vsw {rroute_vsw vsw_stage VSW}
        discharge {rroute_discharge discharge discharge_run VSW}
    }

    # couplings under this are left out (ext2spice writes down to zero)
    variable floor 0.1e-15
}

proc routes::read_text {path} {
    if {![file exists $path]} {
        error "$path is missing (make layout)"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# {name {metal width length ...}} from the layout's route report
proc routes::drawn {path} {
    set found [dict create]
    foreach line [split [read_text $path] "\n"] {
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} continue
        if {![regexp {^(\w+) metal([1-5]) (\S+) (\S+)$} $line -> name level width length]
                || ![string is double -strict $width] || ![string is double -strict $length]
                || $width <= 0 || $length <= 0} {
            error "$path: unreadable route line '$line'"
        }
        dict lappend found $name [list $level $width $length]
    }
    foreach name {vcore vsw discharge} {
        if {![dict exists $found $name]} {
            error "$path reports no $name route"
        }
    }
    return $found
}

# capacitance between each pair of named nets, in F, from ext2spice's output
proc routes::loads {path} {
    variable floor
    set pairs [dict create]
    set seen 0
    foreach line [split [read_text $path] "\n"] {
        if {![regexp -nocase {^c\S*\s} $line]} continue
        if {![regexp -nocase {^c\S*\s+(\S+)\s+(\S+)\s+([0-9.eE+-]+)([fp]?)$} $line -> a b value unit]} {
            error "$path: unreadable capacitor '$line'"
        }
        if {[string match *#* $a] || [string match *#* $b]} {
            error "$path: a wire has no net name ($a, $b); label it in layout/tetrail.tcl"
        }
        set value [expr {$value * [dict get {"" 1.0 f 1e-15 p 1e-12} [string tolower $unit]]}]
        set key [lsort [list $a $b]]
        if {![dict exists $pairs $key]} {dict set pairs $key 0.0}
        dict set pairs $key [expr {[dict get $pairs $key] + $value}]
        incr seen
    }
    if {!$seen} {
        error "$path holds no capacitor"
    }
    dict for {key value} $pairs {
        if {$value < $floor} {
            dict unset pairs $key
        }
    }
    return $pairs
}

# the generated part of spice/tetrail.spice
proc routes::block {report wires} {
    variable begin
    variable end
    variable nodes
    set drawn [drawn $report]
    set text "$begin\n"
    append text "* from build/layout/tetrail_routes.txt and build/layout/wires/tetrail.spice\n"
    dict for {name layers} $drawn {
        if {![dict exists $nodes $name]} {
            error "$report: no nodes are known for the route $name"
        }
        set names [dict get $nodes $name]
        set resistor [lindex $names 0]
        set chain [lrange $names 1 end]
        if {[llength $chain] != [llength $layers] + 1} {
            error "$report: $name has [llength $layers] runs, the netlist expects [expr {[llength $chain] - 1}]"
        }
        set index 0
        foreach run $layers {
            lassign $run level width length
            set suffix [expr {[llength $layers] > 1 ? "_m$level" : ""}]
            append text [format "%s%s %s %s sky130_fd_pr__res_generic_m%d w=%s l=%s\n" \
                $resistor $suffix [lindex $chain $index] [lindex $chain [expr {$index + 1}]] \
                $level $width $length]
            incr index
        }
    }
    set pairs [loads $wires]
    foreach key [lsort [dict keys $pairs]] {
        set value [dict get $pairs $key]
        lassign $key a b
        append text [format "cw_%s_%s %s %s %.3ff\n" [string tolower $a] [string tolower $b] \
            $a $b [expr {$value * 1e15}]]
    }
    append text "$end\n"
    return $text
}

# the generated part as it stands in a netlist
proc routes::committed {path} {
    variable begin
    variable end
    set text [read_text $path]
    set first [string first $begin $text]
    set last [string first $end $text]
    if {$first < 0 || $last < $first} {
        error "$path holds no part written by scripts/routes.tcl"
    }
    return [string range $text $first [expr {$last + [string length $end]}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set root [file dirname [file dirname [file normalize [info script]]]]
    set netlist [file join $root spice tetrail.spice]
    set text [routes::read_text $netlist]
    set old [routes::committed $netlist]
    set new [routes::block [file join $root build layout tetrail_routes.txt] \
        [file join $root build layout wires tetrail.spice]]
    set first [string first $old $text]
    set text [string replace $text $first [expr {$first + [string length $old] - 1}] $new]
    set handle [open $netlist w]
    puts -nonewline $handle $text
    close $handle
    puts "spice/tetrail.spice: routes and wire loads written"
}
