* iq: 2 uA off after power-up, 4 uA on (VDD5 3, VCORE 1 above the 10 mA load)
* and 6 uA off after the on period (VDD5 5, VCORE 1)
* expect iq_ua 6 0.001
* expect iq_off_ua 6 0.001
* expect iq_on_ua 4 0.001
* expect iq_off_powerup_ua 2 0.001
i5 0 n5 pwl(0 1.5u 58u 1.5u 60u 3u 122u 3u 124u 5u)
vdd5 n5 0 0
ic 0 nc pwl(0 0.5u 58u 0.5u 60u 10.001m 122u 10.001m 124u 1u)
vsense nc 0 0
il 0 nl pwl(0 0 58u 0 60u 10m 122u 10m 124u 0)
vload nl 0 0
.tran 100n 160u
.include ../../benches/measure/iq.meas
.end
