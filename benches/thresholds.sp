* thresholds: VDD5 at which bias_ok asserts, VCORE at which the core rail is seen
.param vdd=1.8 vdd5=5 iref=1u
.include rig.inc
.include default_modes.inc
cdomain VSW 0 1n
viref_en iref_en 0 1

* on is held high, because the bias and so bias_ok run only while the switch is on
von on_in 0 {vdd}

* VDD5 ramps up under a present core rail, then the core rail drops out and
* ramps back at 9 mV/us, so the detector's delay of at most 0.5 us reads as
* under 5 mV
vdd5 VDD5 0 pwl(0 0 2u 0 202u {vdd5})
vcore vcore_src 0 pwl(0 {vdd} 220u {vdd} 221u 0 230u 0 430u {vdd} 440u {vdd})

bok_probe ok_probe 0 v=v(xdut.bias_ok)
blow_probe low_probe 0 v=v(xdut.core_low)

.tran 100n 440u
.include measure/thresholds.meas

.control
set num_threads=1
.endc
.end
