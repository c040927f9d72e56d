# Datasheet plots from the transistor runs, or from the model's sweep with the argument drop

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source [file join $root plots stats.tcl]

set corners {tt ss_cold ss_hot ff_hot}
set out build/plots
set pictures doc/plots
set drop_data build/model/records/drop.txt
set stage_cells {level_shifter bias_mirror ramp_driver switch_array pg_comparator oc_sense}

# Okabe-Ito colours, one for each corner
set colours {#000000 #0072b2 #d55e00 #009e73}

proc fail {message} {
    puts stderr "plots: $message"
    exit 1
}

# numeric rows of a whitespace table, after an optional header of names
proc read_rows {path columns {names {}}} {
    if {![file readable $path]} {
        fail "$path is missing"
    }
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle

    set rows {}
    set header [llength $names]
    foreach line $lines {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {$header} {
            if {[string tolower [join $line " "]] ne [string tolower [join $names " "]]} {
                fail "$path: header '$line', expected '[join $names " "]'"
            }
            set header 0
            continue
        }
        if {[llength $line] != $columns} {
            fail "$path: '$line' has [llength $line] columns, expected $columns"
        }
        foreach field $line {
            if {![stats::number $field]} {
                fail "$path: '$field' is not a number"
            }
        }
        lappend rows $line
    }
    if {[llength $rows] < 2} {
        fail "$path holds [llength $rows] rows of data"
    }
    return $rows
}

proc write_rows {path rows} {
    set handle [open $path w]
    foreach row $rows {
        puts $handle [join $row " "]
    }
    close $handle
}

# A plot deck is written from a bench deck, so that each circuit lives once:
# the bench's title line and control block are replaced, its includes are made
# relative to build/plot_decks (outside build/plots, which signoff empties
# before it runs), and edits (a list of pattern and replacement
# pairs, each of which must match once) change what the plot needs changed.
set decks [file join build plot_decks]

proc plot_deck {bench name title edits control} {
    global root decks
    set path [file join $root benches $bench.sp]
    if {![file readable $path]} {
        fail "$path is missing"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set lines [split $text \n]
    set body "* $name: $title\n* written by plots/plots.tcl from benches/$bench.sp\n"
    set inside 0
    foreach line [lrange $lines 1 end] {
        if {[regexp {^\.control\M} $line]} {
            set inside 1
            continue
        }
        if {$inside} {
            if {[regexp {^\.endc\M} $line]} {
                set inside 0
            }
            continue
        }
        if {[regexp {^\.end\M} $line]} {
            continue
        }
        if {[regexp {^\.include\s+(\S+)$} $line -> file]} {
            set line ".include ../../benches/$file"
        }
        append body $line \n
    }
    foreach {pattern replacement} $edits {
        if {[regsub -all -line -- $pattern $body $replacement body] != 1} {
            fail "benches/$bench.sp: '$pattern' does not match once"
        }
    }
    append body ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n$control\n"
    append body "* Quit here: in batch mode ngspice runs the deck again after this block, and\n"
    append body "* that second pass fails the param measures and voids the run.\nquit\n.endc\n.end\n"
    file mkdir $decks
    set handle [open [file join $decks $name.sp] w]
    puts -nonewline $handle $body
    close $handle
}

proc write_decks {} {
    plot_deck rise plot_rise "turn-on waveform of the switched rail and the header gate" \
        {{^(\.include \S+/rise\.meas)$} "\\1\n.save v(xdut.gate)"} \
        "run\nwrdata rise.txt v(VSW) v(xdut.gate)"
    plot_deck pg plot_pg "power-good transfer with its hysteresis" \
        {{^(\.include \S+/pg\.meas)$} "\\1\n.save v(VCORE)"} \
        "run\nlet vsw_pct = 100*v(vsw)/v(VCORE)\nwrdata pg.txt vsw_pct v(pg)"
    plot_deck oc_trip plot_trip "header current, gate and oc through the trip" \
        {{^(\.include \S+/oc_trip\.meas)$} "\\1\n.save v(xdut.gate) i(vsense)"} \
        "run\nlet i_ma = abs(1000*i(vsense))\nwrdata trip.txt i_ma v(xdut.gate) v(oc) v(load_ma)"
    # each rate in turn, the rise bench's measures taken out so that each rate
    # prints its own rise once
    plot_deck rise plot_rates "turn-on of the switched rail at each ramp rate" \
        [list {^\.include \S+/default_modes\.inc$} "vslew0 slew0_in 0 0\nvslew1 slew1_in 0 0\nvqod qod_in vcore_src 0\n.csparam high=\{vdd\} low10=\{0.1*vdd\} high90=\{0.9*vdd\}" \
            {^\.include \S+/rise\.meas\n} "" \
            {^\.tran .*\n} ""] \
        [join {
            "foreach rate 00 01 10 11"
            "  if $rate eq 01"
            "    alter vslew0 dc = $&high"
            "  end"
            "  if $rate eq 10"
            "    alter vslew0 dc = 0"
            "    alter vslew1 dc = $&high"
            "  end"
            "  if $rate eq 11"
            "    alter vslew0 dc = $&high"
            "  end"
            "  tran 20n 45u 0 100n"
            "  meas tran t10 when v(VSW)=$&low10 rise=1"
            "  meas tran t90 when v(VSW)=$&high90 rise=1"
            "  let rise_us = (t90 - t10) * 1e6"
            "  echo \"rise_{$rate}_us = $&rise_us\""
            "  wrdata rate_{$rate}.txt v(VSW)"
            "end"} \n]
}

proc figure {bench corner name} {
    global out
    if {[catch {stats::figure [file join $out spec $bench $corner run.log] $name} value]} {
        fail $value
    }
    return $value
}

proc gnuplot {name script} {
    global out pictures
    set path [file join $out $name.gp]
    set picture [file join $pictures $name.png]
    set handle [open $path w]
    puts $handle "set terminal pngcairo size 640,400 font \"sans,9\" noenhanced"
    puts $handle "set output \"$picture\""
    puts $handle "set grid lc rgb \"#d8d8d8\""
    puts $handle $script
    close $handle

    file delete $picture
    if {[catch {exec gnuplot $path >@ stdout 2>@ stderr} message]} {
        fail "gnuplot $path failed: $message"
    }
    if {![file exists $picture] || [file size $picture] == 0} {
        fail "gnuplot $path wrote no $picture"
    }
    puts "wrote $picture ([file size $picture] bytes)"
}

# plot clause for one data file per corner
proc corner_lines {pattern using dash {titles {}}} {
    global corners colours
    set clauses {}
    foreach corner $corners colour $colours {
        set title [expr {[dict exists $titles $corner] ? "title \"[dict get $titles $corner]\"" : "notitle"}]
        lappend clauses "\"[format $pattern $corner]\" using $using with lines lw 1.5 dt $dash lc rgb \"$colour\" $title"
    }
    return $clauses
}

proc transistor_plots {} {
    global corners out pictures stage_cells

    write_decks
    set command [list signoff sim plots/plots.toml plot_rise plot_rates plot_pg plot_trip iq \
        --corner [join $corners ,] --samples 0 -j 4 --out $out]
    puts "running: $command"
    if {[catch {exec {*}$command 2>@1} output]} {
        puts $output
        fail "signoff sim failed"
    }
    puts $output

    # The leaves are extracted unless signoff names one among the schematics.
    set schematics {}
    regexp -line {Schematic of ([^;]*);} $output -> schematics
    set stage "extracted leaves"
    foreach cell $stage_cells {
        if {[string first $cell $schematics] >= 0} {
            set stage "schematic leaves"
        }
    }
    set where [join $corners " "]
    file mkdir $pictures

    # turn-on
    set titles {}
    foreach corner $corners {
        set rows {}
        foreach row [read_rows [file join $out spec plot_rise $corner rise.txt] 3 {time v(VSW) v(xdut.gate)}] {
            lassign $row time vsw gate
            lappend rows [list [expr {$time * 1e6}] $vsw $gate]
        }
        write_rows [file join $out rise_$corner.dat] $rows
        dict set titles $corner [format "%s, rise %.1f us" $corner [figure plot_rise $corner rise_us]]
    }
    set lines [concat \
        {{NaN with lines lw 1.5 dt 1 lc rgb "#606060" title "VSW"}} \
        {{NaN with lines lw 1.5 dt 2 lc rgb "#606060" title "gate"}} \
        [corner_lines $out/rise_%s.dat 1:2 1 $titles] \
        [corner_lines $out/rise_%s.dat 1:3 2]]
    gnuplot rise [join [list \
        "set title \"Turn-on into 1 nF and 10 mA, on rising at 1 us\\n$stage, signoff sim plot_rise, $where\"" \
        "set xlabel \"time (us)\"" \
        "set ylabel \"voltage (V)\"" \
        "set xrange \[0:30\]" \
        "set yrange \[0:6\]" \
        "set key top left" \
        "plot [join $lines {, }]"] \n]

    # turn-on at each ramp rate, typical corner
    set rates {00 3 01 6 10 2 11 1.6}
    set lines {}
    foreach {rate current} $rates colour {#000000 #0072b2 #d55e00 #009e73} {
        set rows {}
        foreach row [read_rows [file join $out spec plot_rates tt rate_$rate.txt] 2 {time v(VSW)}] {
            lassign $row time vsw
            lappend rows [list [expr {$time * 1e6}] $vsw]
        }
        write_rows [file join $out rate_$rate.dat] $rows
        set title [format "slew %s, %s uA, rise %.1f us" $rate $current [figure plot_rates tt rise_${rate}_us]]
        lappend lines "\"$out/rate_$rate.dat\" using 1:2 with lines lw 1.5 lc rgb \"$colour\" title \"$title\""
    }
    gnuplot rates [join [list \
        "set title \"Turn-on at each ramp rate into 1 nF and 10 mA, on rising at 1 us\\n$stage, signoff sim plot_rates, tt\"" \
        "set xlabel \"time (us)\"" \
        "set ylabel \"VSW (V)\"" \
        "set xrange \[0:45\]" \
        "set yrange \[0:2\]" \
        "set key bottom right" \
        "plot [join $lines {, }]"] \n]

    # power-good transfer
    set titles {}
    foreach corner $corners {
        write_rows [file join $out pg_$corner.dat] \
            [read_rows [file join $out spec plot_pg $corner pg.txt] 3 {time vsw_pct v(pg)}]
        dict set titles $corner [format "%s, rises at %.1f %%, hysteresis %.0f mV" $corner \
            [figure plot_pg $corner rise_pct] [figure plot_pg $corner hyst_mv]]
    }
    set rise [figure plot_pg tt rise_pct]
    set fall [figure plot_pg tt fall_pct]
    gnuplot pg_transfer [join [list \
        "set title \"Power-good against VSW, slow triangle\\n$stage, signoff sim plot_pg, $where\"" \
        "set xlabel \"VSW / VCORE (%)\"" \
        "set ylabel \"pg (V)\"" \
        "set xrange \[84:96\]" \
        "set yrange \[-0.2:2.8\]" \
        "set key top left" \
        "set style arrow 1 head filled size screen 0.012,25 lw 1.5 lc rgb \"#606060\"" \
        "set arrow from [expr {$rise + 0.3}],0.5 to [expr {$rise + 0.3}],1.1 arrowstyle 1" \
        "set arrow from [expr {$fall - 0.3}],1.1 to [expr {$fall - 0.3}],0.5 arrowstyle 1" \
        "set label \"rising\" at [expr {$rise + 0.5}],0.8 left" \
        "set label \"falling\" at [expr {$fall - 0.5}],0.8 right" \
        "plot [join [corner_lines $out/pg_%s.dat 2:3 1 $titles] {, }]"] \n]

    # overcurrent trip: the load ramps through the trip current, the latch turns
    # the gate off and the header current falls to zero
    set titles {}
    foreach corner $corners {
        set rows {}
        foreach row [read_rows [file join $out spec plot_trip $corner trip.txt] 5 {time i_ma v(xdut.gate) v(oc) v(load_ma)}] {
            lassign $row time current gate oc
            lappend rows [list [expr {$time * 1e6}] $current $gate $oc]
        }
        write_rows [file join $out trip_$corner.dat] $rows
        dict set titles $corner [format "%s, trips at %.1f mA" $corner [figure plot_trip $corner trip_ma]]
    }
    set lines [concat \
        {{NaN with lines lw 1.5 dt 1 lc rgb "#606060" title "header current"}} \
        {{NaN with lines lw 1.5 dt 2 lc rgb "#606060" title "gate"}} \
        [corner_lines $out/trip_%s.dat 1:2 1 $titles] \
        [string map {"using 1:3" "using 1:3 axes x1y2"} [corner_lines $out/trip_%s.dat 1:3 2]]]
    gnuplot trip [join [list \
        "set title \"Overcurrent trip, load ramped at 2 mA/us from 10 mA at 25 us\\n$stage, signoff sim plot_trip, $where\"" \
        "set xlabel \"time (us)\"" \
        "set ylabel \"header current (mA)\"" \
        "set y2label \"gate (V)\"" \
        "set xrange \[20:70\]" \
        "set yrange \[-60:140\]" \
        "set ytics 0,20,100" \
        "set y2range \[0:12\]" \
        "set y2tics 0,1,6" \
        "set key top left" \
        "plot [join $lines {, }]"] \n]

    # quiescent current
    set rows {}
    foreach corner $corners {
        set row [list $corner]
        foreach name {idd5_off idd5_on icore_off icore_on} {
            lappend row [format %.4f [expr {abs([figure iq $corner $name]) * 1e6}]]
        }
        lappend rows $row
    }
    write_rows [file join $out iq.dat] $rows
    gnuplot iq [join [list \
        "set title \"Quiescent current, load excluded\\n$stage, signoff sim iq, $where\"" \
        "set ylabel \"current (uA)\"" \
        "set yrange \[0:*\]" \
        "set style data histograms" \
        "set style histogram clustered gap 1" \
        "set style fill pattern border -1" \
        "set boxwidth 0.9" \
        "set key top left" \
        "set grid noxtics ytics" \
        "plot \"$out/iq.dat\" using 2:xtic(1) fs pattern 0 lc rgb \"#000000\" title \"VDD5 off\", \
            \"\" using 3 fs pattern 2 lc rgb \"#000000\" title \"VDD5 on\", \
            \"\" using 4 fs solid 0.35 lc rgb \"#0072b2\" title \"VCORE off\", \
            \"\" using 5 fs solid 0.8 lc rgb \"#0072b2\" title \"VCORE on\""] \n]
}

proc drop_plot {} {
    global drop_data out pictures
    if {![file exists $drop_data]} {
        fail "$drop_data is missing: run make records first"
    }
    set rows [read_rows $drop_data 3]
    file mkdir $out $pictures
    gnuplot drop [join [list \
        "set title \"On-state drop against load current\\nVerilog-A model with parameters from signoff sim model, make records\"" \
        "set xlabel \"load current (mA)\"" \
        "set ylabel \"drop (mV)\"" \
        "set xrange \[0:20\]" \
        "set yrange \[0:*\]" \
        "set key top left" \
        "set grid" \
        "plot \"$drop_data\" using 1:2 with lines lw 1.5 lc rgb \"#000000\" title \"tt\", \
            \"\" using 1:3 with lines lw 1.5 lc rgb \"#d55e00\" title \"ss\\_hot\""] \n]
}

if {[auto_execok gnuplot] eq ""} {
    fail "gnuplot is not installed (apt-get install gnuplot-nox)"
}

switch -- [lindex $argv 0] {
    "" {
        transistor_plots
    }
    drop {
        drop_plot
    }
    default {
        fail "unknown step '[lindex $argv 0]': give no argument, or drop"
    }
}
