* top: the macro with its sequencer in d_cosim, into 1 nF and a 10 mA sink
.param vdd=1.8 vdd5=5 iref=1u
.include rig.inc

* VDD5 ramps from 0 V, so the trip latch starts as a power-up leaves it
vdd5 VDD5 0 pwl(0 0 2u {vdd5})
vcore vcore_src 0 {vdd}

* Cases: enable and disable, a one-cycle disable from ON, and a request with
* the reference missing, which must end in a fault with the rail off.
* Requests change between clock edges on purpose.
ven en_in 0 pwl(0 0 5.3u 0 5.301u {vdd} 61.3u {vdd} 61.301u 0 72.3u 0 72.301u {vdd}
+ 127.3u {vdd} 127.301u 0 128.3u 0 128.301u {vdd} 188.3u {vdd} 188.301u 0
+ 198.3u 0 198.301u {vdd} 273.3u {vdd} 273.301u 0)
viref_en iref_en 0 pwl(0 1 193u 1 193.01u 0)

* the sequencer's rate and discharge settings: the default rate, qod high
vset_slew1 set_slew1 0 0
vset_slew0 set_slew0 0 0
vset_qod set_qod 0 {vdd}

.include sequencer.inc

* 10 mA sink with a 0.1 V knee, on for the whole run
vload VSW load 0
bload load 0 i=10m*min(1, max(v(load), 0)/0.1)
cdomain VSW 0 1n

.tran 100n 278u

.include measure/top.meas

.control
set num_threads=1
.endc
.end
