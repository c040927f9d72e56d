v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -600 0 0 {name=p1 lab=IREF}
C {iopin.sym} -600 -560 0 0 {name=p2 lab=VDD5}
C {iopin.sym} -600 -520 0 0 {name=p3 lab=VCORE}
C {iopin.sym} -600 -480 0 0 {name=p4 lab=VSS}
C {opin.sym} -600 -440 0 0 {name=p5 lab=iramp}
C {opin.sym} -600 -400 0 0 {name=p6 lab=itail}
C {opin.sym} -600 -360 0 0 {name=p7 lab=ibias}
C {opin.sym} -600 -320 0 0 {name=p8 lab=bias_ok}
C {opin.sym} -600 -280 0 0 {name=p9 lab=isense}
C {opin.sym} -600 -240 0 0 {name=p10 lab=itrip}
C {ipin.sym} -600 -200 0 0 {name=p11 lab=on5}
C {ipin.sym} -600 -160 0 0 {name=p12 lab=onb5}
T {reference} 0 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -200 0 0 {name=M1 W=8 L=16 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -170 0 1 {name=l1 lab=ref_mid}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=ref_gate}
C {lab_pin.sym} 20 -230 0 1 {name=l3 lab=VDD5}
C {lab_pin.sym} 20 -200 0 1 {name=l4 lab=VDD5}
T {8/16 unit, about 1 % match at 1 uA} 70 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -100 0 0 {name=M2 W=8 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -70 0 1 {name=l5 lab=ref_gate}
C {lab_pin.sym} -20 -100 0 0 {name=l6 lab=cascode_gate}
C {lab_pin.sym} 20 -130 0 1 {name=l7 lab=ref_mid}
C {lab_pin.sym} 20 -100 0 1 {name=l8 lab=VDD5}
T {8/4 cascode leaves 0.5 V on the unit} 70 -110 0 0 0.2 0.2 {}
T {iramp legs, summed by slew: 1.6 uA always, 0.4 unless slew is 11, 1.0 while slew1 is low, 3.0 at slew 01} 660 -300 0 0 0.2 0.2 {}
T {leg A} 660 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 660 -200 0 0 {name=M3 W=12.8 L=16 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 680 -170 0 1 {name=l9 lab=iramp_a_mid}
C {lab_pin.sym} 640 -200 0 0 {name=l10 lab=ref_gate}
C {lab_pin.sym} 680 -230 0 1 {name=l11 lab=VDD5}
C {lab_pin.sym} 680 -200 0 1 {name=l12 lab=VDD5}
T {1.6 uA, the slowest rate, 17.5 us into 1 nF at ss_hot} 730 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 660 -100 0 0 {name=M4 W=12.8 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 680 -70 0 1 {name=l13 lab=iramp}
C {lab_pin.sym} 640 -100 0 0 {name=l14 lab=cascode_gate}
C {lab_pin.sym} 680 -130 0 1 {name=l15 lab=iramp_a_mid}
C {lab_pin.sym} 680 -100 0 1 {name=l16 lab=VDD5}
T {leg B} 1100 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 -200 0 0 {name=M5 W=3.2 L=16 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1120 -170 0 1 {name=l17 lab=iramp_b_mid}
C {lab_pin.sym} 1080 -200 0 0 {name=l18 lab=ref_gate}
C {lab_pin.sym} 1120 -230 0 1 {name=l19 lab=VDD5}
C {lab_pin.sym} 1120 -200 0 1 {name=l20 lab=VDD5}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 -100 0 0 {name=M6 W=3.2 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1120 -70 0 1 {name=l21 lab=iramp_b}
C {lab_pin.sym} 1080 -100 0 0 {name=l22 lab=cascode_gate}
C {lab_pin.sym} 1120 -130 0 1 {name=l23 lab=iramp_b_mid}
C {lab_pin.sym} 1120 -100 0 1 {name=l24 lab=VDD5}
T {leg C} 1540 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1540 -200 0 0 {name=M7 W=8 L=16 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1560 -170 0 1 {name=l25 lab=iramp_c_mid}
C {lab_pin.sym} 1520 -200 0 0 {name=l26 lab=ref_gate}
C {lab_pin.sym} 1560 -230 0 1 {name=l27 lab=VDD5}
C {lab_pin.sym} 1560 -200 0 1 {name=l28 lab=VDD5}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1540 -100 0 0 {name=M8 W=8 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1560 -70 0 1 {name=l29 lab=iramp_c}
C {lab_pin.sym} 1520 -100 0 0 {name=l30 lab=cascode_gate}
C {lab_pin.sym} 1560 -130 0 1 {name=l31 lab=iramp_c_mid}
C {lab_pin.sym} 1560 -100 0 1 {name=l32 lab=VDD5}
T {itail leg} 1980 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1980 -200 0 0 {name=M9 W=8 L=16 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2000 -170 0 1 {name=l33 lab=itail_mid}
C {lab_pin.sym} 1960 -200 0 0 {name=l34 lab=ref_gate}
C {lab_pin.sym} 2000 -230 0 1 {name=l35 lab=VDD5}
C {lab_pin.sym} 2000 -200 0 1 {name=l36 lab=VDD5}
T {one unit, 1 uA} 2050 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1980 -100 0 0 {name=M10 W=8 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2000 -70 0 1 {name=l37 lab=itail}
C {lab_pin.sym} 1960 -100 0 0 {name=l38 lab=cascode_gate}
C {lab_pin.sym} 2000 -130 0 1 {name=l39 lab=itail_mid}
C {lab_pin.sym} 2000 -100 0 1 {name=l40 lab=VDD5}
T {ibias leg} 2420 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2420 -200 0 0 {name=M11 W=8 L=16 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2440 -170 0 1 {name=l41 lab=ibias_mid}
C {lab_pin.sym} 2400 -200 0 0 {name=l42 lab=ref_gate}
C {lab_pin.sym} 2440 -230 0 1 {name=l43 lab=VDD5}
C {lab_pin.sym} 2440 -200 0 1 {name=l44 lab=VDD5}
T {one unit, 1 uA} 2490 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2420 -100 0 0 {name=M12 W=8 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2440 -70 0 1 {name=l45 lab=ibias}
C {lab_pin.sym} 2400 -100 0 0 {name=l46 lab=cascode_gate}
C {lab_pin.sym} 2440 -130 0 1 {name=l47 lab=ibias_mid}
C {lab_pin.sym} 2440 -100 0 1 {name=l48 lab=VDD5}
T {isense leg} 2860 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2860 -200 0 0 {name=M49 W=1 L=16 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2880 -170 0 1 {name=l500 lab=isense_mid}
C {lab_pin.sym} 2840 -200 0 0 {name=l501 lab=ref_gate}
C {lab_pin.sym} 2880 -230 0 1 {name=l502 lab=VDD5}
C {lab_pin.sym} 2880 -200 0 1 {name=l503 lab=VDD5}
T {W=1, about 0.17 uA into the sense mirror, which doubles it into I_s} 2930 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2860 -100 0 0 {name=M50 W=1 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2880 -70 0 1 {name=l504 lab=isense}
C {lab_pin.sym} 2840 -100 0 0 {name=l505 lab=cascode_gate}
C {lab_pin.sym} 2880 -130 0 1 {name=l506 lab=isense_mid}
C {lab_pin.sym} 2880 -100 0 1 {name=l507 lab=VDD5}
T {itrip leg} 3300 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3300 -200 0 0 {name=M51 W=0.8 L=16 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3320 -170 0 1 {name=l508 lab=itrip_mid}
C {lab_pin.sym} 3280 -200 0 0 {name=l509 lab=ref_gate}
C {lab_pin.sym} 3320 -230 0 1 {name=l510 lab=VDD5}
C {lab_pin.sym} 3320 -200 0 1 {name=l511 lab=VDD5}
T {W=0.8, about 0.14 uA of trip comparator tail} 3370 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3300 -100 0 0 {name=M52 W=0.8 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3320 -70 0 1 {name=l512 lab=itrip}
C {lab_pin.sym} 3280 -100 0 0 {name=l513 lab=cascode_gate}
C {lab_pin.sym} 3320 -130 0 1 {name=l514 lab=itrip_mid}
C {lab_pin.sym} 3320 -100 0 1 {name=l515 lab=VDD5}
T {reference gate, off while on5 is low} 4300 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4300 -200 0 0 {name=M53 W=2 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 4320 -170 0 1 {name=l520 lab=ref_gate}
C {lab_pin.sym} 4280 -200 0 0 {name=l521 lab=on5}
C {lab_pin.sym} 4320 -230 0 1 {name=l522 lab=VDD5}
C {lab_pin.sym} 4320 -200 0 1 {name=l523 lab=VDD5}
T {pulls every mirror gate to VDD5 while off, so no leg conducts} 4370 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4300 -100 0 0 {name=M54 W=2 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 4320 -70 0 1 {name=l524 lab=IREF}
C {lab_pin.sym} 4280 -100 0 0 {name=l525 lab=onb5}
C {lab_pin.sym} 4320 -130 0 1 {name=l526 lab=ref_gate}
C {lab_pin.sym} 4320 -100 0 1 {name=l527 lab=VDD5}
T {disconnects the reference diode from the pin while off, so the bench sink has nothing to sink} 4370 -110 0 0 0.2 0.2 {}
T {leg D} 4800 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4800 -200 0 0 {name=M56 W=8 L=16 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {three units for 3 uA, separate for their own mismatch} 4920 -210 0 0 0.2 0.2 {}
C {lab_pin.sym} 4820 -230 0 1 {name=l2001 lab=VDD5}
C {lab_pin.sym} 4780 -200 0 0 {name=l2002 lab=ref_gate}
C {lab_pin.sym} 4820 -170 0 1 {name=l2003 lab=iramp_d_mid}
C {lab_pin.sym} 4820 -200 0 1 {name=l2004 lab=VDD5}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4800 -100 0 0 {name=M57 W=8 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 4820 -130 0 1 {name=l2005 lab=iramp_d_mid}
C {lab_pin.sym} 4780 -100 0 0 {name=l2006 lab=cascode_gate}
C {lab_pin.sym} 4820 -70 0 1 {name=l2007 lab=iramp_d}
C {lab_pin.sym} 4820 -100 0 1 {name=l2008 lab=VDD5}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 5240 -200 0 0 {name=M58 W=8 L=16 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 5260 -230 0 1 {name=l2009 lab=VDD5}
C {lab_pin.sym} 5220 -200 0 0 {name=l2010 lab=ref_gate}
C {lab_pin.sym} 5260 -170 0 1 {name=l2011 lab=iramp_d_mid}
C {lab_pin.sym} 5260 -200 0 1 {name=l2012 lab=VDD5}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 5240 -100 0 0 {name=M59 W=8 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 5260 -130 0 1 {name=l2013 lab=iramp_d_mid}
C {lab_pin.sym} 5220 -100 0 0 {name=l2014 lab=cascode_gate}
C {lab_pin.sym} 5260 -70 0 1 {name=l2015 lab=iramp_d}
C {lab_pin.sym} 5260 -100 0 1 {name=l2016 lab=VDD5}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 5680 -200 0 0 {name=M60 W=8 L=16 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 5700 -230 0 1 {name=l2017 lab=VDD5}
C {lab_pin.sym} 5660 -200 0 0 {name=l2018 lab=ref_gate}
C {lab_pin.sym} 5700 -170 0 1 {name=l2019 lab=iramp_d_mid}
C {lab_pin.sym} 5700 -200 0 1 {name=l2020 lab=VDD5}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 5680 -100 0 0 {name=M61 W=8 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 5700 -130 0 1 {name=l2021 lab=iramp_d_mid}
C {lab_pin.sym} 5660 -100 0 0 {name=l2022 lab=cascode_gate}
C {lab_pin.sym} 5700 -70 0 1 {name=l2023 lab=iramp_d}
C {lab_pin.sym} 5700 -100 0 1 {name=l2024 lab=VDD5}
T {leg switches} 6120 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 6120 -200 0 0 {name=M62 W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {2/0.5 drops a few mV at 3 uA, well inside the cascode's headroom} 6240 -210 0 0 0.2 0.2 {}
C {lab_pin.sym} 6140 -230 0 1 {name=l2025 lab=iramp_b}
C {lab_pin.sym} 6100 -200 0 0 {name=l2026 lab=slew1_5}
C {lab_pin.sym} 6140 -170 0 1 {name=l2027 lab=iramp}
C {lab_pin.sym} 6140 -200 0 1 {name=l2028 lab=VDD5}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 6120 -100 0 0 {name=M63 W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {leg B off only when both are high} 6240 -110 0 0 0.2 0.2 {}
C {lab_pin.sym} 6140 -130 0 1 {name=l2029 lab=iramp_b}
C {lab_pin.sym} 6100 -100 0 0 {name=l2030 lab=slew0_5}
C {lab_pin.sym} 6140 -70 0 1 {name=l2031 lab=iramp}
C {lab_pin.sym} 6140 -100 0 1 {name=l2032 lab=VDD5}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 6560 -200 0 0 {name=M64 W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 6580 -230 0 1 {name=l2033 lab=iramp_c}
C {lab_pin.sym} 6540 -200 0 0 {name=l2034 lab=slew1_5}
C {lab_pin.sym} 6580 -170 0 1 {name=l2035 lab=iramp}
C {lab_pin.sym} 6580 -200 0 1 {name=l2036 lab=VDD5}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 7000 -200 0 0 {name=M65 W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 7020 -230 0 1 {name=l2037 lab=iramp_d}
C {lab_pin.sym} 6980 -200 0 0 {name=l2038 lab=slew1_5}
C {lab_pin.sym} 7020 -170 0 1 {name=l2039 lab=iramp_d_switch}
C {lab_pin.sym} 7020 -200 0 1 {name=l2040 lab=VDD5}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 7000 -100 0 0 {name=M66 W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {leg D only at slew 01} 7120 -110 0 0 0.2 0.2 {}
C {lab_pin.sym} 7020 -130 0 1 {name=l2041 lab=iramp_d_switch}
C {lab_pin.sym} 6980 -100 0 0 {name=l2042 lab=slew0b_5}
C {lab_pin.sym} 7020 -70 0 1 {name=l2043 lab=iramp}
C {lab_pin.sym} 7020 -100 0 1 {name=l2044 lab=VDD5}
T {cascode bias} 0 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 120 0 0 {name=M13 W=2 L=16 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 150 0 1 {name=l49 lab=helper}
C {lab_pin.sym} -20 120 0 0 {name=l50 lab=ref_gate}
C {lab_pin.sym} 20 90 0 1 {name=l51 lab=VDD5}
C {lab_pin.sym} 20 120 0 1 {name=l52 lab=VDD5}
T {quarter unit feeds the cascode bias} 70 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 250 0 0 {name=M14 W=1 L=20 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 220 0 1 {name=l53 lab=helper}
C {lab_pin.sym} -20 250 0 0 {name=l54 lab=helper}
C {lab_pin.sym} 20 280 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 20 250 0 1 {name=l56 lab=VSS}
T {long, matching not needed} 70 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 660 250 0 0 {name=M15 W=1 L=20 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 680 220 0 1 {name=l57 lab=cascode_gate}
C {lab_pin.sym} 640 250 0 0 {name=l58 lab=helper}
C {lab_pin.sym} 680 280 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 680 250 0 1 {name=l60 lab=VSS}
T {same size, copies the helper current} 730 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 660 120 0 0 {name=M16 W=0.42 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 680 150 0 1 {name=l61 lab=cascode_gate}
C {lab_pin.sym} 640 120 0 0 {name=l62 lab=cascode_gate}
C {lab_pin.sym} 680 90 0 1 {name=l63 lab=VDD5}
C {lab_pin.sym} 680 120 0 1 {name=l64 lab=VDD5}
T {weak diode, gate 1.9 V below VDD5} 730 110 0 0 0.2 0.2 {}
T {reference present} 1540 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1540 120 0 0 {name=M17 W=4 L=16 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1560 150 0 1 {name=l65 lab=ok_head1}
C {lab_pin.sym} 1520 120 0 0 {name=l66 lab=ref_gate}
C {lab_pin.sym} 1560 90 0 1 {name=l67 lab=VDD5}
C {lab_pin.sym} 1560 120 0 1 {name=l68 lab=VDD5}
T {0.5 uA, over twice both pull-downs, so bias_ok falls once the mirror has lost most of its current} 1610 110 0 0 0.2 0.2 {}
T {VDD5 headroom} 3400 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3400 120 0 0 {name=M32 W=2 L=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3420 90 0 1 {name=l200 lab=ok_head1}
C {lab_pin.sym} 3380 120 0 0 {name=l201 lab=ok_head2}
C {lab_pin.sym} 3420 150 0 1 {name=l202 lab=ok_head2}
C {lab_pin.sym} 3420 120 0 1 {name=l203 lab=ok_head1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3400 250 0 0 {name=M33 W=2 L=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3420 220 0 1 {name=l204 lab=ok_head2}
C {lab_pin.sym} 3380 250 0 0 {name=l205 lab=ok_raw}
C {lab_pin.sym} 3420 280 0 1 {name=l206 lab=ok_raw}
C {lab_pin.sym} 3420 250 0 1 {name=l207 lab=ok_head2}
T {two 2/2 diodes in wells of their own drop about 1.2 V each, so ok_raw reaches the inverter's 1 V only with VDD5 above about 3 V, where the comparator has its headroom} 3470 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1540 250 0 0 {name=M18 W=0.42 L=20 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1560 220 0 1 {name=l69 lab=ok_raw}
C {lab_pin.sym} 1520 250 0 0 {name=l70 lab=VCORE}
C {lab_pin.sym} 1560 280 0 1 {name=l71 lab=ok_stack1}
C {lab_pin.sym} 1560 250 0 1 {name=l72 lab=VSS}
T {ten in series sink about 0.1 uA while VCORE is up} 1610 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1540 350 0 0 {name=M19 W=0.42 L=20 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1560 320 0 1 {name=l73 lab=ok_stack1}
C {lab_pin.sym} 1520 350 0 0 {name=l74 lab=VCORE}
C {lab_pin.sym} 1560 380 0 1 {name=l75 lab=ok_stack2}
C {lab_pin.sym} 1560 350 0 1 {name=l76 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1540 450 0 0 {name=M20 W=0.42 L=20 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1560 420 0 1 {name=l77 lab=ok_stack2}
C {lab_pin.sym} 1520 450 0 0 {name=l78 lab=VCORE}
C {lab_pin.sym} 1560 480 0 1 {name=l79 lab=ok_stack3}
C {lab_pin.sym} 1560 450 0 1 {name=l80 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1540 550 0 0 {name=M21 W=0.42 L=20 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1560 520 0 1 {name=l81 lab=ok_stack3}
C {lab_pin.sym} 1520 550 0 0 {name=l82 lab=VCORE}
C {lab_pin.sym} 1560 580 0 1 {name=l83 lab=ok_stack4}
C {lab_pin.sym} 1560 550 0 1 {name=l84 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1540 650 0 0 {name=M22 W=0.42 L=20 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1560 620 0 1 {name=l85 lab=ok_stack4}
C {lab_pin.sym} 1520 650 0 0 {name=l86 lab=VCORE}
C {lab_pin.sym} 1560 680 0 1 {name=l87 lab=ok_stack5}
C {lab_pin.sym} 1560 650 0 1 {name=l88 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1540 750 0 0 {name=M23 W=0.42 L=20 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1560 720 0 1 {name=l89 lab=ok_stack5}
C {lab_pin.sym} 1520 750 0 0 {name=l90 lab=VCORE}
C {lab_pin.sym} 1560 780 0 1 {name=l91 lab=ok_stack6}
C {lab_pin.sym} 1560 750 0 1 {name=l92 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1540 850 0 0 {name=M24 W=0.42 L=20 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1560 820 0 1 {name=l93 lab=ok_stack6}
C {lab_pin.sym} 1520 850 0 0 {name=l94 lab=VCORE}
C {lab_pin.sym} 1560 880 0 1 {name=l95 lab=ok_stack7}
C {lab_pin.sym} 1560 850 0 1 {name=l96 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1540 950 0 0 {name=M25 W=0.42 L=20 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1560 920 0 1 {name=l97 lab=ok_stack7}
C {lab_pin.sym} 1520 950 0 0 {name=l98 lab=VCORE}
C {lab_pin.sym} 1560 980 0 1 {name=l99 lab=ok_stack8}
C {lab_pin.sym} 1560 950 0 1 {name=l100 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1540 1050 0 0 {name=M26 W=0.42 L=20 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1560 1020 0 1 {name=l101 lab=ok_stack8}
C {lab_pin.sym} 1520 1050 0 0 {name=l102 lab=VCORE}
C {lab_pin.sym} 1560 1080 0 1 {name=l103 lab=ok_stack9}
C {lab_pin.sym} 1560 1050 0 1 {name=l104 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1540 1150 0 0 {name=M27 W=0.42 L=20 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1560 1120 0 1 {name=l105 lab=ok_stack9}
C {lab_pin.sym} 1520 1150 0 0 {name=l106 lab=VCORE}
C {lab_pin.sym} 1560 1180 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 1560 1150 0 1 {name=l108 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2420 120 0 0 {name=M28 W=0.42 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2440 150 0 1 {name=l109 lab=ok_bar}
C {lab_pin.sym} 2400 120 0 0 {name=l110 lab=ok_raw}
C {lab_pin.sym} 2440 90 0 1 {name=l111 lab=VDD5}
C {lab_pin.sym} 2440 120 0 1 {name=l112 lab=VDD5}
T {weak PMOS puts the threshold near 1 V and limits the crowbar current from ok_raw at VDD5 less 2.4 V} 2490 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2420 250 0 0 {name=M29 W=1 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2440 220 0 1 {name=l113 lab=ok_bar}
C {lab_pin.sym} 2400 250 0 0 {name=l114 lab=ok_raw}
C {lab_pin.sym} 2440 280 0 1 {name=l115 lab=VSS}
C {lab_pin.sym} 2440 250 0 1 {name=l116 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3080 120 0 0 {name=M30 W=1 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3100 150 0 1 {name=l117 lab=bias_ok}
C {lab_pin.sym} 3060 120 0 0 {name=l118 lab=ok_bar}
C {lab_pin.sym} 3100 90 0 1 {name=l119 lab=VDD5}
C {lab_pin.sym} 3100 120 0 1 {name=l120 lab=VDD5}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3080 250 0 0 {name=M31 W=1 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3100 220 0 1 {name=l121 lab=bias_ok}
C {lab_pin.sym} 3060 250 0 0 {name=l122 lab=ok_bar}
C {lab_pin.sym} 3100 280 0 1 {name=l123 lab=VSS}
C {lab_pin.sym} 3100 250 0 1 {name=l124 lab=VSS}
T {pull-down bias from VDD5 alone} 3800 60 0 0 0.2 0.2 {}
T {twelve 0.42/20 in series with their gates at VSS pass a few hundred nA from VDD5 whether or not IREF flows} 3870 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3800 120 0 0 {name=M34 W=0.42 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3820 90 0 1 {name=l300 lab=VDD5}
C {lab_pin.sym} 3780 120 0 0 {name=l301 lab=VSS}
C {lab_pin.sym} 3820 150 0 1 {name=l302 lab=ok_chain1}
C {lab_pin.sym} 3820 120 0 1 {name=l303 lab=VDD5}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3800 220 0 0 {name=M35 W=0.42 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3820 190 0 1 {name=l304 lab=ok_chain1}
C {lab_pin.sym} 3780 220 0 0 {name=l305 lab=VSS}
C {lab_pin.sym} 3820 250 0 1 {name=l306 lab=ok_chain2}
C {lab_pin.sym} 3820 220 0 1 {name=l307 lab=VDD5}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3800 320 0 0 {name=M36 W=0.42 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3820 290 0 1 {name=l308 lab=ok_chain2}
C {lab_pin.sym} 3780 320 0 0 {name=l309 lab=VSS}
C {lab_pin.sym} 3820 350 0 1 {name=l310 lab=ok_chain3}
C {lab_pin.sym} 3820 320 0 1 {name=l311 lab=VDD5}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3800 420 0 0 {name=M37 W=0.42 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3820 390 0 1 {name=l312 lab=ok_chain3}
C {lab_pin.sym} 3780 420 0 0 {name=l313 lab=VSS}
C {lab_pin.sym} 3820 450 0 1 {name=l314 lab=ok_chain4}
C {lab_pin.sym} 3820 420 0 1 {name=l315 lab=VDD5}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3800 520 0 0 {name=M38 W=0.42 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3820 490 0 1 {name=l316 lab=ok_chain4}
C {lab_pin.sym} 3780 520 0 0 {name=l317 lab=VSS}
C {lab_pin.sym} 3820 550 0 1 {name=l318 lab=ok_chain5}
C {lab_pin.sym} 3820 520 0 1 {name=l319 lab=VDD5}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3800 620 0 0 {name=M39 W=0.42 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3820 590 0 1 {name=l320 lab=ok_chain5}
C {lab_pin.sym} 3780 620 0 0 {name=l321 lab=VSS}
C {lab_pin.sym} 3820 650 0 1 {name=l322 lab=ok_chain6}
C {lab_pin.sym} 3820 620 0 1 {name=l323 lab=VDD5}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3800 720 0 0 {name=M40 W=0.42 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3820 690 0 1 {name=l324 lab=ok_chain6}
C {lab_pin.sym} 3780 720 0 0 {name=l325 lab=VSS}
C {lab_pin.sym} 3820 750 0 1 {name=l326 lab=ok_chain7}
C {lab_pin.sym} 3820 720 0 1 {name=l327 lab=VDD5}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3800 820 0 0 {name=M41 W=0.42 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3820 790 0 1 {name=l328 lab=ok_chain7}
C {lab_pin.sym} 3780 820 0 0 {name=l329 lab=VSS}
C {lab_pin.sym} 3820 850 0 1 {name=l330 lab=ok_chain8}
C {lab_pin.sym} 3820 820 0 1 {name=l331 lab=VDD5}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3800 920 0 0 {name=M42 W=0.42 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3820 890 0 1 {name=l332 lab=ok_chain8}
C {lab_pin.sym} 3780 920 0 0 {name=l333 lab=VSS}
C {lab_pin.sym} 3820 950 0 1 {name=l334 lab=ok_chain9}
C {lab_pin.sym} 3820 920 0 1 {name=l335 lab=VDD5}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3800 1020 0 0 {name=M43 W=0.42 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3820 990 0 1 {name=l336 lab=ok_chain9}
C {lab_pin.sym} 3780 1020 0 0 {name=l337 lab=VSS}
C {lab_pin.sym} 3820 1050 0 1 {name=l338 lab=ok_chain10}
C {lab_pin.sym} 3820 1020 0 1 {name=l339 lab=VDD5}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3800 1120 0 0 {name=M44 W=0.42 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3820 1090 0 1 {name=l340 lab=ok_chain10}
C {lab_pin.sym} 3780 1120 0 0 {name=l341 lab=VSS}
C {lab_pin.sym} 3820 1150 0 1 {name=l342 lab=ok_chain11}
C {lab_pin.sym} 3820 1120 0 1 {name=l343 lab=VDD5}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3800 1220 0 0 {name=M45 W=0.42 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3820 1190 0 1 {name=l344 lab=ok_chain11}
C {lab_pin.sym} 3780 1220 0 0 {name=l345 lab=VSS}
C {lab_pin.sym} 3820 1250 0 1 {name=l346 lab=ok_gate}
C {lab_pin.sym} 3820 1220 0 1 {name=l347 lab=VDD5}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3800 1320 0 0 {name=M46 W=0.42 L=20 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {diode for the pull-down pair, which copies about half its current, near 0.1 uA} 3870 1310 0 0 0.2 0.2 {}
C {lab_pin.sym} 3820 1290 0 1 {name=l348 lab=ok_gate}
C {lab_pin.sym} 3780 1320 0 0 {name=l349 lab=ok_gate}
C {lab_pin.sym} 3820 1350 0 1 {name=l350 lab=VSS}
C {lab_pin.sym} 3820 1320 0 1 {name=l351 lab=VSS}
T {VDD5-only pull-down: after the reference is lost, the mirror decays over microseconds, and bias_ok must fall before VCORE can return} 3870 1410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3800 1420 0 0 {name=M47 W=0.42 L=20 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3820 1390 0 1 {name=l400 lab=ok_raw}
C {lab_pin.sym} 3780 1420 0 0 {name=l401 lab=ok_gate}
C {lab_pin.sym} 3820 1450 0 1 {name=l402 lab=ok_tail}
C {lab_pin.sym} 3820 1420 0 1 {name=l403 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3800 1520 0 0 {name=M48 W=0.42 L=20 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3820 1490 0 1 {name=l404 lab=ok_tail}
C {lab_pin.sym} 3780 1520 0 0 {name=l405 lab=ok_gate}
C {lab_pin.sym} 3820 1550 0 1 {name=l406 lab=VSS}
C {lab_pin.sym} 3820 1520 0 1 {name=l407 lab=VSS}
C {ipin.sym} -600 -120 0 0 {name=p13 lab=slew0_5}
C {ipin.sym} -600 -80 0 0 {name=p14 lab=slew0b_5}
C {ipin.sym} -600 -40 0 0 {name=p15 lab=slew1_5}
