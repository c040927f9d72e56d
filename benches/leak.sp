* leak: current into the domain through the off switch, rail held at 0 V
.param vdd=1.8 vdd5=5 iref=1u
.include rig.inc
.include default_modes.inc
viref_en iref_en 0 1
* VDD5 ramps from 0 V, so the off state is the one a power-up leaves
vdd5 VDD5 0 pwl(0 0 2u {vdd5})

vcore vcore_src 0 {vdd}
von on_in 0 0
vhold VSW 0 0

.tran 100n 20u
.include measure/leak.meas

.control
set num_threads=1
.endc
.end
