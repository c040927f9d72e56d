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
* Routes and wire loads from the drawing, written by scripts/routes.tcl
* from build/layout/tetrail_routes.txt and build/layout/wires/tetrail.spice
rroute_vcore VCORE vcore_stage sky130_fd_pr__res_generic_m4 w=58.830 l=37.575
rroute_vsw vsw_stage VSW sky130_fd_pr__res_generic_m3 w=69.690 l=2.600
rroute_discharge_m3 discharge discharge_run sky130_fd_pr__res_generic_m3 w=0.500 l=127.910
rroute_discharge_m4 discharge_run VSW sky130_fd_pr__res_generic_m4 w=0.500 l=29.280
cw_iref_vdd5 IREF VDD5 0.173f
cw_iref_vss IREF VSS 6.618f
cw_iref_core_low IREF core_low 0.277f
cw_iref_ibias IREF ibias 0.189f
cw_iref_iramp IREF iramp 3.489f
cw_iref_itail IREF itail 0.359f
cw_iref_oc IREF oc 15.600f
cw_iref_on5 IREF on5 0.105f
cw_iref_onb5 IREF onb5 0.334f
cw_iref_slew1_5 IREF slew1_5 0.106f
cw_vcore_vdd5 VCORE VDD5 0.552f
cw_vcore_vss VCORE VSS 60.062f
cw_vcore_vsw VCORE VSW 9.182f
cw_vcore_bias_ok VCORE bias_ok 9.940f
cw_vcore_core_low VCORE core_low 9.231f
cw_vcore_gate VCORE gate 0.336f
cw_vcore_ibias VCORE ibias 0.383f
cw_vcore_iramp VCORE iramp 0.122f
cw_vcore_itail VCORE itail 1.460f
cw_vcore_itrip VCORE itrip 0.105f
cw_vcore_oc VCORE oc 0.263f
cw_vcore_on5 VCORE on5 4.152f
cw_vcore_onb5 VCORE onb5 0.326f
cw_vcore_onb5_drv VCORE onb5_drv 0.328f
cw_vcore_pg VCORE pg 11.006f
cw_vcore_slew0_5 VCORE slew0_5 0.152f
cw_vcore_slew0b_5 VCORE slew0b_5 0.149f
cw_vcore_slew1_5 VCORE slew1_5 2.919f
cw_vdd5_vss VDD5 VSS 10.441f
cw_vdd5_vsw VDD5 VSW 6.831f
cw_vdd5_core_low VDD5 core_low 8.866f
cw_vdd5_gate VDD5 gate 0.273f
cw_vdd5_ibias VDD5 ibias 0.130f
cw_vdd5_iramp VDD5 iramp 0.400f
cw_vdd5_isense VDD5 isense 0.166f
cw_vdd5_itrip VDD5 itrip 4.364f
cw_vdd5_oc VDD5 oc 0.156f
cw_vdd5_on5 VDD5 on5 0.832f
cw_vdd5_onb5 VDD5 onb5 0.222f
cw_vdd5_onb5_drv VDD5 onb5_drv 0.231f
cw_vdd5_pg VDD5 pg 0.158f
cw_vdd5_slew0_5 VDD5 slew0_5 7.514f
cw_vdd5_slew0b_5 VDD5 slew0b_5 3.256f
cw_vdd5_slew1_5 VDD5 slew1_5 0.217f
cw_vss_vsw VSS VSW 45.699f
cw_vss_bias_ok VSS bias_ok 4.642f
cw_vss_core_low VSS core_low 2.571f
cw_vss_dis5 VSS dis5 2.658f
cw_vss_gate VSS gate 4.401f
cw_vss_ibias VSS ibias 2.805f
cw_vss_iramp VSS iramp 2.565f
cw_vss_isense VSS isense 1.568f
cw_vss_itail VSS itail 2.072f
cw_vss_itrip VSS itrip 1.501f
cw_vss_oc VSS oc 4.965f
cw_vss_on VSS on 0.442f
cw_vss_on5 VSS on5 8.448f
cw_vss_onb5 VSS onb5 6.326f
cw_vss_onb5_drv VSS onb5_drv 8.446f
cw_vss_pg VSS pg 2.910f
cw_vss_qod VSS qod 0.442f
cw_vss_slew0 VSS slew0 0.442f
cw_vss_slew0_5 VSS slew0_5 2.801f
cw_vss_slew0b_5 VSS slew0b_5 2.606f
cw_vss_slew1 VSS slew1 0.442f
cw_vss_slew1_5 VSS slew1_5 6.449f
cw_vss_vd_tap VSS vd_tap 3.402f
cw_vss_vs_tap VSS vs_tap 1.808f
cw_vsw_gate VSW gate 1.405f
cw_vsw_ibias VSW ibias 0.117f
cw_vsw_iramp VSW iramp 0.142f
cw_vsw_isense VSW isense 0.512f
cw_vsw_itrip VSW itrip 0.169f
cw_vsw_on5 VSW on5 2.221f
cw_vsw_onb5 VSW onb5 2.721f
cw_vsw_onb5_drv VSW onb5_drv 0.212f
cw_vsw_pg VSW pg 0.167f
cw_vsw_slew0_5 VSW slew0_5 0.182f
cw_vsw_slew0b_5 VSW slew0b_5 2.941f
cw_vsw_slew1_5 VSW slew1_5 0.230f
cw_vsw_vd_tap VSW vd_tap 0.172f
cw_vsw_vs_tap VSW vs_tap 0.102f
cw_bias_ok_gate bias_ok gate 0.156f
cw_bias_ok_itail bias_ok itail 1.830f
cw_bias_ok_oc bias_ok oc 9.466f
cw_bias_ok_on5 bias_ok on5 0.168f
cw_bias_ok_onb5 bias_ok onb5 6.490f
cw_bias_ok_onb5_drv bias_ok onb5_drv 6.431f
cw_bias_ok_pg bias_ok pg 1.145f
cw_bias_ok_slew0b_5 bias_ok slew0b_5 0.104f
cw_bias_ok_slew1_5 bias_ok slew1_5 0.114f
cw_core_low_iramp core_low iramp 1.156f
cw_dis5_iramp dis5 iramp 0.693f
cw_dis5_on5 dis5 on5 9.697f
cw_dis5_onb5 dis5 onb5 0.251f
cw_dis5_slew0_5 dis5 slew0_5 0.148f
cw_dis5_slew0b_5 dis5 slew0b_5 8.715f
cw_dis5_slew1_5 dis5 slew1_5 0.134f
cw_gate_iramp gate iramp 0.103f
cw_gate_isense gate isense 6.084f
cw_gate_on5 gate on5 0.169f
cw_gate_onb5_drv gate onb5_drv 0.112f
cw_gate_slew0_5 gate slew0_5 5.891f
cw_gate_slew0b_5 gate slew0b_5 0.139f
cw_gate_slew1_5 gate slew1_5 7.101f
cw_gate_vd_tap gate vd_tap 2.199f
cw_ibias_iramp ibias iramp 0.234f
cw_ibias_itail ibias itail 3.641f
cw_ibias_on5 ibias on5 0.127f
cw_ibias_onb5 ibias onb5 0.130f
cw_ibias_onb5_drv ibias onb5_drv 0.218f
cw_ibias_pg ibias pg 1.244f
cw_ibias_slew0_5 ibias slew0_5 0.124f
cw_ibias_slew0b_5 ibias slew0b_5 0.261f
cw_ibias_slew1_5 ibias slew1_5 0.108f
cw_iramp_itail iramp itail 3.127f
cw_iramp_oc iramp oc 0.224f
cw_iramp_on5 iramp on5 0.113f
cw_iramp_onb5 iramp onb5 0.129f
cw_iramp_onb5_drv iramp onb5_drv 2.729f
cw_iramp_pg iramp pg 0.112f
cw_iramp_slew0_5 iramp slew0_5 0.114f
cw_iramp_slew0b_5 iramp slew0b_5 0.121f
cw_iramp_slew1_5 iramp slew1_5 0.288f
cw_isense_itail isense itail 0.142f
cw_isense_itrip isense itrip 4.840f
cw_isense_onb5 isense onb5 0.100f
cw_itail_oc itail oc 0.105f
cw_itail_on5 itail on5 3.444f
cw_itail_onb5 itail onb5 0.112f
cw_itail_pg itail pg 0.139f
cw_itail_slew0_5 itail slew0_5 0.100f
cw_itail_slew0b_5 itail slew0b_5 0.109f
cw_itail_slew1_5 itail slew1_5 0.230f
cw_itrip_vs_tap itrip vs_tap 0.136f
cw_oc_on5 oc on5 0.159f
cw_oc_onb5 oc onb5 10.675f
cw_oc_onb5_drv oc onb5_drv 6.752f
cw_oc_pg oc pg 10.453f
cw_on5_onb5 on5 onb5 26.113f
cw_on5_onb5_drv on5 onb5_drv 9.593f
cw_on5_pg on5 pg 0.286f
cw_on5_slew0_5 on5 slew0_5 0.288f
cw_on5_slew0b_5 on5 slew0b_5 0.897f
cw_on5_slew1_5 on5 slew1_5 0.532f
cw_onb5_onb5_drv onb5 onb5_drv 0.681f
cw_onb5_pg onb5 pg 0.143f
cw_onb5_slew0_5 onb5 slew0_5 0.357f
cw_onb5_slew0b_5 onb5 slew0b_5 0.353f
cw_onb5_slew1_5 onb5 slew1_5 7.612f
cw_onb5_drv_pg onb5_drv pg 0.401f
cw_onb5_drv_slew0_5 onb5_drv slew0_5 0.156f
cw_onb5_drv_slew0b_5 onb5_drv slew0b_5 0.185f
cw_onb5_drv_slew1_5 onb5_drv slew1_5 0.160f
cw_pg_slew0_5 pg slew0_5 0.281f
cw_pg_slew0b_5 pg slew0b_5 0.141f
cw_slew0_5_slew0b_5 slew0_5 slew0b_5 15.315f
cw_slew0_5_slew1_5 slew0_5 slew1_5 0.986f
cw_slew0b_5_slew1_5 slew0b_5 slew1_5 0.182f
cw_vd_tap_vs_tap vd_tap vs_tap 0.359f
* End of the part written by scripts/routes.tcl
.ends tetrail
