# Parameter extraction for model/tetrail.va from block simulations

namespace eval extract {}

proc extract::read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc extract::write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# A decimal number as ngspice prints it. Tcl's own test would also take hex,
# NaN and Inf, none of which a measure should ever hand us.
proc extract::number {text} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]} {
        return 0
    }
    return [expr {abs(double($text)) < 1e300}]
}

# measures from an ngspice log
# Every name asked for must appear once as "name = number"; a missing, repeated
# or garbled value is an error, because a failed measure must never become a
# parameter.
proc extract::measures {text names} {
    set found [dict create]
    foreach line [split $text "\n"] {
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)} $line -> name value]} {
            continue
        }
        if {$name ni $names} {
            continue
        }
        if {[dict exists $found $name]} {
            error "measure $name printed twice"
        }
        if {![number $value]} {
            error "measure $name is not a number: $value"
        }
        dict set found $name [expr {double($value)}]
    }
    foreach name $names {
        if {![dict exists $found $name]} {
            error "measure $name missing"
        }
    }
    return $found
}

# One ngspice run in batch: writes the deck to path, its log beside it as
# .log, and returns the named measures. A failed run, an error line in the log
# or a missing measure is a Tcl error. A singular matrix that gmin stepping gets
# past is only a warning, and the kit's buffers at ss give one at the first
# operating point, so it is not matched here.
proc extract::ngspice {path deck names} {
    write_text $path $deck
    set log "[file rootname $path].log"
    if {[catch {exec ngspice -b $path >& $log} message]} {
        error "ngspice failed on [file tail $path]: $message"
    }
    set text [read_text $log]
    if {[regexp -line {^.*([Ee]rror|[Ff]atal|[Tt]imestep too small|aborted).*$} $text bad]} {
        error "[file tail $path]: $bad"
    }
    if {[catch {measures $text $names} values]} {
        error "[file tail $path]: $values"
    }
    return $values
}

# header fit
# Three gate voltages that pass the same saturated current at three source
# voltages give the threshold at zero bias and the body factor, and the on
# resistance at full gate drive gives beta. The two depend on each other
# through the overdrive, so we iterate; it settles in a few passes.
#   saturation: vg = vs + vth(vs) + sqrt(2 i / beta)
#   triode:     1 / ron = beta (vg - vs - vth(vs) - vds / 2)
#   body:       vth(vs) = vth0 + gamma (sqrt(phi + vs) - sqrt(phi))
proc extract::body_term {phi vs} {
    expr {sqrt($phi + $vs) - sqrt($phi)}
}

proc extract::header {points current ron vg_on vs_on vds_on phi} {
    if {[llength $points] < 2} {
        error "header fit needs two saturation points at least"
    }
    if {$ron <= 0 || $current <= 0} {
        error "header fit needs a positive on resistance and current"
    }
    set beta 0.1
    for {set pass 0} {$pass < 50} {incr pass} {
        set overdrive [expr {sqrt(2.0 * $current / $beta)}]

        # least squares of y = vth0 + gamma b
        set n 0
        set sum_b 0.0
        set sum_y 0.0
        set sum_bb 0.0
        set sum_by 0.0
        foreach {vs vg} $points {
            set b [body_term $phi $vs]
            set y [expr {$vg - $vs - $overdrive}]
            incr n
            set sum_b [expr {$sum_b + $b}]
            set sum_y [expr {$sum_y + $y}]
            set sum_bb [expr {$sum_bb + $b * $b}]
            set sum_by [expr {$sum_by + $b * $y}]
        }
        set det [expr {$n * $sum_bb - $sum_b * $sum_b}]
        if {abs($det) < 1e-12} {
            error "header fit needs saturation points at different source voltages"
        }
        set gamma [expr {($n * $sum_by - $sum_b * $sum_y) / $det}]
        set vth0 [expr {($sum_y - $gamma * $sum_b) / $n}]

        set vth_on [expr {$vth0 + $gamma * [body_term $phi $vs_on]}]
        set drive [expr {$vg_on - $vs_on - $vth_on - $vds_on / 2.0}]
        if {$drive <= 0} {
            error "header fit: no gate drive left at the on point"
        }
        set beta_next [expr {1.0 / ($ron * $drive)}]
        if {abs($beta_next - $beta) < 1e-9 * $beta} {
            set beta $beta_next
            break
        }
        set beta $beta_next
    }
    return [dict create beta $beta vth0 $vth0 gamma $gamma]
}

# rise-time agreement, as a magnitude in %
proc extract::rise_error_pct {model transistors} {
    if {$transistors <= 0 || $model <= 0} {
        error "rise times must be positive: model $model, transistors $transistors"
    }
    expr {abs($model - $transistors) / $transistors * 100.0}
}

# worst rise-time agreement over several rates, from model and transistor pairs
proc extract::worst_rise_error_pct {pairs} {
    if {[llength $pairs] == 0 || [llength $pairs] % 2 != 0} {
        error "rise times must come in model and transistor pairs: $pairs"
    }
    set worst 0.0
    foreach {model transistors} $pairs {
        if {![number $model] || ![number $transistors]} {
            error "rise times must be numbers: model $model, transistors $transistors"
        }
        set worst [expr {max($worst, [rise_error_pct $model $transistors])}]
    }
    return $worst
}
