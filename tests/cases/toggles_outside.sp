* toggles: every level swings before the window opens and rests after it
* expect pg_toggles 0 0
* expect driver_toggles 0 0
.param vdd=1.8 vdd5=5 tb=1u
vpg pg 0 pwl(0 0 0.5u 1.8)
vsw VSW 0 1.8
xdut tetrail_stub
.subckt tetrail_stub
von5 on5 0 pwl(0 0 0.5u 5)
vonb5 onb5 0 pwl(0 5 0.5u 0)
vgate gate 0 pwl(0 0 0.5u 5)
.ends
.tran 10n 3.5u
.include ../../benches/measure/toggles.meas
.end
