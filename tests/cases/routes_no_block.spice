* tetrail: the analog macro

.subckt tetrail on pg IREF VDD5 VCORE VSW VSS oc slew0 slew1 qod
xshift on VCORE VDD5 VSS on5 onb5 core_low slew0 slew1 qod slew0_5 slew0b_5 slew1_5 dis5
+ level_shifter
xbias IREF VDD5 VCORE VSS iramp itail ibias bias_ok isense itrip on5 onb5 slew0_5 slew0b_5 slew1_5
+ bias_mirror
xstage onb5_drv iramp gate vcore_stage vsw_stage VDD5 VSS vd_tap vs_tap dis5 discharge power_stage

* The trip senses the array through its Kelvin taps on the drain and source
* straps at the centre (vd_tap, vs_tap), so the rail metal stays out of the
* comparison. It sits outside power_stage, which is the drawn block with a
* sign-off of its own, until it is drawn beside the array.
xsense on5 onb5 bias_ok isense itrip gate vd_tap vs_tap onb5_drv oc VCORE VDD5 VSS oc_sense
xpg VSW VCORE itail ibias bias_ok VDD5 VSS pg core_low on5 pg_comparator

* Rail routes from the macro pins to the stage headers, the discharge output's
* run to the VSW plate, and the capacitance of the wiring between leaves, all
* as layout/tetrail.tcl draws them. Vias are left out of the routes.
.ends tetrail
