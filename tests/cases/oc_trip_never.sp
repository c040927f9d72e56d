* oc_trip: oc is high from the start and never rises, so the measure must fail
* expect fail
.param vdd=1.8
vload_ma load_ma 0 pwl(0 10 20u 10 75u 120)
voc oc 0 1.8
.tran 10n 80u
.include ../../benches/measure/oc_trip.meas
.end
