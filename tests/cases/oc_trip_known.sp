* oc_trip: the switch current ramps 2 mA/us from 10 mA at 20 us, oc is high
* from the start, falls at 5 us and rises again at 40 us, at 50 mA
* expect trip_ma 50.0 0.05
.param vdd=1.8
isense 0 sense pwl(0 10m 20u 10m 75u 120m)
vsense sense 0 0
voc oc 0 pwl(0 1.8 5u 1.8 5.001u 0 40u 0 40.001u 1.8)
.tran 10n 80u
.include ../../benches/measure/oc_trip.meas
.end
