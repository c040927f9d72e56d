* short_on: 10 mA before the short at 30 us, 800 mA 10 ns later, a dip to
* 50 uA at 30.15 us, and the last fall through 100 uA at 30.4 us
* expect peak_ma 800 0.5
* expect off_us 0.4 0.002
.param vdd=1.8 ts=30u
isense 0 sense pwl(0 10m 30u 10m 30.01u 0.8 30.1u 0.8 30.15u 50u 30.2u 0.8 30.3u 0.8 30.4u 0)
vsense sense 0 0
.tran 1n 34u
.include ../../benches/measure/short_on.meas
.end
