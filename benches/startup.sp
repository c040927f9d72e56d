* startup: supplies in both orders, the reference late, core-rail dropouts
.param vdd=1.8 vdd5=5 iref=1u
.include rig.inc
.include default_modes.inc
cdomain VSW 0 1n

* A: VDD5 first. B: VCORE first. C: the reference late.
* D: VCORE drops out while on and returns, on stays low.
* E: VCORE and the reference drop out together while on, VCORE returns first.
vdd5 VDD5 0 pwl(0 0 2u 0 12u {vdd5} 35u {vdd5} 40u 0 60u 0 70u {vdd5} 75u {vdd5} 80u 0 85u 0 95u {vdd5})
vcore vcore_src 0 pwl(0 0 20u 0 30u {vdd} 35u {vdd} 40u 0 45u 0 55u {vdd} 75u {vdd} 80u 0 85u 0 95u {vdd}
+ 150u {vdd} 151u 0 161u 0 162u {vdd} 215u {vdd} 216u 0 226u 0 227u {vdd})
viref_en iref_en 0 pwl(0 1 75u 1 75.01u 0 105u 0 105.01u 1 215u 1 215.01u 0 240u 0 240.01u 1)
von on_in 0 pwl(0 0 110u 0 110.001u {vdd} 150u {vdd} 150.001u 0 175u 0 175.001u {vdd} 215u {vdd} 215.001u 0)

.tran 50n 260u

.include measure/startup.meas

.control
set num_threads=1
.endc
.end
