* turnoff: on falls at 50 us, the switch current dips below 100 uA, comes back
* to 200 uA and falls through 100 uA for the last time at 50.35 us
* expect toff_us 0.3495 0.002
.param vdd=1.8
von on 0 pwl(0 1.8 50u 1.8 50.001u 0)
isense 0 sense pwl(0 10m 50.1u 10m 50.2u 50u 50.25u 200u 50.45u 0)
vsense sense 0 0
.tran 1n 53u
.include ../../benches/measure/turnoff.meas
.end
