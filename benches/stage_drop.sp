* stage_drop: power stage alone, switched rail below the core rail at 10 mA
.param vdd=1.8 vdd5=5
.include spice/power_stage.spice

vdd5 VDD5 0 {vdd5}
vcore vcore_src 0 {vdd}
vsense vcore_src VCORE 0

* onb5 as the level shifter drives it, low from 1 us
vonb onb_src 0 pwl(0 {vdd5} 1u {vdd5} 1.001u 0)
ronb onb_src onb5 1k

* ramp current from a 1:3 PMOS mirror on VDD5, as bias_mirror feeds it
iref ref 0 1u
xref ref ref VDD5 VDD5 sky130_fd_pr__pfet_g5v0d10v5 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xleg1 iramp ref VDD5 VDD5 sky130_fd_pr__pfet_g5v0d10v5 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xleg2 iramp ref VDD5 VDD5 sky130_fd_pr__pfet_g5v0d10v5 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xleg3 iramp ref VDD5 VDD5 sky130_fd_pr__pfet_g5v0d10v5 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* the discharge gate follows onb5, as it does with qod at 1
xstage onb5 iramp gate VCORE VSW VDD5 0 vd_tap vs_tap onb5 VSW power_stage

* 10 mA sink with a 0.1 V knee
vload VSW load 0
bload load 0 i=10m*min(1, max(v(load), 0)/0.1)
cdomain VSW 0 1n

.tran 20n 60u
.include measure/drop.meas

.control
set num_threads=1
.endc
.end
