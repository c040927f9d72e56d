* thresholds: bias_ok rises at 60 us with VDD5 at 3.0 V and falls at 80 us
* (4.0 V); core_low falls at 330 us with VCORE at 0.9 V and rises at 400 us
* (1.53 V); its fall at 100 us comes before the core rail's return
* expect bias_ok_v 3.0 0.01
* expect core_seen_v 0.9 0.01
vdd5 VDD5 0 pwl(0 0 100u 5 440u 5)
vcore vcore_src 0 pwl(0 1.8 220u 1.8 221u 0 230u 0 430u 1.8)
vok ok_probe 0 pwl(0 0 60u 0 60.001u 3.0 80u 4.0 80.001u 0)
vlow low_probe 0 pwl(0 0 100u 5 100.001u 0 150u 0 150.001u 5 330u 5 330.001u 0 400u 0 400.001u 5)
.tran 100n 440u
.include ../../benches/measure/thresholds.meas
.end
