# The rail resistors of spice/power_stage.spice must be the straps that
# layout/switch_array.tcl draws: same metal, width and reach. Run on the
# project's files, they must agree; run on each disagreeing pair in
# tests/cases, they must not.


# layer, width and reach of each rail as the layout script sets them
proc layout_straps {path} {
    set text [read_file $path]
    foreach name {vd_layer vs_layer rail_width rail_reach} {
        if {![regexp -line "^set $name (\\S+)" $text -> value]} {
            error "$path sets no $name"
        }
        set found($name) $value
    }
    foreach rail {vd vs} {
        if {![regexp {^metal([1-5])$} $found(${rail}_layer) -> level]} {
            error "$path: $rail is on $found(${rail}_layer), not a metal"
        }
        dict set straps $rail [list $level $found(rail_width) $found(rail_reach)]
    }
    return $straps
}

# the same from the resistor that stands for each rail
proc model_straps {path} {
    set text [read_file $path]
    foreach {rail pattern} {
        vd {^rvcore VCORE vd sky130_fd_pr__res_generic_m([1-5]) w=(\S+) l=(\S+)$}
        vs {^rvsw vs VSW sky130_fd_pr__res_generic_m([1-5]) w=(\S+) l=(\S+)$}
    } {
        if {![regexp -line $pattern $text -> level width length]} {
            error "$path has no rail resistor for $rail"
        }
        dict set straps $rail [list $level $width $length]
    }
    return $straps
}

# empty when they agree, else the differences
proc differences {layout model} {
    set drawn [layout_straps $layout]
    set modelled [model_straps $model]
    set found {}
    foreach rail {vd vs} {
        foreach what {metal width length} a [dict get $drawn $rail] b [dict get $modelled $rail] {
            if {![string is double -strict $a] || ![string is double -strict $b]} {
                error "$rail $what is not a number: '$a' and '$b'"
            }
            if {abs($a - $b) > 1e-9} {
                lappend found "$rail $what: drawn $a, modelled $b"
            }
        }
    }
    return $found
}

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]
source [file join $here harness.tcl]

# the project's own pair must agree
if {[catch {differences [file join $root layout switch_array.tcl] [file join $root spice power_stage.spice]} found]} {
    report 0 straps_project $found
} else {
    report [expr {![llength $found]}] straps_project [join $found {; }]
}

# each case must disagree, or fail to be read
foreach {name layout model} {
    straps_wider_model    switch_array.tcl straps_wider.spice
    straps_wrong_metal    switch_array.tcl straps_wrong_metal.spice
    straps_longer_reach   straps_longer_reach.tcl power_stage.spice
    straps_no_resistor    switch_array.tcl straps_no_resistor.spice
    straps_no_width       straps_no_width.tcl power_stage.spice
} {
    set layout [expr {[file exists [file join $cases $layout]] ? [file join $cases $layout] : [file join $root layout $layout]}]
    set model [expr {[file exists [file join $cases $model]] ? [file join $cases $model] : [file join $root spice $model]}]
    if {[catch {differences $layout $model} found]} {
        report 1 $name ""
    } else {
        report [expr {[llength $found] > 0}] $name "no difference found"
    }
}

finish
