# Known answers for the model's parameter extraction in model/extract.tcl

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]
source [file join $root model extract.tcl]
source [file join $here harness.tcl]

proc case_text {name} {
    global cases
    set handle [open [file join $cases $name]]
    set text [read $handle]
    close $handle
    return $text
}

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance * max(abs($b), 1e-30)}
}

# measures from a log
set values [extract::measures [case_text model_log_known.txt] {rise_us iramp_a}]
report [expr {[near [dict get $values rise_us] 7.693752 1e-9] && [near [dict get $values iramp_a] -3.000149e-6 1e-9]}] \
    measures_known $values
foreach {name text} {
    measures_failed model_log_failed.txt
    measures_twice model_log_twice.txt
    measures_missing model_log_missing.txt
} {
    report [catch {extract::measures [case_text $text] {rise_us iramp_a}}] $name "read without an error"
}

# header fit on a device with known parameters
proc synthetic {beta vth0 gamma phi current sources vg_on vds_on vdd} {
    set points {}
    foreach vs $sources {
        set vth [expr {$vth0 + $gamma * [extract::body_term $phi $vs]}]
        lappend points $vs [expr {$vs + $vth + sqrt(2.0 * $current / $beta)}]
    }
    set vs_on [expr {$vdd - $vds_on}]
    set vth_on [expr {$vth0 + $gamma * [extract::body_term $phi $vs_on]}]
    set ron [expr {1.0 / ($beta * ($vg_on - $vs_on - $vth_on - $vds_on / 2.0))}]
    return [list $points $ron $vs_on]
}

lassign [synthetic 0.6 0.7 0.55 0.8 0.01 {0.18 0.9 1.62} 5.0 0.008 1.8] points ron vs_on
set fit [extract::header $points 0.01 $ron 5.0 $vs_on 0.008 0.8]
report [expr {[near [dict get $fit beta] 0.6 1e-6] && [near [dict get $fit vth0] 0.7 1e-6] && [near [dict get $fit gamma] 0.55 1e-6]}] \
    header_known $fit

# the same points in the other order
set reversed {}
foreach {vs vg} $points {
    set reversed [linsert $reversed 0 $vs $vg]
}
set fit [extract::header $reversed 0.01 $ron 5.0 $vs_on 0.008 0.8]
report [expr {[near [dict get $fit gamma] 0.55 1e-6]}] header_reversed $fit

# half the on resistance is twice beta
set fit [extract::header $points 0.01 [expr {$ron / 2.0}] 5.0 $vs_on 0.008 0.8]
report [expr {[dict get $fit beta] > 1.1}] header_half_ron $fit

# no body effect reads as none
lassign [synthetic 0.3 0.8 0.0 0.8 0.01 {0.2 1.6} 4.5 0.01 1.98] points ron vs_on
set fit [extract::header $points 0.01 $ron 4.5 $vs_on 0.01 0.8]
report [expr {abs([dict get $fit gamma]) < 1e-6 && [near [dict get $fit vth0] 0.8 1e-6]}] header_no_body $fit

foreach {name arguments} {
    header_one_point  {{0.9 2.1} 0.01 0.8 5.0 1.79 0.01 0.8}
    header_same_point {{0.9 2.1 0.9 2.1} 0.01 0.8 5.0 1.79 0.01 0.8}
    header_no_ron     {{0.18 1.5 1.62 3.1} 0.01 0 5.0 1.79 0.01 0.8}
} {
    report [catch {extract::header {*}$arguments}] $name "fitted without an error"
}

# rise error, a magnitude against the transistors
report [near [extract::rise_error_pct 8.0 10.0] 20.0 1e-9] rise_error_below [extract::rise_error_pct 8.0 10.0]
report [near [extract::rise_error_pct 10.0 8.0] 25.0 1e-9] rise_error_above [extract::rise_error_pct 10.0 8.0]
report [catch {extract::rise_error_pct 8.0 0}] rise_error_zero "accepted a zero rise"

# worst rise error over the rates
set pairs [case_text model_rates_known.txt]
report [near [extract::worst_rise_error_pct $pairs] 12.5 1e-9] worst_rates_known [extract::worst_rise_error_pct $pairs]
report [near [extract::worst_rise_error_pct {9.0 10.0 10.0 8.0}] 25.0 1e-9] worst_last [extract::worst_rise_error_pct {9.0 10.0 10.0 8.0}]
report [near [extract::worst_rise_error_pct {10.0 8.0 9.0 10.0}] 25.0 1e-9] worst_first [extract::worst_rise_error_pct {10.0 8.0 9.0 10.0}]
foreach {name pairs} [list \
    worst_empty {} \
    worst_unpaired {7.7 7.9 4.0} \
    worst_garbled [case_text model_rates_garbled.txt] \
    worst_zero {7.7 7.9 4.0 0} \
] {
    report [catch {extract::worst_rise_error_pct $pairs}] $name "gave a worst error"
}

finish
