* powerup_trip: the trip latch after power-up in both supply orders, VDD5 ramped in 10 us
.param vdd=1.8 vdd5=5 iref=1u
.include powerup_case.inc

* VCORE first, then VDD5 first with VCORE 20 us after it settles
vdd5_core_first supply5_core_first 0 pwl(0 0 10u 0 20u {vdd5})
vcore_core_first core_core_first 0 {vdd}
xcore_first supply5_core_first core_core_first oc_core_first powerup_case
vdd5_five_first supply5_five_first 0 pwl(0 0 10u 0 20u {vdd5})
vcore_five_first core_five_first 0 pwl(0 0 40u 0 50u {vdd})
xfive_first supply5_five_first core_five_first oc_five_first powerup_case

* With a step of 1 us, ngspice took a solidly untripped latch to its balanced
* point in one step during the 10 us ramp, so the step is capped at 100 ns.
.tran 20n 60u 0 100n
.include measure/powerup_trip.meas

.control
set num_threads=1
.endc
.end
