* top: every case of the sequence as the state table has it
* expect sequence_ok 1 0
.param vdd=1.8
vsw VSW 0 pwl(0 0 10u 0 20u 1.8 54u 1.8 54.5u 0 65u 0 75u 1.8 107.5u 1.8 108u 0 115u 0 125u 1.8 157u 1.8 157.5u 0)
viso iso_n 0 pwl(0 0 40u 0 40.01u 1.8 53u 1.8 53.01u 0 95u 0 95.01u 1.8 106.5u 1.8 106.51u 0 140u 0 140.01u 1.8 156u 1.8 156.01u 0)
von on 0 pwl(0 0 9u 0 9.01u 1.8 54u 1.8 54.01u 0 64u 0 64.01u 1.8 107.5u 1.8 107.51u 0 112u 0 112.01u 1.8 157u 1.8 157.01u 0 169u 0 169.01u 1.8 233u 1.8 233.01u 0)
vfault fault 0 pwl(0 0 233u 0 233.01u 1.8 247u 1.8 247.01u 0)
.tran 100n 250u
.include ../../benches/measure/top.meas
.end
