* macro_rise: the extracted macro alone, turn-on into 1 nF and a 10 mA sink
.param vdd=1.8 vdd5=5 iref=1u

vdd5 VDD5 0 {vdd5}
vcore vcore_src 0 {vdd}
vsense vcore_src VCORE 0
biref IREF 0 i={iref}*min(1, max(v(IREF), 0)/0.3)

* logic inputs through 1 kohm with 1 ns edges, default rate, discharge on
von on_in 0 pwl(0 0 1u 0 1.001u {vdd})
ron on_in on 1k
rslew0 slew0 0 1k
rslew1 slew1 0 1k
vqod qod_in 0 {vdd}
rqod qod_in qod 1k

xdut on pg IREF VDD5 VCORE VSW 0 oc slew0 slew1 qod tetrail
cpg pg 0 5f
coc oc 0 5f

* 10 mA sink with a 0.1 V knee
vload VSW load 0
bload load 0 i=10m*min(1, max(v(load), 0)/0.1)
cdomain VSW 0 1n

.tran 20n 40u 0 100n
.include measure/rise.meas

.control
set num_threads=1
.endc
.end
