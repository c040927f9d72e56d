v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {header switch array} 60 -420 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 -200 0 0 {name=M1 W=40 L=0.5 nf=4 mult=80 model=nfet_g5v0d10v5 spiceprefix=X}
T {80 units of 4 x 10 um at minimum L, 3.2 mm in all: about 1.3 ohm at ss_hot with the body effect of a 2 V source} 260 -140 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 -200 0 0 {name=l1 lab=gate}
C {lab_pin.sym} 320 -230 0 1 {name=l2 lab=vd}
C {lab_pin.sym} 320 -170 0 1 {name=l3 lab=vs}
C {lab_pin.sym} 320 -200 0 1 {name=l4 lab=VSS}
C {ipin.sym} 60 -380 0 0 {name=p1 lab=gate}
C {iopin.sym} 60 -360 0 0 {name=p2 lab=vd}
C {iopin.sym} 60 -340 0 0 {name=p3 lab=vs}
C {iopin.sym} 60 -320 0 0 {name=p4 lab=VSS}
