* rise_modes: turn-on at each rate into 1 nF and a 10 mA sink, then into each rate's largest decoupling
.param vdd=1.8 vdd5=5 iref=1u

* on periods into 1 nF (t, from on rising, for w) and into the largest decoupling (b, for v)
.param t00=1u w00=35u t01=51u w01=20u t10=86u w10=50u t11=151u w11=62u
.param b00=233u v00=22u b01=275u v01=14u b10=309u v10=30u b11=359u v11=36u
.param c00=6n c01=3n c10=9n c11=11n

.include rig.inc
viref_en iref_en 0 1
vdd5 VDD5 0 {vdd5}
vcore vcore_src 0 {vdd}
vqod qod_in vcore_src 0

* The rate bits change only while off, 10 us before each on period, and each
* period ends some microseconds after the slowest corner's gate or 90 % point.
von on_in 0 pwl(0 0
+ {t00} 0 {t00+1n} {vdd} {t00+w00} {vdd} {t00+w00+1n} 0
+ {t01} 0 {t01+1n} {vdd} {t01+w01} {vdd} {t01+w01+1n} 0
+ {t10} 0 {t10+1n} {vdd} {t10+w10} {vdd} {t10+w10+1n} 0
+ {t11} 0 {t11+1n} {vdd} {t11+w11} {vdd} {t11+w11+1n} 0
+ {b00} 0 {b00+1n} {vdd} {b00+v00} {vdd} {b00+v00+1n} 0
+ {b01} 0 {b01+1n} {vdd} {b01+v01} {vdd} {b01+v01+1n} 0
+ {b10} 0 {b10+1n} {vdd} {b10+v10} {vdd} {b10+v10+1n} 0
+ {b11} 0 {b11+1n} {vdd} {b11+v11} {vdd} {b11+v11+1n} 0)
vslew0 slew0_in 0 pwl(0 0
+ {t01-10u} 0 {t01-10u+1n} {vdd} {t10-10u} {vdd} {t10-10u+1n} 0 {t11-10u} 0 {t11-10u+1n} {vdd}
+ {b00-10u} {vdd} {b00-10u+1n} 0 {b01-10u} 0 {b01-10u+1n} {vdd} {b10-10u} {vdd} {b10-10u+1n} 0
+ {b11-10u} 0 {b11-10u+1n} {vdd})
vslew1 slew1_in 0 pwl(0 0
+ {t10-10u} 0 {t10-10u+1n} {vdd} {b00-10u} {vdd} {b00-10u+1n} 0
+ {b10-10u} 0 {b10-10u+1n} {vdd})

* 10 mA sink with a 0.1 V knee
vload VSW load 0
bload load 0 i=10m*min(1, max(v(load), 0)/0.1)
cdomain VSW 0 1n

* Each rate's largest decoupling is switched in while the rail is at 0 V, 5 us
* before its on period, and out 15 us after it, when the rail is empty again.
.model decoupling_switch sw(vt=0.5 vh=0.1 ron=0.01 roff=1e12)
vbig00 big00 0 pwl(0 0 {b00-5u} 0 {b00-5u+1n} 1 {b00+v00+15u} 1 {b00+v00+15u+1n} 0)
sbig00 VSW big00_c big00 0 decoupling_switch
cbig00 big00_c 0 {c00-1n}
vbig01 big01 0 pwl(0 0 {b01-5u} 0 {b01-5u+1n} 1 {b01+v01+15u} 1 {b01+v01+15u+1n} 0)
sbig01 VSW big01_c big01 0 decoupling_switch
cbig01 big01_c 0 {c01-1n}
vbig10 big10 0 pwl(0 0 {b10-5u} 0 {b10-5u+1n} 1 {b10+v10+15u} 1 {b10+v10+15u+1n} 0)
sbig10 VSW big10_c big10 0 decoupling_switch
cbig10 big10_c 0 {c10-1n}
vbig11 big11 0 pwl(0 0 {b11-5u} 0 {b11-5u+1n} 1 {b11+v11+15u} 1 {b11+v11+15u+1n} 0)
sbig11 VSW big11_c big11 0 decoupling_switch
cbig11 big11_c 0 {c11-1n}

* The time step is capped at 100 ns, not at the print step: each fast edge here
* is a source breakpoint or a transition that the error control refines.
.tran 20n {b11+v11+5u} 0 100n
.include measure/modes.meas

.control
set num_threads=1
.endc
.end
