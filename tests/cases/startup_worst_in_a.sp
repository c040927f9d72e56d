* startup: 18 mV in window A beats 3 mV in D and 6 mV in E, and pg is high in
* windows A and D
* expect rail_mv 18 0.01
* expect pg_highs 2 0
.param vdd=1.8
vsw VSW 0 pwl(0 0 30u 0.018 40u 0 110u 0 120u 1.8 150u 1.8 151u 0 168u 0.003 178u 0 188u 1.8 215u 1.8 216u 0 240u 0.006 250u 0)
vpg pg 0 pwl(0 0 20u 0 21u 1.2 22u 0 165u 0 166u 1.8 167u 0)
.tran 100n 260u
.include ../../benches/measure/startup.meas
.end
