# rail straps of a layout drawn 40 um from header to centre
set vd_layer metal4
set vs_layer metal3
set rail_width 20.0
set rail_reach 40.0
