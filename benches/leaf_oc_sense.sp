* leaf_oc_sense: header current at which the trip latch sets, the drawn array as the header
.param vdd=1.8 vdd5=5
vdd5 VDD5 0 {vdd5}
vcore vcore_src 0 {vdd}
vsense vcore_src VCORE 0

* on from 1 us, and the bias up 2 us later as bias_mirror brings it
von5 on5 0 pwl(0 0 1u 0 1.01u {vdd5})
vonb5 onb5 0 pwl(0 {vdd5} 1u {vdd5} 1.01u 0)
vbias_ok bias_ok 0 pwl(0 0 3u 0 3.01u {vdd5})

* the isense and itrip legs of bias_mirror at tt, 0.169 and 0.138 uA
iisense VDD5 isense pwl(0 0 3u 0 3.01u 0.169u)
iitrip VDD5 itrip pwl(0 0 3u 0 3.01u 0.138u)

* header gate taken to VDD5 as the ramp driver leaves it, and the stage's straps
vgate gate 0 pwl(0 0 5u 0 20u {vdd5})
xheader gate vd vs 0 vd_tap vs_tap switch_array
rvcore VCORE vd sky130_fd_pr__res_generic_m4 w=20 l=23.5
rvsw vs VSW sky130_fd_pr__res_generic_m3 w=20 l=23.5

xdut on5 onb5 bias_ok isense itrip gate vd_tap vs_tap onb5_drv oc VCORE VDD5 0 oc_sense

* next stages: the ramp driver's input pair on onb5_drv, a core-domain input on oc
xload_p VDD5 onb5_drv VDD5 VDD5 sky130_fd_pr__pfet_g5v0d10v5 W=2 L=1 nf=1
xload_n 0 onb5_drv 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=5 L=0.5 nf=2
coc oc 0 5f

* 10 mA until the rail has settled, then 2 mA/us up to 120 mA, with a 0.1 V knee
vramp load_ma 0 pwl(0 10 25u 10 80u 120)
vload VSW load 0
bload load 0 i=1m*v(load_ma)*min(1, max(v(load), 0)/0.1)
cdomain VSW 0 1n

* The time step is capped at 100 ns, not at the print step: each fast edge here
* is a source breakpoint or a transition that the error control refines.
.tran 20n 85u 0 100n
.include measure/oc_trip.meas

.control
set num_threads=1
.endc
.end
