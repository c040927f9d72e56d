* rail: +15 mV peak against -5 mV, the positive side is larger
* expect rail_mv 15 0.01
.param tb=1u
vsw VSW 0 pwl(0 0.1 1u 0 1.5u 0.015 2u -0.005 3u 0)
.tran 10n 3.5u
.include ../../benches/measure/rail.meas
.end
