* leaf_level_shifter: on to on5 delay of the level shifter alone
.param vdd=1.8 vdd5=5
.csparam half_core={vdd/2} half_five={vdd5/2}

* VDD5 first, then VCORE, so that core_low has released the latches before on moves
V5 vdd5 0 pwl(0 0 5u {vdd5})
VC vcore 0 pwl(0 0 20u 0 25u {vdd})

* core logic driving on
VIN in 0 pwl(0 0 60u 0 60.001u {vdd} 90u {vdd} 90.001u 0)
RIN in a 1k
XBUF a 0 0 vcore vcore on sky130_fd_sc_hd__buf_1

* mode pins at the default rate, qod high
X1 on vcore vdd5 0 on5 onb5 core_low 0 0 vcore slew0_5 slew0b_5 slew1_5 dis5 level_shifter

* ramp driver gates
XL1 vdd5 on5 vdd5 vdd5 sky130_fd_pr__pfet_g5v0d10v5 W=2 L=1 nf=1
XL2 vdd5 onb5 vdd5 vdd5 sky130_fd_pr__pfet_g5v0d10v5 W=2 L=1 nf=1
XL3 0 onb5 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5 nf=1
XL4 0 onb5 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=2 L=1 nf=1

.control
set num_threads=1
save v(on) v(on5)
tran 10n 100u

* the edges go to /dev/null, so that the slower one is the only figure printed
meas tran t_on trig v(on) val=$&half_core rise=1 td=55u targ v(on5) val=$&half_five rise=1 td=55u > /dev/null
meas tran t_off trig v(on) val=$&half_core fall=1 td=85u targ v(on5) val=$&half_five fall=1 td=85u > /dev/null

let delay_ns = t_on * 1e9
if t_off > t_on
  let delay_ns = t_off * 1e9
end
echo "delay_ns = $&delay_ns"
.endc
.end
