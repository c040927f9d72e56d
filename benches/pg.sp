* pg: power-good thresholds on vsw, comparator fed by bias_mirror

.param vdd=1.8 vdd5=5

* supplies and reference
Vcore VCORE 0 {vdd}
Vdd5 VDD5 0 {vdd5}
Iref IREF 0 1u

* the ramp and trip legs are parked at VDD5, and the bias is on
Xbias IREF VDD5 VCORE 0 VDD5 itail ibias bias_ok VDD5 VDD5 VDD5 0 VDD5 VDD5 VDD5 bias_mirror
* core_low, the reset from the VCORE-present detector, is held off
Xdut vsw VCORE itail ibias bias_ok VDD5 0 pg 0 VDD5 pg_comparator
Xload pg 0 0 VCORE VCORE pg_buf sky130_fd_sc_hd__buf_1

* The vsw triangle slews 0.5 mV/us at every vdd from 0.87 to 0.96 VCORE going
* up and from 0.93 to 0.84 VCORE going down, so the 0.5 us tap filter lags by
* about 0.25 mV at either trip. It moves at up to 14 mV/us outside those
* windows.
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
