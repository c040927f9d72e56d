* short_on: the switch current never falls after the short, so the measure must fail
* expect fail
.param vdd=1.8 ts=30u
isense 0 sense pwl(0 0 1u 0 2u 10m 30u 10m 30.01u 0.8)
vsense sense 0 0
.tran 1n 34u
.include ../../benches/measure/short_on.meas
.end
