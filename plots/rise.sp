* plot_rise: turn-on waveform of the switched rail and the header gate
.param vdd=1.8 vdd5=5 iref=1u
.include ../benches/rig.inc
.include ../benches/default_modes.inc
viref_en iref_en 0 1
vdd5 VDD5 0 {vdd5}

vcore vcore_src 0 {vdd}
von on_in 0 pwl(0 0 1u 0 1.001u {vdd})

* 10 mA sink with a 0.1 V knee
vload VSW load 0
bload load 0 i=10m*min(1, max(v(load), 0)/0.1)
cdomain VSW 0 1n

.save v(VSW) v(xdut.gate)
.include ../benches/measure/rise.meas
.tran 20n 40u

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata rise.txt v(VSW) v(xdut.gate)
* Quit here: in batch mode ngspice runs the deck again after this block, and
* that second pass fails the param measures and voids the run.
quit
.endc
.end
