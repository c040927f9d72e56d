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
C {sky130_fd_pr/res_generic_m5.sym} 480 -200 0 0 {name=R1 W=2 L=2 model=res_generic_m5 mult=1}
C {lab_pin.sym} 480 -230 0 1 {name=l5 lab=vd}
C {lab_pin.sym} 480 -170 0 1 {name=l6 lab=vd_tap}
C {sky130_fd_pr/res_generic_m5.sym} 600 -200 0 0 {name=R2 W=2 L=2 model=res_generic_m5 mult=1}
C {lab_pin.sym} 600 -230 0 1 {name=l7 lab=vs}
C {lab_pin.sym} 600 -170 0 1 {name=l8 lab=vs_tap}
T {Kelvin taps for oc_sense at the array centre, 2 x 2 um of rmetal5 each} 460 -280 0 0 0.2 0.2 {}
C {iopin.sym} 60 -300 0 0 {name=p5 lab=vd_tap}
C {iopin.sym} 60 -280 0 0 {name=p6 lab=vs_tap}
