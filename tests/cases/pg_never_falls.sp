* pg: rises and never falls, so the falling trip is not found
* expect fail
.param vdd=1.8
vsw vsw 0 pwl(0 1.5 100u 1.7 200u 1.5)
vpg pg 0 pwl(0 0 75u 0 75.01u 1.8)
.tran 1u 200u
.include ../../benches/measure/pg.meas
.end
