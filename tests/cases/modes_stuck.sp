* modes: at slew 10 the rail stops at 1.5 V, so its 90 % crossing is missing from
* its own on period and the measure must fail, not read the next period
* expect fail
.param vdd=1.8 vdd5=5
.param t00=1u w00=20u t01=31u w01=20u t10=61u w10=20u t11=91u w11=20u
.param b00=121u v00=10u b01=141u v01=10u b10=161u v10=10u b11=181u v11=10u
vsw VSW 0 pwl(0 0 3u 0 11u 1.8 20.5u 1.8 20.6u 0 33u 0 37u 1.8 50.5u 1.8 50.6u 0 63u 0 75u 1.5 80.5u 1.5 80.6u 0 93u 0 109u 1.8 110.5u 1.8 110.6u 0 123u 0 128u 1.8 130.5u 1.8 130.6u 0 143u 0 148u 1.8 150.5u 1.8 150.6u 0 163u 0 168u 1.8 170.5u 1.8 170.6u 0 183u 0 188u 1.8 190.5u 1.8 190.6u 0)
von on 0 pwl(0 0 1u 0 1.01u 1.8 20.5u 1.8 20.51u 0 31u 0 31.01u 1.8 50.5u 1.8 50.51u 0 61u 0 61.01u 1.8 80.5u 1.5 80.51u 0 91u 0 91.01u 1.8 110.5u 1.8 110.51u 0 121u 0 121.01u 1.8 130.5u 1.8 130.51u 0 141u 0 141.01u 1.8 150.5u 1.8 150.51u 0 161u 0 161.01u 1.8 170.5u 1.8 170.51u 0 181u 0 181.01u 1.8 190.5u 1.8 190.51u 0)
* the switch current at the pin is the load plus a triangle of excess in each period
iload 0 load 10m
vload load 0 0
isense 0 sense pwl(0 10m 4u 10m 5u 10.3m 6u 10m 34u 10m 35u 10.6m 36u 10m 64u 10m 65u 10.2m 66u 10m 94u 10m 95u 10.15m 96u 10m 124u 10m 125u 11.1m 126u 10m 144u 10m 145u 11.2m 146u 10m 164u 10m 165u 11.3m 166u 10m 184u 10m 185u 11.4m 186u 10m)
vsense sense 0 0
vpg pg 0 pwl(0 0 13u 0 13.01u 1.8 21u 1.8 21.01u 0 38u 0 38.01u 1.8 51u 1.8 51.01u 0 77u 0 77.01u 1.8 81u 1.8 81.01u 0 110u 0 110.01u 1.8 111u 1.8 111.01u 0)
.subckt gate_stub
vgate gate 0 pwl(0 0 1u 0 11u 5 20.5u 5 20.6u 0 31u 0 36u 5 50.5u 5 50.6u 0 61u 0 76u 5 80.5u 5 80.6u 0 91u 0 110u 5 110.5u 5 110.6u 0)
.ends
xdut gate_stub
.tran 10n 200u
.include ../../benches/measure/modes.meas
.end
