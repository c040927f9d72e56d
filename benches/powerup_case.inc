* one macro with on low, its own supplies, reference sink and 1 nF domain
.include spice/power_stage.spice
.include spice/tetrail.spice

.subckt powerup_case supply5 core oc
xdut 0 pg IREF supply5 core VSW 0 oc 0 0 core tetrail
biref IREF 0 i={iref}*min(1, max(v(IREF), 0)/0.3)
cdomain VSW 0 1n
coc oc 0 5f
.ends
