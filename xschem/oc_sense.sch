v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 60 -600 0 0 {name=p1 lab=on5}
C {ipin.sym} 60 -580 0 0 {name=p2 lab=onb5}
C {ipin.sym} 60 -560 0 0 {name=p3 lab=bias_ok}
C {iopin.sym} 60 -540 0 0 {name=p4 lab=isense}
C {iopin.sym} 60 -520 0 0 {name=p5 lab=itrip}
C {ipin.sym} 60 -500 0 0 {name=p6 lab=gate}
C {iopin.sym} 60 -480 0 0 {name=p7 lab=vd}
C {iopin.sym} 60 -460 0 0 {name=p8 lab=vs}
C {opin.sym} 60 -440 0 0 {name=p9 lab=onb5_drv}
C {opin.sym} 60 -420 0 0 {name=p10 lab=oc}
C {iopin.sym} 60 -400 0 0 {name=p11 lab=VCORE}
C {iopin.sym} 60 -380 0 0 {name=p12 lab=VDD5}
C {iopin.sym} 60 -360 0 0 {name=p13 lab=VSS}
T {sense unit} 140 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 -150 0 0 {name=M1 W=0.42 L=6.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 -180 0 1 {name=l1 lab=vd}
C {lab_pin.sym} 180 -150 0 0 {name=l2 lab=gate}
C {lab_pin.sym} 220 -120 0 1 {name=l3 lab=sense}
C {lab_pin.sym} 220 -150 0 1 {name=l4 lab=VSS}
T {0.42/6.5 against the array's 80 x 40/0.5, 1:99,000 drawn, so I_s sets the trip} 270 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 0 0 0 {name=M2 W=0.7 L=5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l5 lab=isense}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=isense}
C {lab_pin.sym} 220 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 220 0 0 1 {name=l8 lab=VSS}
T {isense diode, small gates that settle within the bias start, 0.7 wide so that each unit below carries 5/7 of isense} 270 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 150 0 0 {name=M3 W=0.5 L=5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 120 0 1 {name=l9 lab=sense}
C {lab_pin.sym} 180 150 0 0 {name=l10 lab=isense}
C {lab_pin.sym} 220 180 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 220 150 0 1 {name=l12 lab=VSS}
T {I_s is two units of 0.5/5 against the 0.7/5 diode, about 0.24 uA} 270 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 300 0 0 {name=M4 W=0.5 L=5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 270 0 1 {name=l13 lab=sense}
C {lab_pin.sym} 180 300 0 0 {name=l14 lab=isense}
C {lab_pin.sym} 220 330 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 220 300 0 1 {name=l16 lab=VSS}
T {second unit of I_s} 270 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 450 0 0 {name=M5 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 420 0 1 {name=l17 lab=sense}
C {lab_pin.sym} 180 450 0 0 {name=l18 lab=onb5}
C {lab_pin.sym} 220 480 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 220 450 0 1 {name=l20 lab=VSS}
T {clamps the sense source to VSS while off, so every ramp starts with equal inputs} 270 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 600 0 0 {name=M39 W=0.42 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 570 0 1 {name=l163 lab=cmp_out}
C {lab_pin.sym} 180 600 0 0 {name=l164 lab=onb5}
C {lab_pin.sym} 220 630 0 1 {name=l165 lab=VSS}
C {lab_pin.sym} 220 600 0 1 {name=l166 lab=VSS}
T {holds the first stage's output at VSS while the tail is off, or M10 conducts against M14} 270 590 0 0 0.2 0.2 {}
T {trip comparator} 1140 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 -150 0 0 {name=M6 W=6 L=3 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 -180 0 1 {name=l21 lab=itrip}
C {lab_pin.sym} 1180 -150 0 0 {name=l22 lab=sense}
C {lab_pin.sym} 1220 -120 0 1 {name=l23 lab=cmp_diode}
C {lab_pin.sym} 1220 -150 0 1 {name=l24 lab=VDD5}
T {PMOS pair for inputs from VSS to 2 V, wide enough that the tail stays inside the itrip leg's compliance} 1270 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 0 0 0 {name=M7 W=6 L=3 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l25 lab=itrip}
C {lab_pin.sym} 1180 0 0 0 {name=l26 lab=vs}
C {lab_pin.sym} 1220 30 0 1 {name=l27 lab=cmp_out}
C {lab_pin.sym} 1220 0 0 1 {name=l28 lab=VDD5}
T {matches M6, on the array source} 1270 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 150 0 0 {name=M8a W=0.5 L=10 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 120 0 1 {name=l29 lab=cmp_diode}
C {lab_pin.sym} 1180 150 0 0 {name=l30 lab=cmp_diode}
C {lab_pin.sym} 1220 180 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 1220 150 0 1 {name=l32 lab=VSS}
T {load diode, long so that its mismatch counts little, one half of a quad with M8b} 1270 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 300 0 0 {name=M9a W=0.75 L=10 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l33 lab=cmp_out}
C {lab_pin.sym} 1180 300 0 0 {name=l34 lab=cmp_diode}
C {lab_pin.sym} 1220 330 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 1220 300 0 1 {name=l36 lab=VSS}
T {0.75 against M8a's 0.5 carries 1.27 (ff_hot) to 1.38 (ss_cold) times its current, as 1.3 against 1.0 did (narrow devices carry less per width), so equal inputs read no trip} 1270 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 150 0 0 {name=M8b W=0.5 L=10 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 720 120 0 1 {name=l167 lab=cmp_diode}
C {lab_pin.sym} 680 150 0 0 {name=l168 lab=cmp_diode}
C {lab_pin.sym} 720 180 0 1 {name=l169 lab=VSS}
C {lab_pin.sym} 720 150 0 1 {name=l170 lab=VSS}
T {second half of the load diode} 770 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 300 0 0 {name=M9b W=0.75 L=10 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 720 270 0 1 {name=l171 lab=cmp_out}
C {lab_pin.sym} 680 300 0 0 {name=l172 lab=cmp_diode}
C {lab_pin.sym} 720 330 0 1 {name=l173 lab=VSS}
C {lab_pin.sym} 720 300 0 1 {name=l174 lab=VSS}
T {second half of the output load} 770 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 450 0 0 {name=M10 W=0.42 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 420 0 1 {name=l37 lab=second}
C {lab_pin.sym} 1180 450 0 0 {name=l38 lab=cmp_out}
C {lab_pin.sym} 1220 480 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 1220 450 0 1 {name=l40 lab=VSS}
T {second stage, a small gate that the first stage charges fast} 1270 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 600 0 0 {name=M11 W=1 L=10 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l41 lab=VDD5}
C {lab_pin.sym} 1180 600 0 0 {name=l42 lab=second_bias}
C {lab_pin.sym} 1220 630 0 1 {name=l43 lab=second}
C {lab_pin.sym} 1220 600 0 1 {name=l44 lab=VDD5}
T {second stage load, as M12} 1270 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 750 0 0 {name=M12 W=1 L=10 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 720 0 1 {name=l45 lab=VDD5}
C {lab_pin.sym} 1180 750 0 0 {name=l46 lab=second_bias}
C {lab_pin.sym} 1220 780 0 1 {name=l47 lab=second_bias}
C {lab_pin.sym} 1220 750 0 1 {name=l48 lab=VDD5}
T {bias diode of M11 and M36} 1270 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 900 0 0 {name=M13 W=0.42 L=20 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 870 0 1 {name=l49 lab=second_bias}
C {lab_pin.sym} 1180 900 0 0 {name=l50 lab=isense}
C {lab_pin.sym} 1220 930 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 1220 900 0 1 {name=l52 lab=VSS}
T {about 35 nA from isense} 1270 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 1050 0 0 {name=M14 W=0.42 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 1020 0 1 {name=l53 lab=VDD5}
C {lab_pin.sym} 1180 1050 0 0 {name=l54 lab=on5}
C {lab_pin.sym} 1220 1080 0 1 {name=l55 lab=second}
C {lab_pin.sym} 1220 1050 0 1 {name=l56 lab=VDD5}
T {holds the second stage at no trip while off} 1270 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 1200 0 0 {name=M15 W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 1 {name=l57 lab=VDD5}
C {lab_pin.sym} 1180 1200 0 0 {name=l58 lab=second}
C {lab_pin.sym} 1220 1230 0 1 {name=l59 lab=trip_request}
C {lab_pin.sym} 1220 1200 0 1 {name=l60 lab=VDD5}
T {inverter, high on a trip} 1270 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 1350 0 0 {name=M16 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 1320 0 1 {name=l61 lab=trip_request}
C {lab_pin.sym} 1180 1350 0 0 {name=l62 lab=second}
C {lab_pin.sym} 1220 1380 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 1220 1350 0 1 {name=l64 lab=VSS}
T {as M15} 1270 1340 0 0 0.2 0.2 {}
T {arming delay} 2140 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2200 -150 0 0 {name=M36 W=0.7 L=10 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2220 -180 0 1 {name=l65 lab=VDD5}
C {lab_pin.sym} 2180 -150 0 0 {name=l66 lab=second_bias}
C {lab_pin.sym} 2220 -120 0 1 {name=l67 lab=armed}
C {lab_pin.sym} 2220 -150 0 1 {name=l68 lab=VDD5}
T {narrower than M11, so C5 charges after the second stage is biased and the comparator has left its start-up swing towards a trip} 2270 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2200 0 0 0 {name=M37 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2220 -30 0 1 {name=l69 lab=armed}
C {lab_pin.sym} 2180 0 0 0 {name=l70 lab=onb5}
C {lab_pin.sym} 2220 30 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 2220 0 0 1 {name=l72 lab=VSS}
T {empties C5 while off} 2270 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 150 0 0 {name=C5 W=6 L=6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2200 120 0 1 {name=l73 lab=armed}
C {lab_pin.sym} 2200 180 0 1 {name=l74 lab=VSS}
T {about 3 to 4 us from bias to armed, before the gate reaches the header threshold} 2270 140 0 0 0.2 0.2 {}
T {trip latch} 3140 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3200 -150 0 0 {name=M17 W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3220 -180 0 1 {name=l75 lab=VDD5}
C {lab_pin.sym} 3180 -150 0 0 {name=l76 lab=untripped}
C {lab_pin.sym} 3220 -120 0 1 {name=l77 lab=tripped}
C {lab_pin.sym} 3220 -150 0 1 {name=l78 lab=VDD5}
T {drives tripped and its loads} 3270 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3200 0 0 0 {name=M18 W=0.42 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3220 -30 0 1 {name=l79 lab=tripped}
C {lab_pin.sym} 3180 0 0 0 {name=l80 lab=untripped}
C {lab_pin.sym} 3220 30 0 1 {name=l81 lab=VSS}
C {lab_pin.sym} 3220 0 0 1 {name=l82 lab=VSS}
T {as M17} 3270 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3200 150 0 0 {name=M19 W=0.42 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3220 120 0 1 {name=l83 lab=VDD5}
C {lab_pin.sym} 3180 150 0 0 {name=l84 lab=tripped}
C {lab_pin.sym} 3220 180 0 1 {name=l85 lab=untripped}
C {lab_pin.sym} 3220 150 0 1 {name=l86 lab=VDD5}
T {weak, so the set stack wins} 3270 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3200 300 0 0 {name=M20 W=0.42 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3220 270 0 1 {name=l87 lab=untripped}
C {lab_pin.sym} 3180 300 0 0 {name=l88 lab=tripped}
C {lab_pin.sym} 3220 330 0 1 {name=l89 lab=VSS}
C {lab_pin.sym} 3220 300 0 1 {name=l90 lab=VSS}
T {weak, so the reset stack wins} 3270 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3200 450 0 0 {name=M21 W=2 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3220 420 0 1 {name=l91 lab=untripped}
C {lab_pin.sym} 3180 450 0 0 {name=l92 lab=trip_request}
C {lab_pin.sym} 3220 480 0 1 {name=l93 lab=set_1}
C {lab_pin.sym} 3220 450 0 1 {name=l94 lab=VSS}
T {set: trip request, on5, bias_ok and armed in series} 3270 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3200 600 0 0 {name=M22 W=2 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3220 570 0 1 {name=l95 lab=set_1}
C {lab_pin.sym} 3180 600 0 0 {name=l96 lab=on5}
C {lab_pin.sym} 3220 630 0 1 {name=l97 lab=set_2}
C {lab_pin.sym} 3220 600 0 1 {name=l98 lab=VSS}
T {as M21} 3270 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3200 750 0 0 {name=M23 W=2 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3220 720 0 1 {name=l99 lab=set_2}
C {lab_pin.sym} 3180 750 0 0 {name=l100 lab=bias_ok}
C {lab_pin.sym} 3220 780 0 1 {name=l101 lab=set_3}
C {lab_pin.sym} 3220 750 0 1 {name=l102 lab=VSS}
T {as M21} 3270 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3200 900 0 0 {name=M38 W=2 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3220 870 0 1 {name=l103 lab=set_3}
C {lab_pin.sym} 3180 900 0 0 {name=l104 lab=armed}
C {lab_pin.sym} 3220 930 0 1 {name=l105 lab=VSS}
C {lab_pin.sym} 3220 900 0 1 {name=l106 lab=VSS}
T {as M21} 3270 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3200 1050 0 0 {name=M24 W=4 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3220 1020 0 1 {name=l107 lab=VDD5}
C {lab_pin.sym} 3180 1050 0 0 {name=l108 lab=onb5}
C {lab_pin.sym} 3220 1080 0 1 {name=l109 lab=reset_1}
C {lab_pin.sym} 3220 1050 0 1 {name=l110 lab=VDD5}
T {reset while on5 is high and bias_ok low, several times M20} 3270 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3200 1200 0 0 {name=M25 W=4 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3220 1170 0 1 {name=l111 lab=reset_1}
C {lab_pin.sym} 3180 1200 0 0 {name=l112 lab=bias_ok}
C {lab_pin.sym} 3220 1230 0 1 {name=l113 lab=untripped}
C {lab_pin.sym} 3220 1200 0 1 {name=l114 lab=VDD5}
T {as M24} 3270 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3200 1350 0 0 {name=C1 W=4 L=4 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 3200 1320 0 1 {name=l115 lab=tripped}
C {lab_pin.sym} 3200 1380 0 1 {name=l116 lab=VSS}
T {with C2, the latch powers up untripped} 3270 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3200 1500 0 0 {name=C2 W=4 L=4 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 3200 1470 0 1 {name=l117 lab=VDD5}
C {lab_pin.sym} 3200 1530 0 1 {name=l118 lab=untripped}
T {as C1} 3270 1490 0 0 0.2 0.2 {}
T {driver off} 4140 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4200 -150 0 0 {name=M26 W=4 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 4220 -180 0 1 {name=l119 lab=VDD5}
C {lab_pin.sym} 4180 -150 0 0 {name=l120 lab=onb5}
C {lab_pin.sym} 4220 -120 0 1 {name=l121 lab=nor_mid}
C {lab_pin.sym} 4220 -150 0 1 {name=l122 lab=VDD5}
T {NOR of onb5 and tripped, series pair} 4270 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4200 0 0 0 {name=M27 W=4 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 4220 -30 0 1 {name=l123 lab=nor_mid}
C {lab_pin.sym} 4180 0 0 0 {name=l124 lab=tripped}
C {lab_pin.sym} 4220 30 0 1 {name=l125 lab=drive_on}
C {lab_pin.sym} 4220 0 0 1 {name=l126 lab=VDD5}
T {as M26} 4270 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4200 150 0 0 {name=M28 W=2 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 4220 120 0 1 {name=l127 lab=drive_on}
C {lab_pin.sym} 4180 150 0 0 {name=l128 lab=onb5}
C {lab_pin.sym} 4220 180 0 1 {name=l129 lab=VSS}
C {lab_pin.sym} 4220 150 0 1 {name=l130 lab=VSS}
T {half of M26, as the series pair is} 4270 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4200 300 0 0 {name=M29 W=2 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 4220 270 0 1 {name=l131 lab=drive_on}
C {lab_pin.sym} 4180 300 0 0 {name=l132 lab=tripped}
C {lab_pin.sym} 4220 330 0 1 {name=l133 lab=VSS}
C {lab_pin.sym} 4220 300 0 1 {name=l134 lab=VSS}
T {as M28} 4270 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4200 450 0 0 {name=M30 W=4 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 4220 420 0 1 {name=l135 lab=VDD5}
C {lab_pin.sym} 4180 450 0 0 {name=l136 lab=drive_on}
C {lab_pin.sym} 4220 480 0 1 {name=l137 lab=onb5_drv}
C {lab_pin.sym} 4220 450 0 1 {name=l138 lab=VDD5}
T {drives the ramp driver's 50 fF and C4 in about 1 ns} 4270 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4200 600 0 0 {name=M31 W=2 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 4220 570 0 1 {name=l139 lab=onb5_drv}
C {lab_pin.sym} 4180 600 0 0 {name=l140 lab=drive_on}
C {lab_pin.sym} 4220 630 0 1 {name=l141 lab=VSS}
C {lab_pin.sym} 4220 600 0 1 {name=l142 lab=VSS}
T {as M30} 4270 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4200 750 0 0 {name=C3 W=6 L=6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 4200 720 0 1 {name=l143 lab=drive_on}
C {lab_pin.sym} 4200 780 0 1 {name=l144 lab=VSS}
T {holds drive_on near VSS while VDD5 ramps, as level_shifter holds on5} 4270 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4200 900 0 0 {name=C4 W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 4200 870 0 1 {name=l145 lab=VDD5}
C {lab_pin.sym} 4200 930 0 1 {name=l146 lab=onb5_drv}
T {holds onb5_drv near VDD5 during the same ramp} 4270 890 0 0 0.2 0.2 {}
T {core-rail output} 5140 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 5200 -150 0 0 {name=M32 W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 5220 -180 0 1 {name=l147 lab=VCORE}
C {lab_pin.sym} 5180 -150 0 0 {name=l148 lab=tripped}
C {lab_pin.sym} 5220 -120 0 1 {name=l149 lab=oc_inverted}
C {lab_pin.sym} 5220 -150 0 1 {name=l150 lab=VCORE}
T {thick-gate logic on VCORE, as the pg output} 5270 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 5200 0 0 0 {name=M33 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 5220 -30 0 1 {name=l151 lab=oc_inverted}
C {lab_pin.sym} 5180 0 0 0 {name=l152 lab=tripped}
C {lab_pin.sym} 5220 30 0 1 {name=l153 lab=VSS}
C {lab_pin.sym} 5220 0 0 1 {name=l154 lab=VSS}
T {as M32} 5270 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 5200 150 0 0 {name=M34 W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 5220 120 0 1 {name=l155 lab=VCORE}
C {lab_pin.sym} 5180 150 0 0 {name=l156 lab=oc_inverted}
C {lab_pin.sym} 5220 180 0 1 {name=l157 lab=oc}
C {lab_pin.sym} 5220 150 0 1 {name=l158 lab=VCORE}
T {as M32} 5270 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 5200 300 0 0 {name=M35 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 5220 270 0 1 {name=l159 lab=oc}
C {lab_pin.sym} 5180 300 0 0 {name=l160 lab=oc_inverted}
C {lab_pin.sym} 5220 330 0 1 {name=l161 lab=VSS}
C {lab_pin.sym} 5220 300 0 1 {name=l162 lab=VSS}
T {as M32} 5270 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 5200 450 0 0 {name=M40 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 5220 420 0 1 {name=l175 lab=oc}
C {lab_pin.sym} 5180 450 0 0 {name=l176 lab=untripped}
C {lab_pin.sym} 5220 480 0 1 {name=l177 lab=VSS}
C {lab_pin.sym} 5220 450 0 1 {name=l178 lab=VSS}
T {as M35, on untripped: holds oc at VSS from the VDD5 latch while VCORE is absent, as M35 does while VDD5 is} 5270 440 0 0 0.2 0.2 {}
