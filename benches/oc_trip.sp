* oc_trip: load current ramped slowly through the trip, header current when oc rises
.param vdd=1.8 vdd5=5 iref=1u
.include rig.inc
.include default_modes.inc
viref_en iref_en 0 1
vdd5 VDD5 0 {vdd5}

vcore vcore_src 0 {vdd}
von on_in 0 pwl(0 0 1u 0 1.001u {vdd})

* 10 mA until the rail has settled, then 2 mA/us up to 120 mA, with a 0.1 V knee
vramp load_ma 0 pwl(0 10 25u 10 80u 120)
vload VSW load 0
bload load 0 i=1m*v(load_ma)*min(1, max(v(load), 0)/0.1)
cdomain VSW 0 1n

* The time step is capped at 100 ns, not at the print step: each fast edge here
* is a source breakpoint or a transition that the error control refines.
.tran 20n 85u 0 100n
.include measure/oc_trip.meas

.control
set num_threads=1
.endc
.end
