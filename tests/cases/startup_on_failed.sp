* startup: as startup_worst_in_d, but the rail never comes up in on period E,
* so case E tested nothing and the figures are void
* expect fail
.param vdd=1.8
vsw VSW 0 pwl(0 0 50u 0.005 60u 0 110u 0 120u 1.8 150u 1.8 151u 0 168u 0.012 178u 0 188u 0.4 215u 0.4 216u 0 240u 0.008 250u 0)
vpg pg 0 pwl(0 0 125u 0 126u 1.8 150u 1.8 151u 0 240u 0 241u 1.8 242u 0)
.tran 100n 260u
.include ../../benches/measure/startup.meas
.end
