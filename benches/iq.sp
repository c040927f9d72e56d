* iq: quiescent current of both supplies, load excluded, off from power-up, on, and off again
.param vdd=1.8 vdd5=5 iref=1u
.include rig.inc
.include default_modes.inc
viref_en iref_en 0 1
* VDD5 ramps from 0 V with on low, because a DC start with VDD5 present can
* leave a latch balanced or a node where no power-up would put it
vdd5 VDD5 0 pwl(0 0 10u {vdd5})

vcore vcore_src 0 {vdd}
von on_in 0 pwl(0 0 60u 0 60.001u {vdd} 120u {vdd} 120.001u 0)

* 10 mA sink with a 0.1 V knee
vload VSW load 0
bload load 0 i=10m*min(1, max(v(load), 0)/0.1)
cdomain VSW 0 1n

* The time step is capped at 100 ns, not at the print step: each fast edge here
* is a source breakpoint or a transition that the error control refines.
.tran 20n 160u 0 100n
.include measure/iq.meas

.control
set num_threads=1
.endc
.end
