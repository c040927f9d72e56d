* discharge: the idle rail with qod high and with qod low, 1 nF and no load
.param vdd=1.8 vdd5=5 iref=1u
.param t_high=1u t_probe=45u t_low=60u w_on=35u
.include rig.inc
viref_en iref_en 0 1
vdd5 VDD5 0 {vdd5}
vcore vcore_src 0 {vdd}

* on with qod high, off at 36 us, a probe while off, qod low from 55 us, on
* again, off at 95 us
von on_in 0 pwl(0 0 {t_high} 0 {t_high+1n} {vdd} {t_high+w_on} {vdd} {t_high+w_on+1n} 0
+ {t_low} 0 {t_low+1n} {vdd} {t_low+w_on} {vdd} {t_low+w_on+1n} 0)
vslew0 slew0_in 0 0
vslew1 slew1_in 0 0
vqod qod_in 0 pwl(0 {vdd} 55u {vdd} 55.001u 0)

* 100 uA into the idle rail
iprobe 0 VSW pwl(0 0 {t_probe} 0 {t_probe+10n} 100u {t_probe+5u} 100u {t_probe+5u+10n} 0)

cdomain VSW 0 1n

* The time step is capped at 100 ns, not at the print step: each fast edge here
* is a source breakpoint or a transition that the error control refines.
.tran 20n {t_low+w_on+21u} 0 100n
.include measure/discharge.meas

.control
set num_threads=1
.endc
.end
