* oc_trip: oc is high from the start and never rises, so the measure must fail
* expect fail
.param vdd=1.8
isense 0 sense pwl(0 10m 20u 10m 75u 120m)
vsense sense 0 0
voc oc 0 1.8
.tran 10n 80u
.include ../../benches/measure/oc_trip.meas
.end
