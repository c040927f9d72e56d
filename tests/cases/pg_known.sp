* pg: rises with vsw at 1.65 V and falls with vsw at 1.59 V, VCORE 1.8 V,
* which is 91.67 % and 60 mV of hysteresis
* expect rise_pct 91.667 0.01
* expect hyst_mv 60 0.1
* expect fall_mv 1590 0.1
.param vdd=1.8
vsw vsw 0 pwl(0 1.5 100u 1.7 200u 1.5)
vpg pg 0 pwl(0 0 75u 0 75.01u 1.8 155u 1.8 155.01u 0)
.tran 1u 200u
.include ../../benches/measure/pg.meas
.end
