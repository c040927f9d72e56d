* short_start: the switch current rises from 0 at 5 us to 60 mA at 8 us and
* falls to 0 in 20 ns, so it is off 0.02 us after its peak
* expect peak_ma 60 0.05
* expect off_us 0.02 0.001
.param vdd=1.8 tend=24u
isense 0 sense pwl(0 0 5u 0 8u 60m 8.02u 0)
vsense sense 0 0
.tran 1n 24u
.include ../../benches/measure/short_start.meas
.end
