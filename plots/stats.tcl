# Figures read from ngspice logs, and their sample statistics

source [file join [file dirname [file dirname [file normalize [info script]]]] model extract.tcl]

namespace eval stats {}

proc stats::number {text} {
    extract::number $text
}

# value of "NAME = number" in a log, which must be printed exactly once
proc stats::figure {path name} {
    if {[catch {extract::measures [extract::read_text $path] [list $name]} values]} {
        error "$path: $values"
    }
    dict get $values $name
}

# count, mean, sample standard deviation (n - 1), minimum and maximum
proc stats::summary {values} {
    set count [llength $values]
    if {$count < 2} {
        error "need at least two values for a deviation, got $count"
    }
    foreach value $values {
        if {![number $value]} {
            error "'$value' is not a number"
        }
    }

    set sum 0.0
    set least [lindex $values 0]
    set greatest $least
    foreach value $values {
        set sum [expr {$sum + $value}]
        if {$value < $least} {
            set least $value
        }
        if {$value > $greatest} {
            set greatest $value
        }
    }
    set mean [expr {$sum / $count}]

    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    set sigma [expr {sqrt($squares / ($count - 1))}]

    return [dict create count $count mean $mean sigma $sigma \
        min [expr {double($least)}] max [expr {double($greatest)}]]
}
