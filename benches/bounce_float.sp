* bounce_float: 300 mVpp, 1 ns edges, 50 MHz on the core rail for 2 us, switch off with qod low
.param vdd=1.8 vdd5=5 iref=1u tb=10u

* core rail with bounce from tb on
vcore vcore_dc 0 {vdd}
vbounce vcore_src vcore_dc pwl(0 0 0.5n 0.15 9.5n 0.15 10.5n -0.15 19.5n -0.15 20n 0) td={tb} r=0
.include rig.inc
viref_en iref_en 0 1
* The rail starts empty from a DC operating point. A VDD5 power-up with qod low
* leaves 48 mV (tt) to 91 mV (ff_hot) on the floating rail, and this bench
* judges only what the bounce adds to an empty one.
vdd5 VDD5 0 {vdd5}

* The rail starts empty with qod high, then floats from 1 us.
von on_in 0 0
vslew0 slew0_in 0 0
vslew1 slew1_in 0 0
vqod qod_in 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)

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
