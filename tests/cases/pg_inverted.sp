* pg: an inverted output falls at 1.65 V and rises at 1.59 V, so the
* hysteresis reads negative
* expect hyst_mv -60 0.1
* expect rise_pct 88.333 0.01
.param vdd=1.8
vsw vsw 0 pwl(0 1.5 100u 1.7 200u 1.5)
vpg pg 0 pwl(0 1.8 75u 1.8 75.01u 0 155u 0 155.01u 1.8)
.tran 1u 200u
.include ../../benches/measure/pg.meas
.end
