# Figures read from ngspice logs, and their sample statistics

namespace eval stats {}

# A decimal number as ngspice prints it. Tcl's own test would also take hex,
# NaN and Inf, none of which a measure should ever hand us.
proc stats::number {text} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]} {
        return 0
    }
    return [expr {abs(double($text)) < 1e300}]
}

# value of "NAME = number" in a log, which must be printed exactly once
proc stats::figure {path name} {
    set handle [open $path]
    set text [read $handle]
    close $handle

    set found [regexp -all -inline -line "^\\s*[string tolower $name]\\s*=\\s*(\\S*)" [string tolower $text]]
    if {![llength $found]} {
        error "$path: no value of $name"
    }
    if {[llength $found] > 2} {
        error "$path: $name is printed more than once"
    }
    set value [lindex $found 1]
    if {![number $value]} {
        error "$path: $name reads '$value', not a number"
    }
    return $value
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
