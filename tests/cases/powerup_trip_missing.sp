* powerup_trip: the VDD5-first case's oc is not in the run, so the figure must fail
* expect fail
.param vdd=1.8
va oc_core_first 0 pwl(0 0 10u 0.2 20u 0)
.tran 100n 60u
.include ../../benches/measure/powerup_trip.meas
.end
