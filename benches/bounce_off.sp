* bounce_off: 300 mVpp, 1 ns edges, 50 MHz on the core rail for 2 us, switch off
.param vdd=1.8 vdd5=5 iref=1u tb=10u

* core rail with bounce from tb on
vcore vcore_dc 0 {vdd}
vbounce vcore_src vcore_dc pwl(0 0 0.5n 0.15 9.5n 0.15 10.5n -0.15 19.5n -0.15 20n 0) td={tb} r=0
.include rig.inc
.include default_modes.inc
viref_en iref_en 0 1
* VDD5 ramps from 0 V, so the off state is the one a power-up leaves
vdd5 VDD5 0 pwl(0 0 2u {vdd5})

von on_in 0 0

cdomain VSW 0 1n

* The time step is capped at 50 ns, not at the print step: each fast edge here
* is a source breakpoint or a transition that the error control refines.
.tran 10n 12u 5u 50n
.include measure/toggles.meas
.include measure/rail.meas

.control
set num_threads=1
.endc
.end
