# Pin names, directions and uses of the hard macro in each of its views

# port names of the subckt, in order
proc spice_pins {path} {
    set text [read_file $path]
    regsub -all {\n\+} $text " " text
    if {![regexp -line -nocase {^\.subckt\s+tetrail\s+(.*)$} $text -> ports]} {
        error "$path has no subckt tetrail"
    }
    set names {}
    foreach word [regexp -all -inline {\S+} $ports] {
        if {[string first = $word] >= 0} {
            break
        }
        lappend names $word
    }
    if {![llength $names]} {
        error "$path: subckt tetrail has no ports"
    }
    return $names
}

# direction and use of each PIN of MACRO tetrail, "none" where the LEF gives none
proc lef_pins {path} {
    set text [read_file $path]
    set pins [dict create]
    set macro ""
    set class ""
    set pin ""
    foreach line [split $text \n] {
        regsub {#.*} $line {} line
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words]} {
            continue
        }
        set key [lindex $words 0]
        set value [string trim [join [lrange $words 1 end]] " ;"]

        if {$macro eq ""} {
            if {$key eq "MACRO" && $value eq "tetrail"} {
                set macro open
            }
        } elseif {$pin eq ""} {
            switch -- $key {
                CLASS {
                    set class $value
                }
                PIN {
                    set pin $value
                    if {[dict exists $pins $pin]} {
                        error "$path: PIN $pin twice"
                    }
                    dict set pins $pin [dict create direction none use none]
                }
                END {
                    if {$value eq "tetrail"} {
                        set macro closed
                        break
                    }
                }
            }
        } else {
            switch -- $key {
                DIRECTION {
                    dict set pins $pin direction [string tolower $value]
                }
                USE {
                    dict set pins $pin use [string tolower $value]
                }
                END {
                    if {$value eq $pin} {
                        set pin ""
                    }
                }
            }
        }
    }

    if {$macro eq ""} {
        error "$path has no MACRO tetrail"
    }
    if {$macro ne "closed"} {
        error "$path: MACRO tetrail has no END"
    }
    if {$class ne "BLOCK"} {
        error "$path: MACRO tetrail is CLASS '$class', not BLOCK"
    }
    if {![dict size $pins]} {
        error "$path: MACRO tetrail has no PIN"
    }
    return $pins
}

# ports of module tetrail in order, each as name, direction and whether
# USE_POWER_PINS guards it
proc verilog_pins {path} {
    set text [read_file $path]
    regsub -all {/\*.*?\*/} $text {} text
    regsub -all -line {//.*$} $text {} text
    if {![regexp {\mmodule\s+tetrail\s*\(([^;]*)\)\s*;} $text -> header]} {
        error "$path has no module tetrail with a port list"
    }

    set ports {}
    set direction ""
    set guarded 0
    foreach line [split $header \n] {
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {[regexp {^`ifdef\s+USE_POWER_PINS$} $line]} {
            if {$guarded} {
                error "$path: USE_POWER_PINS opened twice"
            }
            set guarded 1
            continue
        }
        if {$line eq "`endif"} {
            if {!$guarded} {
                error "$path: `endif without `ifdef USE_POWER_PINS"
            }
            set guarded 0
            continue
        }
        if {[string index $line 0] eq "`"} {
            error "$path: unexpected directive in the port list: $line"
        }

        foreach item [split $line ,] {
            set item [string trim $item]
            if {$item eq ""} {
                continue
            }
            if {[regexp {^(input|output|inout)\s+(?:(?:wire|logic|tri)\s+)?(.*)$} $item -> direction rest]} {
                set item $rest
            } elseif {$direction eq ""} {
                error "$path: port '$item' has no direction"
            }
            if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $item]} {
                error "$path: cannot read port '$item'"
            }
            lappend ports [list $item $direction $guarded]
        }
    }
    if {$guarded} {
        error "$path: `ifdef USE_POWER_PINS without `endif"
    }
    if {![llength $ports]} {
        error "$path: module tetrail has no ports"
    }
    return $ports
}

# cells of a simple table row, split at the columns of its border
proc table_cells {line columns} {
    set cells {}
    foreach column $columns next [lrange $columns 1 end] {
        set last [expr {$next eq "" ? "end" : [lindex $next 0] - 1}]
        lappend cells [string trim [string range $line [lindex $column 0] $last]]
    }
    return $cells
}

# name, direction and use from the table of the Pins section that has Pin,
# Direction and Use columns
proc datasheet_pins {path} {
    set lines [split [read_file $path] \n]
    set start -1
    for {set index 0} {$index < [llength $lines] - 1} {incr index} {
        if {[lindex $lines $index] eq "Pins" && [regexp {^-{4,}$} [lindex $lines $index+1]]} {
            set start [expr {$index + 2}]
            break
        }
    }
    if {$start < 0} {
        error "$path has no Pins section"
    }

    # Tables of the section
    set tables {}
    set columns {}
    set part ""
    set header {}
    set rows {}
    for {set index $start} {$index < [llength $lines]} {incr index} {
        set line [lindex $lines $index]
        if {$part eq "" && [regexp {^[-=]{3,}$} [lindex $lines $index+1]] && $line ne ""} {
            break
        }
        if {[regexp {^=+( +=+)+$} $line]} {
            switch -- $part {
                "" {
                    set columns [regexp -all -indices -inline {=+} $line]
                    set part header
                    set header {}
                    set rows {}
                }
                header {
                    set part body
                }
                body {
                    lappend tables [list $header $rows]
                    set part ""
                }
            }
        } elseif {$part eq "header" && [string trim $line] ne ""} {
            set header [table_cells $line $columns]
        } elseif {$part eq "body" && [string trim $line] ne ""} {
            lappend rows [table_cells $line $columns]
        }
    }
    if {$part ne ""} {
        error "$path: a table in the Pins section has no closing border"
    }

    set found {}
    foreach table $tables {
        lassign $table header rows
        if {[lrange $header 0 2] eq {Pin Direction Use}} {
            lappend found $rows
        }
    }
    if {[llength $found] != 1} {
        error "$path: [llength $found] tables with Pin, Direction and Use columns in the Pins section, want one"
    }

    set pins {}
    foreach row [lindex $found 0] {
        lassign $row name direction use
        if {$name eq ""} {
            if {$direction ne "" || $use ne ""} {
                error "$path: a row of the pin table has no pin name"
            }
            continue
        }
        lappend pins [list $name [string tolower $direction] [string tolower $use]]
    }
    if {![llength $pins]} {
        error "$path: the pin table has no rows"
    }
    return $pins
}

# repeated names and names missing from or foreign to the subckt's
proc name_differences {source names order} {
    set found {}
    foreach name $order {
        if {$name ni $names} {
            lappend found "$name: missing from $source"
        }
    }
    foreach name [lsort -unique $names] {
        if {$name ni $order} {
            lappend found "$name: in $source but not a port of the subckt"
        }
        set count [llength [lsearch -all -exact $names $name]]
        if {$count > 1} {
            lappend found "$name: $count times in $source"
        }
    }
    return $found
}

# empty when the views agree, else the differences
proc differences {files} {
    foreach role {spice verilog lef datasheet} {
        set $role [dict get $files $role]
    }

    set order [spice_pins $spice]
    set view [verilog_pins $verilog]
    set layout [lef_pins $lef]
    set table [datasheet_pins $datasheet]
    set found {}

    # Names
    set view_names [lmap port $view {lindex $port 0}]
    lappend found {*}[name_differences "the datasheet table" [lmap row $table {lindex $row 0}] $order]
    lappend found {*}[name_differences "the Verilog view" $view_names $order]
    lappend found {*}[name_differences "the LEF" [dict keys $layout] $order]

    # Verilog port order
    set shared {}
    foreach name $view_names {
        if {$name in $order} {
            lappend shared $name
        }
    }
    set expected {}
    foreach name $order {
        if {$name in $view_names} {
            lappend expected $name
        }
    }
    if {$shared ne $expected} {
        lappend found "port order of the Verilog view: $shared, subckt: $expected"
    }

    # Direction and use against the datasheet
    foreach row $table {
        lassign $row name direction use
        if {$direction ni {input output inout}} {
            lappend found "$name direction: datasheet '$direction' is not input, output or inout"
        }
        if {$use ni {signal analog power ground}} {
            lappend found "$name use: datasheet '$use' is not signal, analog, power or ground"
        }

        if {[dict exists $layout $name]} {
            foreach what {direction use} want [list $direction $use] {
                set got [dict get $layout $name $what]
                if {$got ne $want} {
                    lappend found "$name $what: datasheet $want, LEF $got"
                }
            }
        }

        set index [lsearch -exact -index 0 $view $name]
        if {$index >= 0} {
            lassign [lindex $view $index] -> got guarded
            if {$got ne $direction} {
                lappend found "$name direction: datasheet $direction, Verilog view $got"
            }
            set supply [expr {$use in {power ground}}]
            if {$guarded && !$supply} {
                lappend found "$name: under USE_POWER_PINS in the Verilog view, but its use is $use"
            } elseif {!$guarded && $supply} {
                lappend found "$name: outside USE_POWER_PINS in the Verilog view, but its use is $use"
            }
        }
    }
    return $found
}

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]
source [file join $here harness.tcl]

set project [dict create \
    spice [file join $root spice tetrail.spice] \
    verilog [file join $root rtl tetrail.v] \
    lef [file join $root build layout tetrail.lef] \
    datasheet [file join $root doc datasheet.rst]]

# The project's views must agree, and fail while the LEF is not built
if {[catch {differences $project} found]} {
    report 0 pins_project $found
} else {
    report [expr {![llength $found]}] pins_project [join $found {; }]
}

# Known answers
# Each case replaces one file of the project's views, with the hand-written LEF
# in place of the built one, and must give exactly the differences listed or an
# error that matches. pins_absent.lef is never written.
foreach {name role file kind want} {
    pins_good          lef       pins_good.lef          differences {}
    pins_iref_input    lef       pins_iref_input.lef    differences {
        {IREF direction: datasheet inout, LEF input}
        {IREF use: datasheet analog, LEF signal}
    }
    pins_vss_power     lef       pins_vss_power.lef     differences {
        {VSS use: datasheet ground, LEF power}
    }
    pins_no_class      lef       pins_no_class.lef      differences {
        {VSW direction: datasheet inout, LEF none}
        {VSW use: datasheet power, LEF none}
    }
    pins_garbled       lef       pins_garbled.lef       error {has no PIN$}
    pins_absent        lef       pins_absent.lef        error {pins_absent.lef does not exist$}
    pins_no_qod        verilog   pins_no_qod.v          differences {
        {qod: missing from the Verilog view}
    }
    pins_vsw_unguarded verilog   pins_vsw_unguarded.v   differences {
        {VSW: outside USE_POWER_PINS in the Verilog view, but its use is power}
    }
    pins_iref_guarded  verilog   pins_iref_guarded.v    differences {
        {IREF: under USE_POWER_PINS in the Verilog view, but its use is analog}
    }
    pins_order         verilog   pins_order.v           differences {
        {port order of the Verilog view: on pg IREF VDD5 VCORE VSW VSS oc slew1 slew0 qod, subckt: on pg IREF VDD5 VCORE VSW VSS oc slew0 slew1 qod}
    }
    pins_pg_input      datasheet pins_pg_input.rst      differences {
        {pg direction: datasheet input, LEF output}
        {pg direction: datasheet input, Verilog view output}
    }
    pins_no_table      datasheet pins_no_table.rst      error {0 tables with Pin, Direction and Use columns}
} {
    set files [dict replace $project lef [file join $cases pins_good.lef] $role [file join $cases $file]]
    set refused [catch {differences $files} found]

    if {$kind eq "error"} {
        if {!$refused} {
            report 0 $name "no error, differences: [join $found {; }]"
        } else {
            report [regexp -- $want $found] $name "error '$found' does not match '$want'"
        }
    } elseif {$refused} {
        report 0 $name $found
    } else {
        set want [lsort $want]
        set found [lsort $found]
        report [expr {$found eq $want}] $name "differences: [join $found {; }]"
    }
}

finish
