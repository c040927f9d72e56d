# Runs the bench measurements on decks with known answers (tests/cases) and
# compares each printed figure with the answer written in the deck:
#   * expect NAME VALUE TOLERANCE   the figure must lie within TOLERANCE of VALUE
#   * expect fail                   ngspice must report an error or a failed measure
# A case named in tests/misses.txt is a known miss: it is run and reported,
# and does not fail the run.

set here [file dirname [file normalize [info script]]]
set cases [lsort [glob -directory [file join $here cases] *.sp]]
if {![llength $cases]} {
    puts stderr "no test cases in [file join $here cases]"
    exit 1
}

set misses {}
set missfile [file join $here misses.txt]
if {[file exists $missfile]} {
    set handle [open $missfile]
    foreach line [split [read $handle] \n] {
        set line [string trim $line]
        if {$line ne "" && [string index $line 0] ne "#"} {
            lappend misses [lindex $line 0]
        }
    }
    close $handle
}

proc expectations {path} {
    set handle [open $path]
    set found {}
    foreach line [split [read $handle] \n] {
        if {[regexp {^\*\s+expect\s+fail\s*$} $line]} {
            lappend found fail
        } elseif {[regexp {^\*\s+expect\s+(\w+)\s+(\S+)\s+(\S+)\s*$} $line -> name value tolerance]} {
            lappend found [list $name $value $tolerance]
        } elseif {[regexp {^\*\s+expect\b} $line]} {
            error "$path: unreadable expectation: $line"
        }
    }
    close $handle
    if {![llength $found]} {
        error "$path has no expectation"
    }
    return $found
}

# ngspice prints "name = value" for each measure, and "failed" or an error
# line where one could not be taken
proc run_case {path} {
    set folder [file dirname $path]
    set status [catch {exec ngspice -b [file tail $path] 2>@1} output options]
    set failed [expr {$status != 0 || [regexp -nocase -line {^\s*(error|.*failed!)} $output]}]
    set values {}
    foreach line [split $output \n] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)(\s|$)} $line -> name value]} {
            dict set values [string tolower $name] $value
        }
    }
    return [list $failed $values $output]
}

set passed 0
set failed 0
set missed 0
foreach path $cases {
    set name [file rootname [file tail $path]]
    set problems {}
    if {[catch {expectations $path} wanted]} {
        lappend problems $wanted
    } else {
        set pwd [pwd]
        cd [file dirname $path]
        lassign [run_case $path] error values output
        cd $pwd
        foreach expectation $wanted {
            if {$expectation eq "fail"} {
                if {!$error} {
                    lappend problems "expected a failure, ngspice ran clean"
                }
                continue
            }
            lassign $expectation figure value tolerance
            if {$error} {
                lappend problems "ngspice reported an error or a failed measure"
                break
            }
            if {![dict exists $values $figure]} {
                lappend problems "$figure was not printed"
            } elseif {abs([dict get $values $figure] - $value) > $tolerance} {
                lappend problems "$figure = [dict get $values $figure], expected $value within $tolerance"
            }
        }
    }
    if {![llength $problems]} {
        puts "pass  $name"
        incr passed
    } elseif {$name in $misses} {
        puts "miss  $name (listed in tests/misses.txt): [join $problems {; }]"
        incr missed
    } else {
        puts "FAIL  $name: [join $problems {; }]"
        incr failed
    }
}

puts "listed misses: $missed"
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
