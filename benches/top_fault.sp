* top_fault: the macro with its sequencer in d_cosim, a short in ON, recovery, a quick re-enable and a ramp onto a charged rail
.param vdd=1.8 vdd5=5 iref=1u
.include rig.inc

* VDD5 ramps from 0 V, so the trip latch starts as a power-up leaves it
vdd5 VDD5 0 pwl(0 0 2u {vdd5})
vcore vcore_src 0 {vdd}
viref_en iref_en 0 1

* A: enable, ON, then 1 ohm across VSW at 62 us: trip, FAULT with fault_oc.
* B: enable low, the short removed, enable high: a clean start to ON.
* C: enable low for 5 us, back two cycles after on falls: ON again, no trip.
* D: from 206 us the domain draws its 10 mA only while released, as a domain
* behind isolation does. An on period at slew 10 with qod low, then enable low
* for 20 us, leaves the rail charged. The next ramp sees pg within a few
* microseconds, before the gate can carry the load, and must still reach ON.
ven en_in 0 pwl(0 0 5.3u 0 5.301u {vdd} 72.3u {vdd} 72.301u 0 80.3u 0 80.301u {vdd}
+ 140.3u {vdd} 140.301u 0 145.3u 0 145.301u {vdd} 205.3u {vdd} 205.301u 0 210.3u 0 210.301u {vdd}
+ 285.3u {vdd} 285.301u 0 305.3u 0 305.301u {vdd})
vshort short_en 0 pwl(0 0 62u 0 62.01u 1 76u 1 76.01u 0)

* the sequencer's rate and discharge settings: the default until D, then slew 10, qod low
vset_slew1 set_slew1 0 pwl(0 0 201.3u 0 201.301u {vdd})
vset_slew0 set_slew0 0 0
vset_qod set_qod 0 pwl(0 {vdd} 201.3u {vdd} 201.301u 0)
vload_always load_always 0 pwl(0 1 206u 1 206.01u 0)

.include sequencer.inc

* 10 mA sink with a 0.1 V knee, on until D and then while iso_n is high, and the short
vload VSW load 0
bload load 0 i=10m*min(1, max(v(load), 0)/0.1)*max(v(load_always), min(1, max(v(iso_n), 0)/{vdd}))
cdomain VSW 0 1n
bshort VSW 0 i=v(VSW)*v(short_en)/1

.tran 100n 385u

.include measure/top_fault.meas

.control
set num_threads=1
.endc
.end
