* gate: the gate climbs 5 V in 20 us from 1 us, so it is within 0.5 V of VDD5
* 18 us after on rises at 1 us
* expect gate_us 18 0.02
.param vdd=1.8 vdd5=5
von on 0 pwl(0 0 1u 0 1.001u 1.8)
.subckt gate_stub
vgate gate 0 pwl(0 0 1u 0 21u 5)
.ends
xdut gate_stub
.tran 10n 40u
.include ../../benches/measure/gate.meas
.end
