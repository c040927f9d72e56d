* gate: on rises at 5 us, after the gate has begun to climb at 1 us, so the
* time is 19 - 5 = 14 us and not 18 us
* expect gate_us 14 0.02
.param vdd=1.8 vdd5=5
von on 0 pwl(0 0 5u 0 5.001u 1.8)
.subckt gate_stub
vgate gate 0 pwl(0 0 1u 0 21u 5)
.ends
xdut gate_stub
.tran 10n 40u
.include ../../benches/measure/gate.meas
.end
