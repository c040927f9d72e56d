# rail straps of a layout that sets no width
set vd_layer metal4
set vs_layer metal3
set rail_reach 23.5
