* top_fault: the four cases as in top_fault_good, but oc reads high from
* power-up until the first on period clears the latch
* expect fault_ok 0 0
.param vdd=1.8
vsw VSW 0 pwl(0 0 20u 0 30u 1.8 62u 1.8 62.2u 0 84u 0 110u 1.8 144u 1.8 145u 0 160u 0 175u 1.8 206u 1.8 207u 0 212u 0 240u 1.8)
viso iso_n 0 pwl(0 0 52u 0 52.01u 1.8 64u 1.8 64.01u 0 127u 0 127.01u 1.8 143u 1.8 143.01u 0 191u 0 191.01u 1.8 206u 1.8 206.01u 0 277u 0 277.01u 1.8 285u 1.8 285.01u 0 372u 0 372.01u 1.8)
von on 0 pwl(0 0 9.5u 0 9.51u 1.8 64u 1.8 64.01u 0 84u 0 84.01u 1.8 144u 1.8 144.01u 0 148u 0 148.01u 1.8 206u 1.8 206.01u 0 211u 0 211.01u 1.8 286u 1.8 286.01u 0 306u 0 306.01u 1.8)
vfault fault 0 pwl(0 0 64u 0 64.01u 1.8 75u 1.8 75.01u 0)
vfault_oc fault_oc 0 pwl(0 0 65u 0 65.01u 1.8 75u 1.8 75.01u 0)
voc oc 0 pwl(0 1.8 9.6u 1.8 9.61u 0 62.3u 0 62.31u 1.8 84u 1.8 84.01u 0)
isupply 0 sense pwl(0 0 62u -10m 62.5u -2u)
vsense sense 0 0
.tran 100n 385u
.include ../../benches/measure/top_fault.meas
.end
