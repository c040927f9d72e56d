* leaf_bias_mirror: iramp against IREF at the default rate, the mirror loaded by its next stages
.param vdd=1.8 vdd5=5

vdd5 VDD5 0 {vdd5}
vcore VCORE 0 {vdd}

* the bench's 1 uA sink, with 0.3 V of compliance as in rig.inc
viref IREF iref_sink 0
biref iref_sink 0 i=1u*min(1, max(v(iref_sink), 0)/0.3)

* on from 1 us, rate at its default (slew 00)
von5 on5 0 pwl(0 0 1u 0 1.001u {vdd5})
vonb5 onb5 0 pwl(0 {vdd5} 1u {vdd5} 1.001u 0)
vslew0 slew0_5 0 0
vslew0b slew0b_5 0 {vdd5}
vslew1 slew1_5 0 0

xdut IREF VDD5 VCORE 0 iramp itail ibias bias_ok isense itrip on5 onb5 slew0_5 slew0b_5 slew1_5
+ bias_mirror

* The next stages as sources at their levels in the macro at tt: iramp where
* the ramp driver holds it while ramping, the others while on.
vramp iramp 0 {vdd5/2}
vtail itail 0 2.5
vbias ibias 0 0.1
vsense isense 0 1.0
vtrip itrip 0 3.2
cok bias_ok 0 20f

.tran 20n 20u 0 100n
.meas tran iramp_a avg i(vramp) from=15u to=20u
.meas tran iref_a avg i(viref) from=15u to=20u
.meas tran ratio param='abs(iramp_a/iref_a)'
.meas tran ratio_err_pct param='100*abs(abs(iramp_a/iref_a)/3 - 1)'

.control
set num_threads=1
.endc
.end
