* short_on: 1 ohm closed across the switched rail while on, switch current until it is off
.param vdd=1.8 vdd5=5 iref=1u ts=30u
.include rig.inc
.include default_modes.inc
viref_en iref_en 0 1
vdd5 VDD5 0 {vdd5}

vcore vcore_src 0 {vdd}
von on_in 0 pwl(0 0 1u 0 1.001u {vdd})

* 10 mA sink with a 0.1 V knee
vload VSW load 0
bload load 0 i=10m*min(1, max(v(load), 0)/0.1)
cdomain VSW 0 1n

* the short, a conductance ramped from 0 to 1 S over 10 ns
vshort short_s 0 pwl(0 0 {ts} 0 {ts+10n} 1)
bshort VSW 0 i=v(VSW)*v(short_s)

* The time step is capped at 50 ns, not at the print step: each fast edge here
* is a source breakpoint or a transition that the error control refines.
.tran 10n 34u 0 50n
.include measure/short_on.meas

.control
set num_threads=1
.endc
.end
