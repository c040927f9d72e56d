* default rate (slew 00) and the idle rail discharged (qod 1)
vslew0 slew0_in 0 0
vslew1 slew1_in 0 0
vqod qod_in vcore_src 0
