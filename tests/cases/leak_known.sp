* leak: 1.5 uA into the held rail
* expect leak_ua 1.5 0.001
ileak 0 held 1.5u
vhold held 0 0
.tran 100n 20u
.include ../../benches/measure/leak.meas
.end
