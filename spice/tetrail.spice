* tetrail: the analog macro

.subckt tetrail on pg IREF VDD5 VCORE VSW VSS oc slew0 slew1 qod
xshift on VCORE VDD5 VSS on5 onb5 core_low slew0 slew1 qod slew0_5 slew0b_5 slew1_5 dis5
+ level_shifter
xbias IREF VDD5 VCORE VSS iramp itail ibias bias_ok isense itrip on5 onb5 slew0_5 slew0b_5 slew1_5
+ bias_mirror
xstage onb5_drv iramp gate vcore_stage vsw_stage VDD5 VSS vd vs dis5 power_stage

* The trip senses the array at its drain and source straps (vd, vs), so the
* rail metal stays out of the comparison. It sits outside power_stage, which is
* the drawn block with a sign-off of its own, until it is drawn beside the array.
xsense on5 onb5 bias_ok isense itrip gate vd vs onb5_drv oc VCORE VDD5 VSS oc_sense
xpg VSW VCORE itail ibias bias_ok VDD5 VSS pg core_low on5 pg_comparator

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
cw_isense isense VSS 20f
cw_itrip itrip VSS 20f
cw_onb5_drv onb5_drv VSS 20f
cw_oc oc VSS 20f
cw_slew0_5 slew0_5 VSS 20f
cw_slew0b_5 slew0b_5 VSS 20f
cw_slew1_5 slew1_5 VSS 20f
cw_dis5 dis5 VSS 30f
cw_on on VSS 10f
cw_pg pg VSS 10f
cw_slew0 slew0 VSS 10f
cw_slew1 slew1 VSS 10f
cw_qod qod VSS 10f
.ends tetrail
