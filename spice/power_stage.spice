* power_stage: ramp driver, C_ramp and header array with their rail metal

.subckt power_stage onb5 iramp gate VCORE VSW VDD5 VSS
xdriver onb5 iramp gate vsw_int VDD5 VSS ramp_driver
xheader gate vd vs VSS switch_array

* rail metal, met4 for VCORE and met3 for VSW
* Each is a 30 um strap, 95 um long from pin to array centre, fed from both ends
* in the plan: 3.2 squares at 46 mohm/sq, 0.15 ohm at 30 C, scaled by the kit's
* sheet corner and temperature coefficient.
rvcore VCORE vd sky130_fd_pr__res_generic_m4 w=30 l=95
rvsw vs VSW sky130_fd_pr__res_generic_m3 w=30 l=95
* the discharge device sits at the array, on the source strap
rtap vs vsw_int sky130_fd_pr__res_generic_m3 w=2 l=4

* estimated wire loads
cw_gate gate VSS 150f
cw_iramp iramp VSS 20f
cw_onb5 onb5 VSS 30f
.ends power_stage
