* toggles: pg dips once and the gate crosses VDD5/2 once, both in the window
* expect pg_toggles 1 0
* expect driver_toggles 1 0
.param vdd=1.8 vdd5=5 tb=1u
vpg pg 0 pwl(0 1.8 1.5u 1.8 1.6u 0.5 1.7u 1.8)
vsw VSW 0 1.8
xdut tetrail_stub
.subckt tetrail_stub
von5 on5 0 5
vonb5 onb5 0 0
vgate gate 0 pwl(0 5 2u 5 2.1u 2 2.2u 5)
.ends
.tran 10n 3.5u
.include ../../benches/measure/toggles.meas
.end
