* toggles: on5, onb5 and the gate each cross once, pg steady low
* expect pg_toggles 0 0
* expect driver_toggles 3 0
.param vdd=1.8 vdd5=5 tb=1u
vpg pg 0 0.1
vsw VSW 0 0
xdut tetrail_stub
.subckt tetrail_stub
von5 on5 0 pwl(0 0 1.5u 0 1.6u 5)
vonb5 onb5 0 pwl(0 5 1.5u 5 1.6u 0)
vgate gate 0 pwl(0 0 2u 0 2.5u 5)
.ends
.tran 10n 3.5u
.include ../../benches/measure/toggles.meas
.end
