* drop: 1.8 V at the core pin and 1.78 V at the rail pin is 20 mV
* expect drop_mv 20 0.01
vcore VCORE 0 1.8
vsw VSW 0 pwl(0 0 40u 1.7 50u 1.78)
.tran 100n 60u
.include ../../benches/measure/drop.meas
.end
