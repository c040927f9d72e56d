* iq: 4 uA off against 9 uA on (VDD5 5, VCORE 4 above the 10 mA load)
* expect iq_ua 9 0.001
* expect iq_off_ua 4 0.001
* expect iq_on_ua 9 0.001
i5 0 n5 pwl(0 3u 20u 3u 50u 5u)
vdd5 n5 0 0
ic 0 nc pwl(0 1u 20u 1u 50u 10.004m)
vsense nc 0 0
il 0 nl pwl(0 0 20u 0 50u 10m)
vload nl 0 0
.tran 100n 80u
.include ../../benches/measure/iq.meas
.end
