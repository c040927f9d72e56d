* powerup_trip: a 0.9 V pulse on the VDD5-first case's oc is the higher of the two, 50 % of 1.8 V
* expect oc_pct 50 0.01
* expect oc_five_first_max 0.9 0.001
.param vdd=1.8
va oc_core_first 0 pwl(0 0 10u 0.2 20u 0)
vb oc_five_first 0 pwl(0 0 30u 0 31u 0.9 32u 0.9 33u 0)
.tran 100n 60u
.include ../../benches/measure/powerup_trip.meas
.end
