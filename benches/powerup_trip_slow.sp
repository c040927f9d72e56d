* powerup_trip_slow: the trip latch after power-up in both supply orders, VDD5 ramped in 1 ms
.param vdd=1.8 vdd5=5 iref=1u
.include powerup_case.inc

* VCORE first, then VDD5 first with VCORE 20 us after it settles
vdd5_core_first supply5_core_first 0 pwl(0 0 10u 0 1.01m {vdd5})
vcore_core_first core_core_first 0 {vdd}
xcore_first supply5_core_first core_core_first oc_core_first powerup_case
vdd5_five_first supply5_five_first 0 pwl(0 0 10u 0 1.01m {vdd5})
vcore_five_first core_five_first 0 pwl(0 0 1.03m 0 1.04m {vdd})
xfive_first supply5_five_first core_five_first oc_five_first powerup_case

* With a step of 1 us, ngspice took the latch to its balanced point in one
* step at ff_hot_rc_high, as it did on the 10 us ramp, so the step is capped at
* 100 ns here too.
.tran 100n 1.1m 0 100n
.include measure/powerup_trip.meas

.control
set num_threads=1
.endc
.end
