* rise: the rail rises as in rise_linear, but pg never rises, so the measure
* must fail
* expect fail
.param vdd=1.8
vsw VSW 0 pwl(0 0 2u 0 10u 1.8)
isense 0 sense pwl(0 0 2u 0 6u 10.8m 10u 10.2m)
vsense sense 0 0
iload 0 load pwl(0 0 2u 0 6u 10m 10u 10m)
vload load 0 0
von on 0 pwl(0 0 1u 0 1.01u 1.8 30u 1.8 30.01u 0)
vpg pg 0 0
.tran 10n 40u
.include ../../benches/measure/rise.meas
.end
