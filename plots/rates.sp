* plot_rates: turn-on of the switched rail at each ramp rate into 1 nF and 10 mA
.param vdd=1.8 vdd5=5 iref=1u
.csparam high={vdd} low10={0.1*vdd} high90={0.9*vdd}
.include ../benches/rig.inc
viref_en iref_en 0 1
vdd5 VDD5 0 {vdd5}

vcore vcore_src 0 {vdd}
von on_in 0 pwl(0 0 1u 0 1.001u {vdd})
vslew0 slew0_in 0 0
vslew1 slew1_in 0 0
vqod qod_in vcore_src 0

* 10 mA sink with a 0.1 V knee
vload VSW load 0
bload load 0 i=10m*min(1, max(v(load), 0)/0.1)
cdomain VSW 0 1n

.save v(VSW)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach rate 00 01 10 11
  if $rate eq 01
    alter vslew0 dc = $&high
  end
  if $rate eq 10
    alter vslew0 dc = 0
    alter vslew1 dc = $&high
  end
  if $rate eq 11
    alter vslew0 dc = $&high
  end
  tran 20n 45u
  meas tran t10 when v(VSW)=$&low10 rise=1
  meas tran t90 when v(VSW)=$&high90 rise=1
  let rise_us = (t90 - t10) * 1e6
  echo "rise_{$rate}_us = $&rise_us"
  wrdata rate_{$rate}.txt v(VSW)
end
* Quit here: in batch mode ngspice runs the deck again after this block.
quit
.endc
.end
