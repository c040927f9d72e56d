v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {core inverter} 140 -220 0 0 0.3 0.3 {}
T {latch} 640 -220 0 0 0.3 0.3 {}
T {output stage} 1740 -320 0 0 0.3 0.3 {}
T {VCORE present detector} 2940 -220 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 -100 0 0 {name=M1 W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {thick oxide on VCORE, drives only M6} 320 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 0 0 0 {name=M2 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {same as M1, gate load is small} 320 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 -100 0 0 {name=M3 W=0.42 L=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {long and narrow, so M5 and M6 win at fs, 1.62 V, -40 C} 820 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 -100 0 0 {name=M4 W=0.42 L=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {matches M3} 1320 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 0 0 0 {name=M5 W=4 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {5x the M3 current at fs, 1.62 V, -40 C} 820 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 0 0 0 {name=M6 W=4 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {matches M5} 1320 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 150 0 0 {name=M7 W=0.42 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {dummy, matches M8 so neither state wins at power-up} 820 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 150 0 0 {name=M8 W=0.42 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {clears the latch while VCORE is absent} 1320 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 -200 0 0 {name=M9 W=4 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {series pair, about 1 ns edge into the driver gates} 1920 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 -100 0 0 {name=M13 W=4 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {same as M9} 1920 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 0 0 0 {name=M10 W=2 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {pulls on5 down in about 0.6 ns} 1920 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 150 0 0 {name=M14 W=2 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {on5 stays low whenever onb5 is high} 1920 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2400 -100 0 0 {name=M11 W=4 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {same gate area as M9 and M10, so the latch nodes match} 2520 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2400 0 0 0 {name=M12 W=2 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {matches M10} 2520 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 300 0 0 {name=C2 W=6 L=6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {holds on5 near VSS while VDD5 ramps below threshold} 1920 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 300 0 0 {name=C3 W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {holds onb5 near VDD5 during the same ramp} 2520 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3000 -100 0 0 {name=M20 W=0.42 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {12 in series, under 0.6 uA at every corner} 3120 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3000 0 0 0 {name=M21 W=0.42 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {as M20} 3120 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3000 100 0 0 {name=M22 W=0.42 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {as M20} 3120 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3000 200 0 0 {name=M23 W=0.42 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {as M20} 3120 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3000 300 0 0 {name=M24 W=0.42 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {as M20} 3120 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3000 400 0 0 {name=M25 W=0.42 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {as M20} 3120 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3000 500 0 0 {name=M26 W=0.42 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {as M20} 3120 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3000 600 0 0 {name=M27 W=0.42 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {as M20} 3120 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3000 700 0 0 {name=M28 W=0.42 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {as M20} 3120 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3000 800 0 0 {name=M29 W=0.42 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {as M20} 3120 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3000 900 0 0 {name=M30 W=0.42 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {as M20} 3120 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3000 1000 0 0 {name=M31 W=0.42 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {as M20} 3120 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3600 0 0 0 {name=M40 W=0.42 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {beats the chain above 0.8 to 1.15 V of VCORE} 3720 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3600 -200 0 0 {name=C1 W=5 L=5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {lifts core_low with a fast VDD5 ramp} 3720 -210 0 0 0.2 0.2 {}
C {lab_pin.sym} 180 -100 0 0 {name=l1 lab=on}
C {lab_pin.sym} 220 -130 0 1 {name=l2 lab=VCORE}
C {lab_pin.sym} 220 -70 0 1 {name=l3 lab=onb}
C {lab_pin.sym} 220 -100 0 1 {name=l4 lab=VCORE}
C {lab_pin.sym} 180 0 0 0 {name=l5 lab=on}
C {lab_pin.sym} 220 -30 0 1 {name=l6 lab=onb}
C {lab_pin.sym} 220 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 220 0 0 1 {name=l8 lab=VSS}
C {lab_pin.sym} 680 -100 0 0 {name=l9 lab=on_latch}
C {lab_pin.sym} 720 -130 0 1 {name=l10 lab=VDD5}
C {lab_pin.sym} 720 -70 0 1 {name=l11 lab=off_latch}
C {lab_pin.sym} 720 -100 0 1 {name=l12 lab=VDD5}
C {lab_pin.sym} 1180 -100 0 0 {name=l13 lab=off_latch}
C {lab_pin.sym} 1220 -130 0 1 {name=l14 lab=VDD5}
C {lab_pin.sym} 1220 -70 0 1 {name=l15 lab=on_latch}
C {lab_pin.sym} 1220 -100 0 1 {name=l16 lab=VDD5}
C {lab_pin.sym} 680 0 0 0 {name=l17 lab=on}
C {lab_pin.sym} 720 -30 0 1 {name=l18 lab=off_latch}
C {lab_pin.sym} 720 30 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 720 0 0 1 {name=l20 lab=VSS}
C {lab_pin.sym} 1180 0 0 0 {name=l21 lab=onb}
C {lab_pin.sym} 1220 -30 0 1 {name=l22 lab=on_latch}
C {lab_pin.sym} 1220 30 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 1220 0 0 1 {name=l24 lab=VSS}
C {lab_pin.sym} 680 150 0 0 {name=l25 lab=VSS}
C {lab_pin.sym} 720 120 0 1 {name=l26 lab=off_latch}
C {lab_pin.sym} 720 180 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 720 150 0 1 {name=l28 lab=VSS}
C {lab_pin.sym} 1180 150 0 0 {name=l29 lab=core_low}
C {lab_pin.sym} 1220 120 0 1 {name=l30 lab=on_latch}
C {lab_pin.sym} 1220 180 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 1220 150 0 1 {name=l32 lab=VSS}
C {lab_pin.sym} 1780 -200 0 0 {name=l33 lab=off_latch}
C {lab_pin.sym} 1820 -230 0 1 {name=l34 lab=VDD5}
C {lab_pin.sym} 1820 -170 0 1 {name=l35 lab=on5_stack}
C {lab_pin.sym} 1820 -200 0 1 {name=l36 lab=VDD5}
C {lab_pin.sym} 1780 -100 0 0 {name=l37 lab=onb5}
C {lab_pin.sym} 1820 -130 0 1 {name=l38 lab=on5_stack}
C {lab_pin.sym} 1820 -70 0 1 {name=l39 lab=on5}
C {lab_pin.sym} 1820 -100 0 1 {name=l40 lab=VDD5}
C {lab_pin.sym} 1780 0 0 0 {name=l41 lab=off_latch}
C {lab_pin.sym} 1820 -30 0 1 {name=l42 lab=on5}
C {lab_pin.sym} 1820 30 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 1820 0 0 1 {name=l44 lab=VSS}
C {lab_pin.sym} 1780 150 0 0 {name=l45 lab=onb5}
C {lab_pin.sym} 1820 120 0 1 {name=l46 lab=on5}
C {lab_pin.sym} 1820 180 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1820 150 0 1 {name=l48 lab=VSS}
C {lab_pin.sym} 2380 -100 0 0 {name=l49 lab=on_latch}
C {lab_pin.sym} 2420 -130 0 1 {name=l50 lab=VDD5}
C {lab_pin.sym} 2420 -70 0 1 {name=l51 lab=onb5}
C {lab_pin.sym} 2420 -100 0 1 {name=l52 lab=VDD5}
C {lab_pin.sym} 2380 0 0 0 {name=l53 lab=on_latch}
C {lab_pin.sym} 2420 -30 0 1 {name=l54 lab=onb5}
C {lab_pin.sym} 2420 30 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 2420 0 0 1 {name=l56 lab=VSS}
C {lab_pin.sym} 1800 270 0 1 {name=l57 lab=on5}
C {lab_pin.sym} 1800 330 0 1 {name=l58 lab=VSS}
C {lab_pin.sym} 2400 270 0 1 {name=l59 lab=VDD5}
C {lab_pin.sym} 2400 330 0 1 {name=l60 lab=onb5}
C {lab_pin.sym} 2980 -100 0 0 {name=l61 lab=VSS}
C {lab_pin.sym} 3020 -130 0 1 {name=l62 lab=VDD5}
C {lab_pin.sym} 3020 -70 0 1 {name=l63 lab=chain1}
C {lab_pin.sym} 3020 -100 0 1 {name=l64 lab=VDD5}
C {lab_pin.sym} 2980 0 0 0 {name=l65 lab=VSS}
C {lab_pin.sym} 3020 -30 0 1 {name=l66 lab=chain1}
C {lab_pin.sym} 3020 30 0 1 {name=l67 lab=chain2}
C {lab_pin.sym} 3020 0 0 1 {name=l68 lab=VDD5}
C {lab_pin.sym} 2980 100 0 0 {name=l69 lab=VSS}
C {lab_pin.sym} 3020 70 0 1 {name=l70 lab=chain2}
C {lab_pin.sym} 3020 130 0 1 {name=l71 lab=chain3}
C {lab_pin.sym} 3020 100 0 1 {name=l72 lab=VDD5}
C {lab_pin.sym} 2980 200 0 0 {name=l73 lab=VSS}
C {lab_pin.sym} 3020 170 0 1 {name=l74 lab=chain3}
C {lab_pin.sym} 3020 230 0 1 {name=l75 lab=chain4}
C {lab_pin.sym} 3020 200 0 1 {name=l76 lab=VDD5}
C {lab_pin.sym} 2980 300 0 0 {name=l77 lab=VSS}
C {lab_pin.sym} 3020 270 0 1 {name=l78 lab=chain4}
C {lab_pin.sym} 3020 330 0 1 {name=l79 lab=chain5}
C {lab_pin.sym} 3020 300 0 1 {name=l80 lab=VDD5}
C {lab_pin.sym} 2980 400 0 0 {name=l81 lab=VSS}
C {lab_pin.sym} 3020 370 0 1 {name=l82 lab=chain5}
C {lab_pin.sym} 3020 430 0 1 {name=l83 lab=chain6}
C {lab_pin.sym} 3020 400 0 1 {name=l84 lab=VDD5}
C {lab_pin.sym} 2980 500 0 0 {name=l85 lab=VSS}
C {lab_pin.sym} 3020 470 0 1 {name=l86 lab=chain6}
C {lab_pin.sym} 3020 530 0 1 {name=l87 lab=chain7}
C {lab_pin.sym} 3020 500 0 1 {name=l88 lab=VDD5}
C {lab_pin.sym} 2980 600 0 0 {name=l89 lab=VSS}
C {lab_pin.sym} 3020 570 0 1 {name=l90 lab=chain7}
C {lab_pin.sym} 3020 630 0 1 {name=l91 lab=chain8}
C {lab_pin.sym} 3020 600 0 1 {name=l92 lab=VDD5}
C {lab_pin.sym} 2980 700 0 0 {name=l93 lab=VSS}
C {lab_pin.sym} 3020 670 0 1 {name=l94 lab=chain8}
C {lab_pin.sym} 3020 730 0 1 {name=l95 lab=chain9}
C {lab_pin.sym} 3020 700 0 1 {name=l96 lab=VDD5}
C {lab_pin.sym} 2980 800 0 0 {name=l97 lab=VSS}
C {lab_pin.sym} 3020 770 0 1 {name=l98 lab=chain9}
C {lab_pin.sym} 3020 830 0 1 {name=l99 lab=chain10}
C {lab_pin.sym} 3020 800 0 1 {name=l100 lab=VDD5}
C {lab_pin.sym} 2980 900 0 0 {name=l101 lab=VSS}
C {lab_pin.sym} 3020 870 0 1 {name=l102 lab=chain10}
C {lab_pin.sym} 3020 930 0 1 {name=l103 lab=chain11}
C {lab_pin.sym} 3020 900 0 1 {name=l104 lab=VDD5}
C {lab_pin.sym} 2980 1000 0 0 {name=l105 lab=VSS}
C {lab_pin.sym} 3020 970 0 1 {name=l106 lab=chain11}
C {lab_pin.sym} 3020 1030 0 1 {name=l107 lab=core_low}
C {lab_pin.sym} 3020 1000 0 1 {name=l108 lab=VDD5}
C {lab_pin.sym} 3580 0 0 0 {name=l109 lab=VCORE}
C {lab_pin.sym} 3620 -30 0 1 {name=l110 lab=core_low}
C {lab_pin.sym} 3620 30 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 3620 0 0 1 {name=l112 lab=VSS}
C {lab_pin.sym} 3600 -230 0 1 {name=l113 lab=VDD5}
C {lab_pin.sym} 3600 -170 0 1 {name=l114 lab=core_low}
T {mode shifters} 140 1300 0 0 0.3 0.3 {}
T {static latches like the on latch, sharing its VCORE-present detector} 140 1340 0 0 0.2 0.2 {}
T {slew0} 200 1400 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 1500 0 0 {name=M50 W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {core inverter, as M1 and M2} 320 1490 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 1470 0 1 {name=l1001 lab=VCORE}
C {lab_pin.sym} 180 1500 0 0 {name=l1002 lab=slew0}
C {lab_pin.sym} 220 1530 0 1 {name=l1003 lab=slew0b}
C {lab_pin.sym} 220 1500 0 1 {name=l1004 lab=VCORE}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 1600 0 0 {name=M51 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 1570 0 1 {name=l1005 lab=slew0b}
C {lab_pin.sym} 180 1600 0 0 {name=l1006 lab=slew0}
C {lab_pin.sym} 220 1630 0 1 {name=l1007 lab=VSS}
C {lab_pin.sym} 220 1600 0 1 {name=l1008 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 1750 0 0 {name=M52 W=0.42 L=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {as M3 and M4, so the pull-downs win at fs, 1.62 V, -40 C} 320 1740 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 1720 0 1 {name=l1009 lab=VDD5}
C {lab_pin.sym} 180 1750 0 0 {name=l1010 lab=slew0b_5}
C {lab_pin.sym} 220 1780 0 1 {name=l1011 lab=slew0_5}
C {lab_pin.sym} 220 1750 0 1 {name=l1012 lab=VDD5}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 1850 0 0 {name=M53 W=0.42 L=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 1820 0 1 {name=l1013 lab=VDD5}
C {lab_pin.sym} 180 1850 0 0 {name=l1014 lab=slew0_5}
C {lab_pin.sym} 220 1880 0 1 {name=l1015 lab=slew0b_5}
C {lab_pin.sym} 220 1850 0 1 {name=l1016 lab=VDD5}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 1950 0 0 {name=M54 W=4 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {as M5 and M6} 320 1940 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 1920 0 1 {name=l1017 lab=slew0b_5}
C {lab_pin.sym} 180 1950 0 0 {name=l1018 lab=slew0}
C {lab_pin.sym} 220 1980 0 1 {name=l1019 lab=VSS}
C {lab_pin.sym} 220 1950 0 1 {name=l1020 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 2050 0 0 {name=M55 W=4 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 2020 0 1 {name=l1021 lab=slew0_5}
C {lab_pin.sym} 180 2050 0 0 {name=l1022 lab=slew0b}
C {lab_pin.sym} 220 2080 0 1 {name=l1023 lab=VSS}
C {lab_pin.sym} 220 2050 0 1 {name=l1024 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 2200 0 0 {name=M56 W=0.42 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {core_low clears to the default rate} 320 2190 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 2170 0 1 {name=l1025 lab=slew0_5}
C {lab_pin.sym} 180 2200 0 0 {name=l1026 lab=core_low}
C {lab_pin.sym} 220 2230 0 1 {name=l1027 lab=VSS}
C {lab_pin.sym} 220 2200 0 1 {name=l1028 lab=VSS}
T {slew1} 1200 1400 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 1500 0 0 {name=M57 W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 1470 0 1 {name=l1029 lab=VCORE}
C {lab_pin.sym} 1180 1500 0 0 {name=l1030 lab=slew1}
C {lab_pin.sym} 1220 1530 0 1 {name=l1031 lab=slew1b}
C {lab_pin.sym} 1220 1500 0 1 {name=l1032 lab=VCORE}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 1600 0 0 {name=M58 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 1570 0 1 {name=l1033 lab=slew1b}
C {lab_pin.sym} 1180 1600 0 0 {name=l1034 lab=slew1}
C {lab_pin.sym} 1220 1630 0 1 {name=l1035 lab=VSS}
C {lab_pin.sym} 1220 1600 0 1 {name=l1036 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 1750 0 0 {name=M59 W=0.42 L=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 1720 0 1 {name=l1037 lab=VDD5}
C {lab_pin.sym} 1180 1750 0 0 {name=l1038 lab=slew1b_5}
C {lab_pin.sym} 1220 1780 0 1 {name=l1039 lab=slew1_5}
C {lab_pin.sym} 1220 1750 0 1 {name=l1040 lab=VDD5}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 1850 0 0 {name=M60 W=0.42 L=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 1820 0 1 {name=l1041 lab=VDD5}
C {lab_pin.sym} 1180 1850 0 0 {name=l1042 lab=slew1_5}
C {lab_pin.sym} 1220 1880 0 1 {name=l1043 lab=slew1b_5}
C {lab_pin.sym} 1220 1850 0 1 {name=l1044 lab=VDD5}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 1950 0 0 {name=M61 W=4 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 1920 0 1 {name=l1045 lab=slew1b_5}
C {lab_pin.sym} 1180 1950 0 0 {name=l1046 lab=slew1}
C {lab_pin.sym} 1220 1980 0 1 {name=l1047 lab=VSS}
C {lab_pin.sym} 1220 1950 0 1 {name=l1048 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 2050 0 0 {name=M62 W=4 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 2020 0 1 {name=l1049 lab=slew1_5}
C {lab_pin.sym} 1180 2050 0 0 {name=l1050 lab=slew1b}
C {lab_pin.sym} 1220 2080 0 1 {name=l1051 lab=VSS}
C {lab_pin.sym} 1220 2050 0 1 {name=l1052 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 2200 0 0 {name=M63 W=0.42 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {core_low clears to the default rate} 1320 2190 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 2170 0 1 {name=l1053 lab=slew1_5}
C {lab_pin.sym} 1180 2200 0 0 {name=l1054 lab=core_low}
C {lab_pin.sym} 1220 2230 0 1 {name=l1055 lab=VSS}
C {lab_pin.sym} 1220 2200 0 1 {name=l1056 lab=VSS}
T {qod} 2200 1400 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2200 1500 0 0 {name=M64 W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2220 1470 0 1 {name=l1057 lab=VCORE}
C {lab_pin.sym} 2180 1500 0 0 {name=l1058 lab=qod}
C {lab_pin.sym} 2220 1530 0 1 {name=l1059 lab=qodb}
C {lab_pin.sym} 2220 1500 0 1 {name=l1060 lab=VCORE}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2200 1600 0 0 {name=M65 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2220 1570 0 1 {name=l1061 lab=qodb}
C {lab_pin.sym} 2180 1600 0 0 {name=l1062 lab=qod}
C {lab_pin.sym} 2220 1630 0 1 {name=l1063 lab=VSS}
C {lab_pin.sym} 2220 1600 0 1 {name=l1064 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2200 1750 0 0 {name=M66 W=0.42 L=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2220 1720 0 1 {name=l1065 lab=VDD5}
C {lab_pin.sym} 2180 1750 0 0 {name=l1066 lab=qodb_5}
C {lab_pin.sym} 2220 1780 0 1 {name=l1067 lab=qod_5}
C {lab_pin.sym} 2220 1750 0 1 {name=l1068 lab=VDD5}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2200 1850 0 0 {name=M67 W=0.42 L=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2220 1820 0 1 {name=l1069 lab=VDD5}
C {lab_pin.sym} 2180 1850 0 0 {name=l1070 lab=qod_5}
C {lab_pin.sym} 2220 1880 0 1 {name=l1071 lab=qodb_5}
C {lab_pin.sym} 2220 1850 0 1 {name=l1072 lab=VDD5}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2200 1950 0 0 {name=M68 W=4 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2220 1920 0 1 {name=l1073 lab=qodb_5}
C {lab_pin.sym} 2180 1950 0 0 {name=l1074 lab=qod}
C {lab_pin.sym} 2220 1980 0 1 {name=l1075 lab=VSS}
C {lab_pin.sym} 2220 1950 0 1 {name=l1076 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2200 2050 0 0 {name=M69 W=4 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2220 2020 0 1 {name=l1077 lab=qod_5}
C {lab_pin.sym} 2180 2050 0 0 {name=l1078 lab=qodb}
C {lab_pin.sym} 2220 2080 0 1 {name=l1079 lab=VSS}
C {lab_pin.sym} 2220 2050 0 1 {name=l1080 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2200 2200 0 0 {name=M70 W=0.42 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {core_low sets qod, so the idle rail is held while VCORE is away} 2320 2190 0 0 0.2 0.2 {}
C {lab_pin.sym} 2220 2170 0 1 {name=l1081 lab=qodb_5}
C {lab_pin.sym} 2180 2200 0 0 {name=l1082 lab=core_low}
C {lab_pin.sym} 2220 2230 0 1 {name=l1083 lab=VSS}
C {lab_pin.sym} 2220 2200 0 1 {name=l1084 lab=VSS}
T {discharge gate} 3200 1400 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3200 1500 0 0 {name=M71 W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {dis5 = onb5 and qod: a NOR of on5 and qodb_5} 3320 1490 0 0 0.2 0.2 {}
C {lab_pin.sym} 3220 1470 0 1 {name=l1085 lab=VDD5}
C {lab_pin.sym} 3180 1500 0 0 {name=l1086 lab=qodb_5}
C {lab_pin.sym} 3220 1530 0 1 {name=l1087 lab=dis_stack}
C {lab_pin.sym} 3220 1500 0 1 {name=l1088 lab=VDD5}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3200 1600 0 0 {name=M72 W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3220 1570 0 1 {name=l1089 lab=dis_stack}
C {lab_pin.sym} 3180 1600 0 0 {name=l1090 lab=on5}
C {lab_pin.sym} 3220 1630 0 1 {name=l1091 lab=dis5}
C {lab_pin.sym} 3220 1600 0 1 {name=l1092 lab=VDD5}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3200 1750 0 0 {name=M73 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {drops dis5 within nanoseconds of on5, long before the ramp starts} 3320 1740 0 0 0.2 0.2 {}
C {lab_pin.sym} 3220 1720 0 1 {name=l1093 lab=dis5}
C {lab_pin.sym} 3180 1750 0 0 {name=l1094 lab=on5}
C {lab_pin.sym} 3220 1780 0 1 {name=l1095 lab=VSS}
C {lab_pin.sym} 3220 1750 0 1 {name=l1096 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3200 1850 0 0 {name=M74 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3220 1820 0 1 {name=l1097 lab=dis5}
C {lab_pin.sym} 3180 1850 0 0 {name=l1098 lab=qodb_5}
C {lab_pin.sym} 3220 1880 0 1 {name=l1099 lab=VSS}
C {lab_pin.sym} 3220 1850 0 1 {name=l1100 lab=VSS}
C {ipin.sym} 60 -380 0 0 {name=p1 lab=on}
C {iopin.sym} 60 -360 0 0 {name=p2 lab=VCORE}
C {iopin.sym} 60 -340 0 0 {name=p3 lab=VDD5}
C {iopin.sym} 60 -320 0 0 {name=p4 lab=VSS}
C {opin.sym} 60 -300 0 0 {name=p5 lab=on5}
C {opin.sym} 60 -280 0 0 {name=p6 lab=onb5}
C {opin.sym} 60 -260 0 0 {name=p7 lab=core_low}
C {ipin.sym} 60 -240 0 0 {name=p8 lab=slew0}
C {ipin.sym} 60 -220 0 0 {name=p9 lab=slew1}
C {ipin.sym} 60 -200 0 0 {name=p10 lab=qod}
C {opin.sym} 60 -180 0 0 {name=p11 lab=slew0_5}
C {opin.sym} 60 -160 0 0 {name=p12 lab=slew0b_5}
C {opin.sym} 60 -140 0 0 {name=p13 lab=slew1_5}
C {opin.sym} 60 -120 0 0 {name=p14 lab=dis5}
