* short_on: the switch turns off 0.2 us after the short and comes back on at
* 31 us, so the time is void
* expect fail
.param vdd=1.8 ts=30u
isense 0 sense pwl(0 10m 30u 10m 30.01u 0.8 30.2u 0 31u 0 31.1u 10m)
vsense sense 0 0
.tran 1n 34u
.include ../../benches/measure/short_on.meas
.end
