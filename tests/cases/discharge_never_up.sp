* discharge: the second on period never brings the rail above 1 V, so every
* figure is void and the run must fail
* expect fail
.param vdd=1.8 t_high=1u t_probe=45u t_low=60u w_on=35u
vsw VSW 0 pwl(0 0 5u 0 10u 1.8 36u 1.8 37u 0.0005 43u 0.0001 45u 0.0001 46u 0.0441 50u 0.0441 51u 0.0001
+ 60u 0.0001 70u 1.0 95u 1.0 96u 0.95 116u 0.95)
.tran 20n 116u
.include ../../benches/measure/discharge.meas
.end
