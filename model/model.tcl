# model bench: block simulations, model parameters, rise on the model and on the transistors
set root [pwd]
source [file join $root model extract.tcl]

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_VDD5} {
    if {![info exists env($name)]} {
        puts stderr "model: $name is not set"
        exit 1
    }
}
set dir $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)
set vdd5 $env(SIGNOFF_VDD5)
set osdi [file join $root build model tetrail.osdi]
if {![file exists $osdi]} {
    puts stderr "model: $osdi is missing (make model)"
    exit 1
}

# a bench deck with its relative includes made absolute and its own parameters,
# control block and end dropped, so that the corner's header rules
proc bench_body {path} {
    global root
    set body ""
    foreach line [lrange [split [extract::read_text $path] "\n"] 1 end] {
        if {[regexp {^\.include\s+(\S+)} $line -> file]} {
            set file [file join [file dirname $path] $file]
            if {![file exists $file]} {
                set file [file join $root [lindex $line 1]]
            }
            if {[file tail $file] eq "rig.inc"} {
                append body [bench_body $file] "\n"
            } else {
                append body ".include [file normalize $file]\n"
            }
            continue
        }
        if {[regexp {^\.param} $line]} {
            regsub -all {\m(vdd|vdd5)=\S+} $line {} line
            if {[string trim $line] eq ".param"} {
                continue
            }
        }
        if {[regexp {^\.(control|endc|end)\M} $line] || [regexp {^\s*set num_threads} $line]} {
            continue
        }
        append body $line "\n"
    }
    return $body
}

# one ngspice run; returns the named measures
proc simulate {name body control names {osdi ""}} {
    global dir env
    set deck "* $name\n"
    append deck ".include $env(SIGNOFF_HEADER)\n"
    append deck ".include $env(SIGNOFF_NETLIST)\n"
    append deck $body "\n"
    append deck ".control\n"
    if {$osdi ne ""} {
        append deck "pre_osdi $osdi\n"
    }
    append deck "set num_threads=1\n$control\n.endc\n.end\n"
    if {[catch {extract::ngspice [file join $dir $name.sp] $deck $names} values]} {
        puts stderr "model: $values"
        exit 1
    }
    return $values
}

set load 10e-3

# ramp current at each rate, and the reference pin
# Each rate bit reaches bias_mirror as a VDD5 level, slew0 with its complement.
set rates {00 01 10 11}
set body "
vdd5 VDD5 0 $vdd5
vcore VCORE 0 $vdd
biref IREF 0 i=1u*min(1, max(v(IREF), 0)/0.3)
vslew0 slew0_5 0 0
vslew0b slew0b_5 0 $vdd5
vslew1 slew1_5 0 0
xbias IREF VDD5 VCORE 0 iramp itail ibias bias_ok VDD5 VDD5 VDD5 0 slew0_5 slew0b_5 slew1_5 bias_mirror
vramp iramp 0 [expr {$vdd5 / 2.0}]
vtail itail 0 [expr {$vdd5 / 2.0}]
vbias ibias 0 [expr {$vdd5 / 2.0}]
"
set control ""
set names {iref_pin_v}
foreach rate $rates {
    lassign [split $rate ""] slew1 slew0
    append control "alter vslew0 dc = [expr {$slew0 * $vdd5}]\n"
    append control "alter vslew0b dc = [expr {(1 - $slew0) * $vdd5}]\n"
    append control "alter vslew1 dc = [expr {$slew1 * $vdd5}]\n"
    append control "tran 100n 20u\n"
    append control "meas tran iramp_${rate}_a avg i(vramp) from=15u to=20u\n"
    if {$rate eq "00"} {
        append control "meas tran iref_pin_v avg v(IREF) from=15u to=20u\n"
    }
    lappend names iramp_${rate}_a
}
set mirror [simulate mirror $body $control $names]
foreach rate $rates {
    set iramp($rate) [expr {abs([dict get $mirror iramp_${rate}_a])}]
}
set v_ref [expr {$vdd5 - [dict get $mirror iref_pin_v]}]

# header in saturation at three source voltages
set fractions {0.1 0.5 0.9}
set body "
vgate gate 0 0
vdrain vd 0 $vdd
vsource vs 0 0
xheader gate vd vs 0 vd_tap vs_tap switch_array
"
set control ""
set names {}
foreach fraction $fractions {
    set index [expr {int($fraction * 10)}]
    append control "alter vsource dc = [expr {$fraction * $vdd}]\ndc vgate 0 $vdd5 2m\n"
    append control "meas dc vg_$index find v(gate) when i(vdrain)=-$load\n"
    lappend names vg_$index
}
set saturation [simulate header_saturation $body $control $names]
set points {}
foreach fraction $fractions {
    set index [expr {int($fraction * 10)}]
    lappend points [expr {$fraction * $vdd}] [dict get $saturation vg_$index]
}

# the rise bench at one rate
set rise_body [bench_body [file join $root benches rise.sp]]
if {![regexp -line {^\.tran \S+ ([0-9.]+)u(?: 0 \S+)?$} $rise_body -> rise_stop_us]} {
    puts stderr "model: the rise bench has no .tran line in us"
    exit 1
}

# The rise bench's stop time is sized for the default 3 uA, so a slower rate
# runs longer in proportion to its measured ramp current. A ramp current that
# has collapsed is still cut off at 200 us.
proc rate_body {body rate} {
    global iramp rise_stop_us
    set stop [expr {min(200.0, $rise_stop_us * max(1.0, 3e-6 / $iramp($rate)))}]
    regsub -line {^\.tran (\S+) \S+( 0 \S+)?$} $body ".tran \\1 [format %.0f $stop]u\\2" body

    # rate bits at the corner's vdd, qod high
    set level(0) 0
    set level(1) "{vdd}"
    lassign [split $rate ""] slew1 slew0
    set sources "vslew0 slew0_in 0 $level($slew0)\n"
    append sources "vslew1 slew1_in 0 $level($slew1)\n"
    append sources "vqod qod_in vcore_src 0"
    if {![regsub -line {^\.include \S*/default_modes\.inc$} $body $sources body]} {
        puts stderr "model: the rise bench does not include default_modes.inc"
        exit 1
    }
    return $body
}

# transistor rise at each rate
foreach rate $rates {
    set transistors($rate) [dict get [simulate rise_transistors_$rate [rate_body $rise_body $rate] "" {rise_us}] rise_us]
}

# header on resistance at full gate drive, 10 mA from the source
set body "
vgate gate 0 $vdd5
vdrain vd 0 $vdd
isink vs 0 $load
xheader gate vd vs 0 vd_tap vs_tap switch_array
"
set control "
tran 10n 1u
meas tran vs_on find v(vs) at=1u
"
set on_state [simulate header_on $body $control {vs_on}]
set vs_on [dict get $on_state vs_on]
set ron [expr {($vdd - $vs_on) / $load}]

# rail metal in series with the header, the kit's resistors at the corner
set body ""
set control "op\n"
set names {}
foreach {file name} {power_stage rvcore power_stage rvsw tetrail rroute_vcore tetrail rroute_vsw} {
    set text [extract::read_text [file join $root spice $file.spice]]
    if {![regexp -line "^$name \\S+ \\S+ (sky130_fd_pr__res_generic_m\\d \\S+ \\S+)$" $text -> device]} {
        puts stderr "model: no $name resistor in spice/$file.spice"
        exit 1
    }
    append body "$name ${name}_a 0 $device\ni$name 0 ${name}_a $load\n"
    append control "let ${name}_ohm = v(${name}_a) / $load\nprint ${name}_ohm\n"
    lappend names ${name}_ohm
}
set metal [simulate rail_metal $body $control $names]
set r_metal 0.0
foreach name $names {
    set r_metal [expr {$r_metal + [dict get $metal $name]}]
}

set phi 0.8
set fit [extract::header $points $load $ron $vdd5 $vs_on [expr {$vdd - $vs_on}] $phi]

# gate capacitance halfway up the ramp, stage as drawn
set vs_mid [expr {0.5 * $vdd}]
set vg_mid [dict get $saturation vg_5]
set body "
.include [file join $root spice power_stage.spice]
vgate gate 0 dc $vg_mid ac 1
vcore VCORE 0 $vdd
vrail VSW 0 $vs_mid
vdd5 VDD5 0 $vdd5
vonb onb5 0 0
iramp VDD5 iramp 3u
xstage onb5 iramp gate VCORE VSW VDD5 0 vd_tap vs_tap onb5 VSW power_stage
"
set control {
ac lin 1 100k 100k
let omega = 2 * pi * 100e3
let c_total = abs(imag(i(vgate))) / omega
let c_source = abs(imag(i(vrail))) / omega
let c_drain = abs(imag(i(vcore))) / omega
print c_total c_source c_drain
}
set capacitance [simulate gate_ac $body $control {c_total c_source c_drain}]
set c_gs [dict get $capacitance c_source]
set c_gd [dict get $capacitance c_drain]
set c_ramp [expr {[dict get $capacitance c_total] - $c_gs - $c_gd}]
if {$c_ramp <= 0} {
    puts stderr "model: gate capacitance to ground came out at $c_ramp F"
    exit 1
}

# turn-off: the gate pulled down from its on level into the bench load
set body "
.include [file join $root spice power_stage.spice]
vdd5 VDD5 0 $vdd5
vsense vcore_src VCORE 0
vcore vcore_src 0 $vdd
biref IREF 0 i=1u*min(1, max(v(IREF), 0)/0.3)
xbias IREF VDD5 VCORE 0 iramp itail ibias bias_ok VDD5 VDD5 VDD5 0 0 VDD5 0 bias_mirror
vtail itail 0 [expr {$vdd5 / 2.0}]
vbias ibias 0 [expr {$vdd5 / 2.0}]
vonb onb5 0 pwl(0 $vdd5 1u $vdd5 1.001u 0 60u 0 60.001u $vdd5)
xstage onb5 iramp gate VCORE VSW VDD5 0 vd_tap vs_tap onb5 VSW power_stage
vload VSW load 0
bload load 0 i=10m*min(1, max(v(load), 0)/0.1)
cdomain VSW 0 1n
.save v(gate) v(onb5)
"
set control "
tran 5n 61u 0 50n
meas tran gate_on_v find v(gate) at=59.9u
let gate_half_v = gate_on_v / 2
meas tran gate_half_s trig v(onb5) val=[expr {$vdd5 / 2.0}] rise=1 targ v(gate) val=\$&gate_half_v fall=last
"
set turnoff [simulate turnoff $body $control {gate_on_v gate_half_s}]
set tau_off [expr {[dict get $turnoff gate_half_s] / log(2)}]

# power-good thresholds, the pg bench as it stands
set thresholds [simulate pg [bench_body [file join $root benches pg.sp]] "" {rise_pct hyst_mv}]
set pg_rise [expr {[dict get $thresholds rise_pct] / 100.0}]
set pg_hyst [expr {[dict get $thresholds hyst_mv] / 1000.0}]

# trip current, the oc_trip bench as it stands
set trip_ma [dict get [simulate oc_trip [bench_body [file join $root benches oc_trip.sp]] "" {trip_ma}] trip_ma]

# the model card
set card ".model tetrail_model tetrail_va
+ v_ref=$v_ref
+ ramp_ratio_00=[expr {$iramp(00) / 1e-6}] ramp_ratio_01=[expr {$iramp(01) / 1e-6}]
+ ramp_ratio_10=[expr {$iramp(10) / 1e-6}] ramp_ratio_11=[expr {$iramp(11) / 1e-6}]
+ c_ramp=$c_ramp c_gs=$c_gs c_gd=$c_gd tau_off=$tau_off
+ beta=[dict get $fit beta] vth0=[dict get $fit vth0] gamma=[dict get $fit gamma] phi=$phi
+ r_metal=$r_metal
+ i_trip=[expr {$trip_ma / 1000.0}]
+ pg_rise=$pg_rise pg_hyst=$pg_hyst
"
extract::write_text [file join $dir tetrail_model.spice] $card

# model rise at each rate, the same bench with the model in the macro's place
set model_body [regsub -all -line {^\.include .*/spice/(power_stage|tetrail)\.spice$} $rise_body {}]
if {![regsub -line {^xdut (.*) tetrail$} $model_body {ndut \1 tetrail_model} model_body]} {
    puts stderr "model: the rise bench has no xdut line to replace"
    exit 1
}
append model_body $card
foreach rate $rates {
    set model($rate) [dict get [simulate rise_model_$rate [rate_body $model_body $rate] "" {rise_us} $osdi] rise_us]
}

# figures
set pairs {}
foreach rate $rates {
    lappend pairs $model($rate) $transistors($rate)
}
puts [format "iramp_ua = %.4f" [expr {$iramp(00) * 1e6}]]
foreach rate $rates {
    puts [format "iramp_%s_ua = %.4f" $rate [expr {$iramp($rate) * 1e6}]]
}
puts [format "trip_ma = %.3f" $trip_ma]
puts [format "c_gate_pf = %.3f" [expr {($c_ramp + $c_gs + $c_gd) * 1e12}]]
puts [format "ron_ohm = %.4f" $ron]
puts [format "r_metal_ohm = %.4f" $r_metal]
puts [format "vth0_v = %.4f" [dict get $fit vth0]]
puts [format "tau_off_ns = %.3f" [expr {$tau_off * 1e9}]]
foreach rate $rates {
    puts [format "rise_transistors_%s_us = %.4f" $rate $transistors($rate)]
    puts [format "rise_model_%s_us = %.4f" $rate $model($rate)]
    puts [format "rise_error_%s_pct = %.3f" $rate [extract::rise_error_pct $model($rate) $transistors($rate)]]
}
puts [format "rise_transistors_us = %.4f" $transistors(00)]
puts [format "rise_model_us = %.4f" $model(00)]
puts [format "rise_error_pct = %.3f" [extract::rise_error_pct $model(00) $transistors(00)]]
puts [format "rise_error_rates_pct = %.3f" [extract::worst_rise_error_pct $pairs]]
