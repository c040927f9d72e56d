* leaf_pg_comparator: power-good thresholds of the comparator alone, ideal bias
.param vdd=1.8 vdd5=5

* supplies
Vcore VCORE 0 {vdd}
Vdd5 VDD5 0 {vdd5}

* bias_mirror's itail and ibias legs, 1 uA each from a 1 uA reference.
* The mirror cannot pull ibias above VDD5, so that source fades out over its
* last 0.1 V instead of driving the node through the keeper's drain junction.
Itail VDD5 itail 1u
Bibias VDD5 ibias i=1u*min(1, max(v(VDD5, ibias), 0)/0.1)

* bias_ok high, on5 at VDD5, core_low low
Xdut vsw VCORE itail ibias VDD5 VDD5 0 pg 0 VDD5 pg_comparator
Xload pg 0 0 VCORE VCORE pg_buf sky130_fd_sc_hd__buf_1

* the same vsw triangle as benches/pg.sp, 0.5 mV/us through both trips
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
.include measure/pg.meas

.control
set num_threads=1
.endc

.end
