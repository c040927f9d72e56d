* top: no fault with the reference missing, the rest as in top_good
* expect sequence_ok 0 0
* expect miss_fault 0 0.001
.param vdd=1.8
vsw VSW 0 pwl(0 0 12u 0 22u 1.8 64.5u 1.8 65u 0 79u 0 89u 1.8 130.5u 1.8 131u 0 138u 0 148u 1.8 191.5u 1.8 192u 0)
viso iso_n 0 pwl(0 0 56.5u 0 56.51u 1.8 63.5u 1.8 63.51u 0 123.5u 0 123.51u 1.8 129.5u 1.8 129.51u 0 182.5u 0 182.51u 1.8 190.5u 1.8 190.51u 0)
von on 0 pwl(0 0 8.5u 0 8.51u 1.8 64.5u 1.8 64.51u 0 75.5u 0 75.51u 1.8 130.5u 1.8 130.51u 0 134.5u 0 134.51u 1.8 191.5u 1.8 191.51u 0 201.5u 0 201.51u 1.8 265.5u 1.8 265.51u 0)
vfault fault 0 0
.tran 100n 278u
.include ../../benches/measure/top.meas
.end
