* rail: +5 mV peak against -25 mV, the negative side is larger
* expect rail_mv 25 0.01
.param tb=1u
vsw VSW 0 pwl(0 0.1 1u 0 1.5u 0.005 2u -0.025 3u 0)
.tran 10n 3.5u
.include ../../benches/measure/rail.meas
.end
