* thresholds: bias_ok never rises, so its level must fail
* expect fail
vdd5 VDD5 0 pwl(0 0 100u 5 440u 5)
vcore vcore_src 0 pwl(0 1.8 220u 1.8 221u 0 230u 0 430u 1.8)
vok ok_probe 0 0
vlow low_probe 0 pwl(0 5 330u 5 330.001u 0)
.tran 100n 440u
.include ../../benches/measure/thresholds.meas
.end
