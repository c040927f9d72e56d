v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -600 0 0 {name=p1 lab=vsw}
C {iopin.sym} -600 -560 0 0 {name=p2 lab=VCORE}
C {iopin.sym} -600 -520 0 0 {name=p3 lab=itail}
C {iopin.sym} -600 -480 0 0 {name=p4 lab=ibias}
C {ipin.sym} -600 -440 0 0 {name=p5 lab=bias_ok}
C {iopin.sym} -600 -400 0 0 {name=p6 lab=VDD5}
C {iopin.sym} -600 -360 0 0 {name=p7 lab=VSS}
C {opin.sym} -600 -320 0 0 {name=p8 lab=pg}
C {ipin.sym} -600 -280 0 0 {name=p9 lab=core_low}
C {ipin.sym} -600 -240 0 0 {name=p10 lab=on5}
T {VCORE divider} 0 -2200 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -2100 0 0 {name=R1 W=0.35 L=49 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 0 -2130 0 1 {name=l1 lab=VCORE}
C {lab_pin.sym} 0 -2070 0 1 {name=l2 lab=core_div_19}
C {lab_pin.sym} -20 -2100 0 0 {name=l3 lab=VSS}
T {0.35/49 is 50k, ratio by unit count} 70 -2060 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -2000 0 0 {name=R2 W=0.35 L=49 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 0 -2030 0 1 {name=l4 lab=core_div_19}
C {lab_pin.sym} 0 -1970 0 1 {name=l5 lab=core_div_18}
C {lab_pin.sym} -20 -2000 0 0 {name=l6 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 -1900 0 0 {name=R3 W=0.35 L=49 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 0 -1930 0 1 {name=l7 lab=core_div_18}
C {lab_pin.sym} 0 -1870 0 1 {name=l8 lab=core_div_17}
C {lab_pin.sym} -20 -1900 0 0 {name=l9 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 -1800 0 0 {name=R4 W=0.35 L=49 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 0 -1830 0 1 {name=l10 lab=core_div_17}
C {lab_pin.sym} 0 -1770 0 1 {name=l11 lab=core_div_16}
C {lab_pin.sym} -20 -1800 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 -1700 0 0 {name=R5 W=0.35 L=49 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 0 -1730 0 1 {name=l13 lab=core_div_16}
C {lab_pin.sym} 0 -1670 0 1 {name=l14 lab=core_div_15}
C {lab_pin.sym} -20 -1700 0 0 {name=l15 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 -1600 0 0 {name=R6 W=0.35 L=49 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 0 -1630 0 1 {name=l16 lab=core_div_15}
C {lab_pin.sym} 0 -1570 0 1 {name=l17 lab=core_div_14}
C {lab_pin.sym} -20 -1600 0 0 {name=l18 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 -1500 0 0 {name=R7 W=0.35 L=49 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 0 -1530 0 1 {name=l19 lab=core_div_14}
C {lab_pin.sym} 0 -1470 0 1 {name=l20 lab=core_div_13}
C {lab_pin.sym} -20 -1500 0 0 {name=l21 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 -1400 0 0 {name=R8 W=0.35 L=49 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 0 -1430 0 1 {name=l22 lab=core_div_13}
C {lab_pin.sym} 0 -1370 0 1 {name=l23 lab=core_div_12}
C {lab_pin.sym} -20 -1400 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 -1300 0 0 {name=R9 W=0.35 L=49 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 0 -1330 0 1 {name=l25 lab=core_div_12}
C {lab_pin.sym} 0 -1270 0 1 {name=l26 lab=core_div_11}
C {lab_pin.sym} -20 -1300 0 0 {name=l27 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 -1200 0 0 {name=R10 W=0.35 L=49 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 0 -1230 0 1 {name=l28 lab=core_div_11}
C {lab_pin.sym} 0 -1170 0 1 {name=l29 lab=core_div_10}
C {lab_pin.sym} -20 -1200 0 0 {name=l30 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 -1100 0 0 {name=R11 W=0.35 L=49 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 0 -1130 0 1 {name=l31 lab=core_div_10}
C {lab_pin.sym} 0 -1070 0 1 {name=l32 lab=core_tap}
C {lab_pin.sym} -20 -1100 0 0 {name=l33 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 -1000 0 0 {name=R12 W=0.35 L=49 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 0 -1030 0 1 {name=l34 lab=core_tap}
C {lab_pin.sym} 0 -970 0 1 {name=l35 lab=core_div_8}
C {lab_pin.sym} -20 -1000 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 -900 0 0 {name=R13 W=0.35 L=49 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 0 -930 0 1 {name=l37 lab=core_div_8}
C {lab_pin.sym} 0 -870 0 1 {name=l38 lab=core_div_7}
C {lab_pin.sym} -20 -900 0 0 {name=l39 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 -800 0 0 {name=R14 W=0.35 L=49 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 0 -830 0 1 {name=l40 lab=core_div_7}
C {lab_pin.sym} 0 -770 0 1 {name=l41 lab=core_div_6}
C {lab_pin.sym} -20 -800 0 0 {name=l42 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 -700 0 0 {name=R15 W=0.35 L=49 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 0 -730 0 1 {name=l43 lab=core_div_6}
C {lab_pin.sym} 0 -670 0 1 {name=l44 lab=core_div_5}
C {lab_pin.sym} -20 -700 0 0 {name=l45 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 -600 0 0 {name=R16 W=0.35 L=49 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 0 -630 0 1 {name=l46 lab=core_div_5}
C {lab_pin.sym} 0 -570 0 1 {name=l47 lab=core_div_4}
C {lab_pin.sym} -20 -600 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 -500 0 0 {name=R17 W=0.35 L=49 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 0 -530 0 1 {name=l49 lab=core_div_4}
C {lab_pin.sym} 0 -470 0 1 {name=l50 lab=core_div_3}
C {lab_pin.sym} -20 -500 0 0 {name=l51 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 -400 0 0 {name=R18 W=0.35 L=49 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 0 -430 0 1 {name=l52 lab=core_div_3}
C {lab_pin.sym} 0 -370 0 1 {name=l53 lab=core_div_2}
C {lab_pin.sym} -20 -400 0 0 {name=l54 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 -300 0 0 {name=R19 W=0.35 L=49 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 0 -330 0 1 {name=l55 lab=core_div_2}
C {lab_pin.sym} 0 -270 0 1 {name=l56 lab=core_div_1}
C {lab_pin.sym} -20 -300 0 0 {name=l57 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 -200 0 0 {name=R20 W=0.35 L=49 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 0 -230 0 1 {name=l58 lab=core_div_1}
C {lab_pin.sym} 0 -170 0 1 {name=l59 lab=core_foot}
C {lab_pin.sym} -20 -200 0 0 {name=l60 lab=VSS}
T {divider feet, open while off} 0 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 100 0 0 {name=M34 W=2 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l600 lab=core_foot}
C {lab_pin.sym} -20 100 0 0 {name=l601 lab=on5}
C {lab_pin.sym} 20 130 0 1 {name=l602 lab=VSS}
C {lab_pin.sym} 20 100 0 1 {name=l603 lab=VSS}
T {about 1.5k at full gate drive, 3 % of a unit, and the same in both feet} 70 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 440 100 0 0 {name=M35 W=2 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 460 70 0 1 {name=l604 lab=sw_foot}
C {lab_pin.sym} 420 100 0 0 {name=l605 lab=on5}
C {lab_pin.sym} 460 130 0 1 {name=l606 lab=VSS}
C {lab_pin.sym} 460 100 0 1 {name=l607 lab=VSS}
T {matches M34, so the ratio stays set by unit count} 510 90 0 0 0.2 0.2 {}
T {vsw divider} 440 -2200 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 440 -2100 0 0 {name=R21 W=0.35 L=49 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 440 -2130 0 1 {name=l61 lab=vsw}
C {lab_pin.sym} 440 -2070 0 1 {name=l62 lab=sw_div_19}
C {lab_pin.sym} 420 -2100 0 0 {name=l63 lab=VSS}
T {0.35/49 is 50k, ratio by unit count} 510 -2060 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 440 -2000 0 0 {name=R22 W=0.35 L=49 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 440 -2030 0 1 {name=l64 lab=sw_div_19}
C {lab_pin.sym} 440 -1970 0 1 {name=l65 lab=sw_div_18}
C {lab_pin.sym} 420 -2000 0 0 {name=l66 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 440 -1900 0 0 {name=R23 W=0.35 L=49 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 440 -1930 0 1 {name=l67 lab=sw_div_18}
C {lab_pin.sym} 440 -1870 0 1 {name=l68 lab=sw_div_17}
C {lab_pin.sym} 420 -1900 0 0 {name=l69 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 440 -1800 0 0 {name=R24 W=0.35 L=49 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 440 -1830 0 1 {name=l70 lab=sw_div_17}
C {lab_pin.sym} 440 -1770 0 1 {name=l71 lab=sw_div_16}
C {lab_pin.sym} 420 -1800 0 0 {name=l72 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 440 -1700 0 0 {name=R25 W=0.35 L=49 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 440 -1730 0 1 {name=l73 lab=sw_div_16}
C {lab_pin.sym} 440 -1670 0 1 {name=l74 lab=sw_div_15}
C {lab_pin.sym} 420 -1700 0 0 {name=l75 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 440 -1600 0 0 {name=R26 W=0.35 L=49 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 440 -1630 0 1 {name=l76 lab=sw_div_15}
C {lab_pin.sym} 440 -1570 0 1 {name=l77 lab=sw_div_14}
C {lab_pin.sym} 420 -1600 0 0 {name=l78 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 440 -1500 0 0 {name=R27 W=0.35 L=49 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 440 -1530 0 1 {name=l79 lab=sw_div_14}
C {lab_pin.sym} 440 -1470 0 1 {name=l80 lab=sw_div_13}
C {lab_pin.sym} 420 -1500 0 0 {name=l81 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 440 -1400 0 0 {name=R28 W=0.35 L=49 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 440 -1430 0 1 {name=l82 lab=sw_div_13}
C {lab_pin.sym} 440 -1370 0 1 {name=l83 lab=sw_div_12}
C {lab_pin.sym} 420 -1400 0 0 {name=l84 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 440 -1300 0 0 {name=R29 W=0.35 L=49 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 440 -1330 0 1 {name=l85 lab=sw_div_12}
C {lab_pin.sym} 440 -1270 0 1 {name=l86 lab=sw_div_11}
C {lab_pin.sym} 420 -1300 0 0 {name=l87 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 440 -1200 0 0 {name=R30 W=0.35 L=49 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 440 -1230 0 1 {name=l88 lab=sw_div_11}
C {lab_pin.sym} 440 -1170 0 1 {name=l89 lab=sw_tap}
C {lab_pin.sym} 420 -1200 0 0 {name=l90 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 440 -1100 0 0 {name=R31 W=0.35 L=49 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 440 -1130 0 1 {name=l91 lab=sw_tap}
C {lab_pin.sym} 440 -1070 0 1 {name=l92 lab=sw_div_9}
C {lab_pin.sym} 420 -1100 0 0 {name=l93 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 440 -1000 0 0 {name=R32 W=0.35 L=49 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 440 -1030 0 1 {name=l94 lab=sw_div_9}
C {lab_pin.sym} 440 -970 0 1 {name=l95 lab=sw_div_8}
C {lab_pin.sym} 420 -1000 0 0 {name=l96 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 440 -900 0 0 {name=R33 W=0.35 L=49 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 440 -930 0 1 {name=l97 lab=sw_div_8}
C {lab_pin.sym} 440 -870 0 1 {name=l98 lab=sw_div_7}
C {lab_pin.sym} 420 -900 0 0 {name=l99 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 440 -800 0 0 {name=R34 W=0.35 L=49 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 440 -830 0 1 {name=l100 lab=sw_div_7}
C {lab_pin.sym} 440 -770 0 1 {name=l101 lab=sw_div_6}
C {lab_pin.sym} 420 -800 0 0 {name=l102 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 440 -700 0 0 {name=R35 W=0.35 L=49 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 440 -730 0 1 {name=l103 lab=sw_div_6}
C {lab_pin.sym} 440 -670 0 1 {name=l104 lab=sw_div_5}
C {lab_pin.sym} 420 -700 0 0 {name=l105 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 440 -600 0 0 {name=R36 W=0.35 L=49 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 440 -630 0 1 {name=l106 lab=sw_div_5}
C {lab_pin.sym} 440 -570 0 1 {name=l107 lab=sw_div_4}
C {lab_pin.sym} 420 -600 0 0 {name=l108 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 440 -500 0 0 {name=R37 W=0.35 L=49 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 440 -530 0 1 {name=l109 lab=sw_div_4}
C {lab_pin.sym} 440 -470 0 1 {name=l110 lab=sw_div_3}
C {lab_pin.sym} 420 -500 0 0 {name=l111 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 440 -400 0 0 {name=R38 W=0.35 L=49 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 440 -430 0 1 {name=l112 lab=sw_div_3}
C {lab_pin.sym} 440 -370 0 1 {name=l113 lab=sw_div_2}
C {lab_pin.sym} 420 -400 0 0 {name=l114 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 440 -300 0 0 {name=R39 W=0.35 L=49 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 440 -330 0 1 {name=l115 lab=sw_div_2}
C {lab_pin.sym} 440 -270 0 1 {name=l116 lab=sw_div_1}
C {lab_pin.sym} 420 -300 0 0 {name=l117 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 440 -200 0 0 {name=R40 W=0.35 L=49 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 440 -230 0 1 {name=l118 lab=sw_div_1}
C {lab_pin.sym} 440 -170 0 1 {name=l119 lab=sw_foot}
C {lab_pin.sym} 420 -200 0 0 {name=l120 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 -1200 0 0 {name=C1 W=22 L=22 MF=2 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1100 -1230 0 1 {name=l121 lab=core_tap}
C {lab_pin.sym} 1100 -1170 0 1 {name=l122 lab=VSS}
T {2 pF with 250k gives 0.5 us} 1170 -1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1540 -1200 0 0 {name=C2 W=22 L=22 MF=2 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1540 -1230 0 1 {name=l123 lab=sw_tap}
C {lab_pin.sym} 1540 -1170 0 1 {name=l124 lab=VSS}
T {input pair} 1320 -900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1320 -800 0 0 {name=M1 W=20 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1340 -770 0 1 {name=l125 lab=load_sw}
C {lab_pin.sym} 1300 -800 0 0 {name=l126 lab=sw_tap}
C {lab_pin.sym} 1340 -830 0 1 {name=l127 lab=itail}
C {lab_pin.sym} 1340 -800 0 1 {name=l128 lab=VDD5}
T {20/4 near weak inversion} 1390 -810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1980 -800 0 0 {name=M2 W=20 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2000 -770 0 1 {name=l129 lab=load_core}
C {lab_pin.sym} 1960 -800 0 0 {name=l130 lab=core_tap}
C {lab_pin.sym} 2000 -830 0 1 {name=l131 lab=itail}
C {lab_pin.sym} 2000 -800 0 1 {name=l132 lab=VDD5}
T {loads with positive feedback} 1320 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1320 -550 0 0 {name=M3 W=2 L=12 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1340 -580 0 1 {name=l133 lab=load_sw}
C {lab_pin.sym} 1300 -550 0 0 {name=l134 lab=load_sw}
C {lab_pin.sym} 1340 -520 0 1 {name=l135 lab=VSS}
C {lab_pin.sym} 1340 -550 0 1 {name=l136 lab=VSS}
T {diode load, strong inversion, 24 um2} 1390 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1980 -550 0 0 {name=M4 W=2 L=12 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2000 -580 0 1 {name=l137 lab=load_core}
C {lab_pin.sym} 1960 -550 0 0 {name=l138 lab=load_core}
C {lab_pin.sym} 2000 -520 0 1 {name=l139 lab=VSS}
C {lab_pin.sym} 2000 -550 0 1 {name=l140 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1320 -400 0 0 {name=M5 W=2.5 L=12 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1340 -430 0 1 {name=l141 lab=load_sw}
C {lab_pin.sym} 1300 -400 0 0 {name=l142 lab=load_core}
C {lab_pin.sym} 1340 -370 0 1 {name=l143 lab=VSS}
C {lab_pin.sym} 1340 -400 0 1 {name=l144 lab=VSS}
T {1.25 x the diode sets the hysteresis} 1390 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1980 -400 0 0 {name=M6 W=2.5 L=12 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2000 -430 0 1 {name=l145 lab=load_core}
C {lab_pin.sym} 1960 -400 0 0 {name=l146 lab=load_sw}
C {lab_pin.sym} 2000 -370 0 1 {name=l147 lab=VSS}
C {lab_pin.sym} 2000 -400 0 1 {name=l148 lab=VSS}
T {second stage, high when not good} 2860 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2860 -550 0 0 {name=M7 W=10 L=12 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2880 -580 0 1 {name=l149 lab=ibias}
C {lab_pin.sym} 2840 -550 0 0 {name=l150 lab=load_core}
C {lab_pin.sym} 2880 -520 0 1 {name=l151 lab=VSS}
C {lab_pin.sym} 2880 -550 0 1 {name=l152 lab=VSS}
T {5 x the diode outruns ibias} 2930 -560 0 0 0.2 0.2 {}
T {core-rail output} 1320 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1320 -180 0 0 {name=M8 W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1340 -150 0 1 {name=l153 lab=bias_bad}
C {lab_pin.sym} 1300 -180 0 0 {name=l154 lab=bias_ok}
C {lab_pin.sym} 1340 -210 0 1 {name=l155 lab=VCORE}
C {lab_pin.sym} 1340 -180 0 1 {name=l156 lab=VCORE}
T {thick-gate logic on VCORE} 1390 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1320 -60 0 0 {name=M9 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1340 -90 0 1 {name=l157 lab=bias_bad}
C {lab_pin.sym} 1300 -60 0 0 {name=l158 lab=bias_ok}
C {lab_pin.sym} 1340 -30 0 1 {name=l159 lab=VSS}
C {lab_pin.sym} 1340 -60 0 1 {name=l160 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2200 -180 0 0 {name=M10 W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2220 -150 0 1 {name=l161 lab=nor_mid}
C {lab_pin.sym} 2180 -180 0 0 {name=l162 lab=bias_bad}
C {lab_pin.sym} 2220 -210 0 1 {name=l163 lab=VCORE}
C {lab_pin.sym} 2220 -180 0 1 {name=l164 lab=VCORE}
T {series pair, twice as wide} 2270 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2200 -80 0 0 {name=M11 W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2220 -50 0 1 {name=l165 lab=pg}
C {lab_pin.sym} 2180 -80 0 0 {name=l166 lab=ibias}
C {lab_pin.sym} 2220 -110 0 1 {name=l167 lab=nor_mid}
C {lab_pin.sym} 2220 -80 0 1 {name=l168 lab=VCORE}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2200 40 0 0 {name=M12 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2220 10 0 1 {name=l169 lab=pg}
C {lab_pin.sym} 2180 40 0 0 {name=l170 lab=ibias}
C {lab_pin.sym} 2220 70 0 1 {name=l171 lab=VSS}
C {lab_pin.sym} 2220 40 0 1 {name=l172 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2860 40 0 0 {name=M13 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2880 10 0 1 {name=l173 lab=pg}
C {lab_pin.sym} 2840 40 0 0 {name=l174 lab=bias_bad}
C {lab_pin.sym} 2880 70 0 1 {name=l175 lab=VSS}
C {lab_pin.sym} 2880 40 0 1 {name=l176 lab=VSS}
T {not-good keeper} 3300 -700 0 0 0.2 0.2 {}
T {twelve 0.42/20 in series with their gates at VSS hold the not-good output high with a few hundred nA when the mirror is dead or decaying, so a stale good state cannot outlast the reference} 3370 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3300 -600 0 0 {name=M20 W=0.42 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3320 -630 0 1 {name=l500 lab=VDD5}
C {lab_pin.sym} 3280 -600 0 0 {name=l501 lab=VSS}
C {lab_pin.sym} 3320 -570 0 1 {name=l502 lab=keep1}
C {lab_pin.sym} 3320 -600 0 1 {name=l503 lab=VDD5}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3300 -500 0 0 {name=M21 W=0.42 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3320 -530 0 1 {name=l504 lab=keep1}
C {lab_pin.sym} 3280 -500 0 0 {name=l505 lab=VSS}
C {lab_pin.sym} 3320 -470 0 1 {name=l506 lab=keep2}
C {lab_pin.sym} 3320 -500 0 1 {name=l507 lab=VDD5}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3300 -400 0 0 {name=M22 W=0.42 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3320 -430 0 1 {name=l508 lab=keep2}
C {lab_pin.sym} 3280 -400 0 0 {name=l509 lab=VSS}
C {lab_pin.sym} 3320 -370 0 1 {name=l510 lab=keep3}
C {lab_pin.sym} 3320 -400 0 1 {name=l511 lab=VDD5}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3300 -300 0 0 {name=M23 W=0.42 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3320 -330 0 1 {name=l512 lab=keep3}
C {lab_pin.sym} 3280 -300 0 0 {name=l513 lab=VSS}
C {lab_pin.sym} 3320 -270 0 1 {name=l514 lab=keep4}
C {lab_pin.sym} 3320 -300 0 1 {name=l515 lab=VDD5}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3300 -200 0 0 {name=M24 W=0.42 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3320 -230 0 1 {name=l516 lab=keep4}
C {lab_pin.sym} 3280 -200 0 0 {name=l517 lab=VSS}
C {lab_pin.sym} 3320 -170 0 1 {name=l518 lab=keep5}
C {lab_pin.sym} 3320 -200 0 1 {name=l519 lab=VDD5}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3300 -100 0 0 {name=M25 W=0.42 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3320 -130 0 1 {name=l520 lab=keep5}
C {lab_pin.sym} 3280 -100 0 0 {name=l521 lab=VSS}
C {lab_pin.sym} 3320 -70 0 1 {name=l522 lab=keep6}
C {lab_pin.sym} 3320 -100 0 1 {name=l523 lab=VDD5}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3300 0 0 0 {name=M26 W=0.42 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3320 -30 0 1 {name=l524 lab=keep6}
C {lab_pin.sym} 3280 0 0 0 {name=l525 lab=VSS}
C {lab_pin.sym} 3320 30 0 1 {name=l526 lab=keep7}
C {lab_pin.sym} 3320 0 0 1 {name=l527 lab=VDD5}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3300 100 0 0 {name=M27 W=0.42 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3320 70 0 1 {name=l528 lab=keep7}
C {lab_pin.sym} 3280 100 0 0 {name=l529 lab=VSS}
C {lab_pin.sym} 3320 130 0 1 {name=l530 lab=keep8}
C {lab_pin.sym} 3320 100 0 1 {name=l531 lab=VDD5}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3300 200 0 0 {name=M28 W=0.42 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3320 170 0 1 {name=l532 lab=keep8}
C {lab_pin.sym} 3280 200 0 0 {name=l533 lab=VSS}
C {lab_pin.sym} 3320 230 0 1 {name=l534 lab=keep9}
C {lab_pin.sym} 3320 200 0 1 {name=l535 lab=VDD5}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3300 300 0 0 {name=M29 W=0.42 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3320 270 0 1 {name=l536 lab=keep9}
C {lab_pin.sym} 3280 300 0 0 {name=l537 lab=VSS}
C {lab_pin.sym} 3320 330 0 1 {name=l538 lab=keep10}
C {lab_pin.sym} 3320 300 0 1 {name=l539 lab=VDD5}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3300 400 0 0 {name=M30 W=0.42 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3320 370 0 1 {name=l540 lab=keep10}
C {lab_pin.sym} 3280 400 0 0 {name=l541 lab=VSS}
C {lab_pin.sym} 3320 430 0 1 {name=l542 lab=keep11}
C {lab_pin.sym} 3320 400 0 1 {name=l543 lab=VDD5}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3300 500 0 0 {name=M31 W=0.42 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3320 470 0 1 {name=l544 lab=keep11}
C {lab_pin.sym} 3280 500 0 0 {name=l545 lab=VSS}
C {lab_pin.sym} 3320 530 0 1 {name=l546 lab=ibias}
C {lab_pin.sym} 3320 500 0 1 {name=l547 lab=VDD5}
T {reset while VCORE is away} 3700 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3700 -600 0 0 {name=M32 W=0.42 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {With both taps at 0 V the latch keeps its last state, so a good state from before a VCORE dropout would read good for a microsecond once VCORE returns. core_low from the VCORE-present detector clears it to not good} 3770 -650 0 0 0.2 0.2 {}
C {lab_pin.sym} 3720 -630 0 1 {name=l600 lab=load_core}
C {lab_pin.sym} 3680 -600 0 0 {name=l601 lab=core_low}
C {lab_pin.sym} 3720 -570 0 1 {name=l602 lab=VSS}
C {lab_pin.sym} 3720 -600 0 1 {name=l603 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3700 -450 0 0 {name=M33 W=0.42 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {dummy, matches M32 so the latch stays symmetric} 3770 -460 0 0 0.2 0.2 {}
C {lab_pin.sym} 3720 -480 0 1 {name=l604 lab=load_sw}
C {lab_pin.sym} 3680 -450 0 0 {name=l605 lab=VSS}
C {lab_pin.sym} 3720 -420 0 1 {name=l606 lab=VSS}
C {lab_pin.sym} 3720 -450 0 1 {name=l607 lab=VSS}
