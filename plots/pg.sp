* plot_pg: power-good transfer with its hysteresis, comparator fed by bias_mirror

.param vdd=1.8 vdd5=5

* supplies and reference
Vcore VCORE 0 {vdd}
Vdd5 VDD5 0 {vdd5}
Iref IREF 0 1u

* the ramp and trip legs are parked at VDD5, and the bias is on
Xbias IREF VDD5 VCORE 0 VDD5 itail ibias bias_ok VDD5 VDD5 VDD5 0 VDD5 VDD5 VDD5 bias_mirror
* core_low is held off
Xdut vsw VCORE itail ibias bias_ok VDD5 0 pg 0 VDD5 pg_comparator
Xload pg 0 0 VCORE VCORE pg_buf sky130_fd_sc_hd__buf_1

* triangle of benches/pg.sp, slow through both trip windows
Vramp ramp 0 pwl(
+ 0 {0.80*vdd}
+ 20u {0.80*vdd}
+ 30u {0.87*vdd}
+ {30u + 0.09*vdd/500} {0.96*vdd}
+ {40u + 0.09*vdd/500} {0.99*vdd}
+ {50u + 0.09*vdd/500} {0.99*vdd}
+ {60u + 0.09*vdd/500} {0.93*vdd}
+ {60u + 0.18*vdd/500} {0.84*vdd}
+ {70u + 0.18*vdd/500} {0.80*vdd})
Rsrc ramp vsw 1k

.tran 1u 860u 0 1u
.include ../benches/measure/pg.meas
.save v(VCORE)

.control
set num_threads=1
run
let vsw_pct = 100*v(vsw)/v(VCORE)
set wr_singlescale
set wr_vecnames
wrdata pg.txt vsw_pct v(pg)
* Quit here: in batch mode ngspice runs the deck again after this block, and
* that second pass fails the param measures and voids the run.
quit
.endc

.end
