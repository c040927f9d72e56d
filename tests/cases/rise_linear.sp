* rise: a linear 0 to 1.8 V ramp over 8 us is 6.4 us from 10 to 90 %,
* and 10.8 mA at the pin against 10 mA in the load is 0.8 mA above it; on
* rises through 0.9 V at 1.005 us and pg at 10.505 us, 9.5 us later (pg's fall
* at 31.005 us or on's at 30.005 us would read 30 or a negative figure)
* expect rise_us 6.4 0.01
* expect inrush_ma 0.8 0.005
* expect pg_us 9.5 0.01
.param vdd=1.8
vsw VSW 0 pwl(0 0 2u 0 10u 1.8)
isense 0 sense pwl(0 0 2u 0 6u 10.8m 10u 10.2m)
vsense sense 0 0
iload 0 load pwl(0 0 2u 0 6u 10m 10u 10m)
vload load 0 0
von on 0 pwl(0 0 1u 0 1.01u 1.8 30u 1.8 30.01u 0)
vpg pg 0 pwl(0 0 10.5u 0 10.51u 1.8 31u 1.8 31.01u 0)
.tran 10n 40u
.include ../../benches/measure/rise.meas
.end
