* short_start: the switch current rises to 60 mA and stays, so the measure must fail
* expect fail
.param vdd=1.8 tend=24u
isense 0 sense pwl(0 0 5u 0 8u 60m)
vsense sense 0 0
.tran 1n 24u
.include ../../benches/measure/short_start.meas
.end
