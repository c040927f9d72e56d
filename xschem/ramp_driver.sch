v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ramp driver} 60 -420 0 0 0.4 0.4 {}
T {iramp switch} 160 -300 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 -200 0 0 {name=M1 W=2 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {2/1: a few ohms of switch is nothing against a 3 uA source, and the short L keeps its gate load small} 160 -140 0 0 0.2 0.2 {}
C {lab_pin.sym} 180 -200 0 0 {name=l1 lab=onb5}
C {lab_pin.sym} 220 -230 0 1 {name=l2 lab=iramp}
C {lab_pin.sym} 220 -170 0 1 {name=l3 lab=gate}
C {lab_pin.sym} 220 -200 0 1 {name=l4 lab=VDD5}
T {gate pull-down} 360 -300 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 -200 0 0 {name=M2 W=10 L=0.5 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {10/0.5 sinks about 3 mA, so 16 pF of gate falls 3 V in about 20 ns} 360 -140 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 -200 0 0 {name=l5 lab=onb5}
C {lab_pin.sym} 420 -230 0 1 {name=l6 lab=gate}
C {lab_pin.sym} 420 -170 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 420 -200 0 1 {name=l8 lab=VSS}
T {rail discharge} 560 -300 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 -200 0 0 {name=M3 W=8 L=0.5 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {8/0.5 in two fingers: under 500 ohm at ss_hot with 4.5 V on its gate, so 1 nF empties in well under a microsecond and an idle domain is held at VSS against header leakage and bounce} 560 -140 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 -200 0 0 {name=l9 lab=dis5}
C {lab_pin.sym} 620 -230 0 1 {name=l10 lab=vsw}
C {lab_pin.sym} 620 -170 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 620 -200 0 1 {name=l12 lab=VSS}
T {C_ramp} 770 -300 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -200 0 0 {name=C1 model=cap_mim_m3_1 W=29 L=29 MF=6 spiceprefix=X}
T {6 x 29x29 um = 10 pF, so 3 uA ramps the gate at about 0.26 V/us with the header's own 1.5 pF} 770 -140 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 -230 0 1 {name=l13 lab=gate}
C {lab_pin.sym} 800 -170 0 1 {name=l14 lab=VSS}
C {ipin.sym} 60 -380 0 0 {name=p1 lab=onb5}
C {ipin.sym} 60 -360 0 0 {name=p2 lab=iramp}
C {iopin.sym} 60 -340 0 0 {name=p3 lab=gate}
C {iopin.sym} 60 -320 0 0 {name=p4 lab=vsw}
C {iopin.sym} 60 -300 0 0 {name=p5 lab=VDD5}
C {iopin.sym} 60 -280 0 0 {name=p6 lab=VSS}
C {ipin.sym} 60 -260 0 0 {name=p7 lab=dis5}
