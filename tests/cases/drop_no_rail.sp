* drop: no switched-rail node in the deck, which must fail
* expect fail
vcore VCORE 0 1.8
vother other 0 1.78
.tran 100n 60u
.include ../../benches/measure/drop.meas
.end
