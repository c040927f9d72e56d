* oc_trip: the load ramps 2 mA/us from 10 mA at 20 us, oc is high from the
* start, falls at 5 us and rises again at 40 us, at 50 mA
* expect trip_ma 50.0 0.05
.param vdd=1.8
vload_ma load_ma 0 pwl(0 10 20u 10 75u 120)
voc oc 0 pwl(0 1.8 5u 1.8 5.001u 0 40u 0 40.001u 1.8)
.tran 10n 80u
.include ../../benches/measure/oc_trip.meas
.end
