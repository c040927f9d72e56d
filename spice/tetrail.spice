* tetrail: the analog macro

.subckt tetrail on pg IREF VDD5 VCORE VSW VSS
xshift on VCORE VDD5 VSS on5 onb5 core_low level_shifter
xbias IREF VDD5 VCORE VSS iramp itail ibias bias_ok bias_mirror
xstage onb5 iramp gate vcore_stage vsw_stage VDD5 VSS power_stage
xpg VSW VCORE itail ibias bias_ok VDD5 VSS pg core_low pg_comparator

* Rail routes from the macro pins to the stage headers, not drawn yet: the
* 95 um from pin to array centre of a 120 um macro, less the 23.5 um that the
* stage draws, as 30 um straps on met4 (VCORE) and met3 (VSW)
rroute_vcore VCORE vcore_stage sky130_fd_pr__res_generic_m4 w=30 l=71.5
rroute_vsw vsw_stage VSW sky130_fd_pr__res_generic_m3 w=30 l=71.5

* estimated wire loads
cw_on5 on5 VSS 20f
cw_onb5 onb5 VSS 30f
cw_iramp iramp VSS 20f
cw_core_low core_low VSS 20f
cw_itail itail VSS 20f
cw_ibias ibias VSS 20f
cw_bias_ok bias_ok VSS 20f
cw_on on VSS 10f
cw_pg pg VSS 10f
.ends tetrail
