* short_start: the switch turns off after its peak and comes back at 5 mA,
* so the time is void
* expect fail
.param vdd=1.8 tend=24u
isense 0 sense pwl(0 0 5u 0 8u 60m 8.02u 0 12u 0 12.1u 5m)
vsense sense 0 0
.tran 1n 24u
.include ../../benches/measure/short_start.meas
.end
