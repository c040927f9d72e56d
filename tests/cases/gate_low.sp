* gate: the gate stops at 4.3 V, never within 0.5 V of VDD5, so the measure must fail
* expect fail
.param vdd=1.8 vdd5=5
von on 0 pwl(0 0 1u 0 1.001u 1.8)
.subckt gate_stub
vgate gate 0 pwl(0 0 1u 0 18.2u 4.3)
.ends
xdut gate_stub
.tran 10n 40u
.include ../../benches/measure/gate.meas
.end
