* no capacitor at all
.subckt tetrail on VSS
.ends
