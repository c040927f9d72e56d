* startup: 12 mV in window D beats 5 mV in A and 8 mV in E, the on periods
* between are not counted, and pg is high only in window E
* expect rail_mv 12 0.01
* expect pg_highs 1 0
.param vdd=1.8
vsw VSW 0 pwl(0 0 50u 0.005 60u 0 110u 0 120u 1.8 150u 1.8 151u 0 168u 0.012 178u 0 188u 1.8 215u 1.8 216u 0 240u 0.008 250u 0)
vpg pg 0 pwl(0 0 125u 0 126u 1.8 150u 1.8 151u 0 240u 0 241u 1.8 242u 0)
.tran 100n 260u
.include ../../benches/measure/startup.meas
.end
