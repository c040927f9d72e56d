* rise: the rail never reaches 90 %, so the measure must fail
* expect fail
.param vdd=1.8
vsw VSW 0 pwl(0 0 2u 0 10u 1.5)
isense 0 sense 1m
vsense sense 0 0
iload 0 load 1m
vload load 0 0
von on 0 pwl(0 0 1u 0 1.01u 1.8)
vpg pg 0 pwl(0 0 10.5u 0 10.51u 1.8)
.tran 10n 40u
.include ../../benches/measure/rise.meas
.end
