* known wiring: one pair in both orders, one in pF, one under the floor
.subckt tetrail on VSS
C0 gate on5 1f
C1 on5 gate 2.5f
C2 iramp VSS 0.002p
C3 itail VSS 0.05f
.ends
