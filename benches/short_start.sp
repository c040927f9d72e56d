* short_start: turn-on into a switched rail already shorted through 1 ohm
.param vdd=1.8 vdd5=5 iref=1u
.include rig.inc
.include default_modes.inc
viref_en iref_en 0 1
vdd5 VDD5 0 {vdd5}

vcore vcore_src 0 {vdd}
von on_in 0 pwl(0 0 1u 0 1.001u {vdd})

rshort VSW 0 1
cdomain VSW 0 1n

.tran 10n 24u
.param tend=24u
.include measure/short_start.meas

.control
set num_threads=1
.endc
.end
