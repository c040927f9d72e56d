* iq: 7 uA off after power-up, 9 uA on (VDD5 5, VCORE 4 above the 10 mA load)
* and 4 uA off after the on period (VDD5 3, VCORE 1)
* expect iq_ua 9 0.001
* expect iq_off_ua 4 0.001
* expect iq_on_ua 9 0.001
* expect iq_off_powerup_ua 7 0.001
i5 0 n5 pwl(0 6u 58u 6u 60u 5u 122u 5u 124u 3u)
vdd5 n5 0 0
ic 0 nc pwl(0 1u 58u 1u 60u 10.004m 122u 10.004m 124u 1u)
vsense nc 0 0
il 0 nl pwl(0 0 58u 0 60u 10m 122u 10m 124u 0)
vload nl 0 0
.tran 100n 160u
.include ../../benches/measure/iq.meas
.end
