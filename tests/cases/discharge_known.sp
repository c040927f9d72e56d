* discharge: 0.5 mV left 5 us after the first turn-off, 44.1 mV over a 0.1 mV rest
* under the 100 uA probe (440 ohm), and 1.75 V of 1.8 V kept after the second
* expect rail_mv 0.5 0.001
* expect r_ohm 440 0.5
* expect held_pct 97.22 0.01
* expect float_v 1.75 0.001
.param vdd=1.8 t_high=1u t_probe=45u t_low=60u w_on=35u
vsw VSW 0 pwl(0 0 5u 0 10u 1.8 36u 1.8 37u 0.002 41u 0.0005 43u 0.0001 45u 0.0001 46u 0.0441 50u 0.0441 51u 0.0001
+ 60u 0.0001 70u 1.8 95u 1.8 96u 1.75 116u 1.75)
.tran 20n 116u
.include ../../benches/measure/discharge.meas
.end
