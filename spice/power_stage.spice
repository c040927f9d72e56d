* power_stage: ramp driver and header array with their rail straps

.subckt power_stage onb5 iramp gate VCORE VSW VDD5 VSS vd_tap vs_tap dis5 discharge
xdriver onb5 iramp gate discharge VDD5 VSS dis5 ramp_driver
xheader gate vd vs VSS vd_tap vs_tap switch_array

* Rail straps of layout/switch_array.tcl, whose extraction carries capacitance
* only. VCORE enters the met4 header on the north and VSW leaves the met3 header
* on the south, each through straps 20 um wide in all, 23.5 um from the header
* to the array centre: 1.18 squares at 46 mohm/sq, 54 mohm at 30 C, scaled by
* the kit's sheet corner and temperature coefficient. Every row sees the same
* 47 um from pin to pin, and lumping the reach at the centre overstates it.
rvcore VCORE vd sky130_fd_pr__res_generic_m4 w=20 l=23.5
rvsw vs VSW sky130_fd_pr__res_generic_m3 w=20 l=23.5

* The met2 row buses and met1 finger stripes inside the array are left out. Fed
* every 15.9 um by the straps, they add about 15 mohm in all (0.15 mV at 10 mA).

* The discharge device's output leaves as a port of its own, because the macro
* draws its route to the VSW pin.
.ends power_stage
