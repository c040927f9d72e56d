* tetrail: the analog macro

.subckt tetrail on pg IREF VDD5 VCORE VSW VSS
xshift on VCORE VDD5 VSS on5 onb5 core_low level_shifter
xbias IREF VDD5 VCORE VSS iramp itail ibias bias_ok bias_mirror
xstage onb5 iramp gate VCORE VSW VDD5 VSS power_stage
xpg VSW VCORE itail ibias bias_ok VDD5 VSS pg core_low pg_comparator

* estimated wire loads
cw_on5 on5 VSS 20f
cw_core_low core_low VSS 20f
cw_itail itail VSS 20f
cw_ibias ibias VSS 20f
cw_bias_ok bias_ok VSS 20f
cw_on on VSS 10f
cw_pg pg VSS 10f
.ends tetrail
