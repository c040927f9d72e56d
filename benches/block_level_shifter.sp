* level_shifter block bench
.param vdd=1.8 vdd5=5
.csparam half_core={vdd/2} half_five={vdd5/2}

* VDD5 first, VCORE later, then a collapse of VCORE at 110 us
V5 vdd5 0 pwl(0 0 5u {vdd5})
VC vcore 0 pwl(0 0 20u 0 25u {vdd} 110u {vdd} 111u 0 130u 0 135u {vdd})
VIC vcore vcore_dut 0

* core logic driving on
VIN in 0 pwl(0 0 60u 0 60.001u {vdd} 90u {vdd} 90.001u 0 100u 0 100.001u {vdd} 110u {vdd} 111u 0)
RIN in a 1k
XBUF a 0 0 vcore vcore on sky130_fd_sc_hd__buf_1

* mode pins at the default rate, qod high
X1 on vcore_dut vdd5 0 on5 onb5 core_low 0 0 vcore slew0_5 slew0b_5 slew1_5 dis5 level_shifter

* ramp driver gates
XL1 vdd5 on5 vdd5 vdd5 sky130_fd_pr__pfet_g5v0d10v5 W=2 L=1 nf=1
XL2 vdd5 onb5 vdd5 vdd5 sky130_fd_pr__pfet_g5v0d10v5 W=2 L=1 nf=1
XL3 0 onb5 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5 nf=1
XL4 0 onb5 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=2 L=1 nf=1

.control
set num_threads=1
save v(on) v(on5) v(vcore) i(V5) i(VIC)
tran 10n 150u

meas tran up_max max v(on5) from=0 to=55u
meas tran idd5_off avg i(V5) from=45u to=55u
meas tran icore_off avg i(VIC) from=45u to=55u
meas tran t_on trig v(on) val=$&half_core rise=1 td=55u targ v(on5) val=$&half_five rise=1 td=55u
meas tran idd5_on avg i(V5) from=75u to=85u
meas tran icore_on avg i(VIC) from=75u to=85u
meas tran t_off trig v(on) val=$&half_core fall=1 td=85u targ v(on5) val=$&half_five fall=1 td=85u
meas tran t_det trig v(vcore) val=$&half_core fall=1 td=105u targ v(on5) val=$&half_five fall=1 td=105u
meas tran det_max max v(on5) from=115u to=150u

* magnitudes in the units the names give
let delay_on_ns = t_on * 1e9
let delay_off_ns = t_off * 1e9
let det_delay_us = t_det * 1e6
let det_on5_v = det_max
let startup_on5_v = up_max
let idd5_ua = abs(idd5_off) * 1e6
if abs(idd5_on) > abs(idd5_off)
  let idd5_ua = abs(idd5_on) * 1e6
end
let icore_ua = abs(icore_off) * 1e6
if abs(icore_on) > abs(icore_off)
  let icore_ua = abs(icore_on) * 1e6
end
echo "delay_on_ns = $&delay_on_ns"
echo "delay_off_ns = $&delay_off_ns"
echo "det_delay_us = $&det_delay_us"
echo "det_on5_v = $&det_on5_v"
echo "startup_on5_v = $&startup_on5_v"
echo "idd5_ua = $&idd5_ua"
echo "icore_ua = $&icore_ua"
.endc
.end
