* powerup_trip: the VCORE-first case powers up tripped at 1.5 V late in the run, the other stays low
* expect oc_pct 83.33 0.01
* expect oc_core_first_max 1.5 0.001
.param vdd=1.8
va oc_core_first 0 pwl(0 0 50u 0 51u 1.5 60u 1.5)
vb oc_five_first 0 pwl(0 0 30u 0.3 40u 0)
.tran 100n 60u
.include ../../benches/measure/powerup_trip.meas
.end
