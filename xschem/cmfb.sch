v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
cmfb.sch   switched-capacitor common-mode feedback
============================================================} -600 -260 0 0 0.4 0.4 {}
C {ipin.sym} -600 0 0 0 {name=p1 lab=OUTP}
C {ipin.sym} -600 40 0 0 {name=p2 lab=OUTN}
C {iopin.sym} -600 80 0 0 {name=p3 lab=CMS}
C {opin.sym} -600 120 0 0 {name=p4 lab=CMC}
C {ipin.sym} -600 160 0 0 {name=p5 lab=VCM}
C {ipin.sym} -600 200 0 0 {name=p6 lab=VCMI}
C {ipin.sym} -600 240 0 0 {name=p7 lab=PHR}
C {ipin.sym} -600 280 0 0 {name=p8 lab=PHRB}
C {ipin.sym} -600 320 0 0 {name=p9 lab=PHA}
C {ipin.sym} -600 360 0 0 {name=p10 lab=PHAB}
C {ipin.sym} -600 400 0 0 {name=p11 lab=PD}
C {ipin.sym} -600 440 0 0 {name=p12 lab=PDB}
C {ipin.sym} -600 480 0 0 {name=p13 lab=VBP}
C {iopin.sym} -600 520 0 0 {name=p14 lab=VDD}
C {iopin.sym} -600 560 0 0 {name=p15 lab=VSS}
T {error amplifier: 2.75 uA, CMS rising lowers CMC, the one inversion of the common-mode loop} -100 150 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 260 0 0 {name=ME0 W=5.5 L=2.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {error amplifier tail 2.8 uA} -30 305 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 230 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 260 0 0 {name=l2 lab=VBP}
C {lab_pin.sym} 20 290 0 0 {name=l3 lab=ETAIL}
C {lab_pin.sym} 20 260 0 0 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 220 260 0 0 {name=ME1 W=4 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {lvt for the 0.5 V sense level} 190 305 0 0 0.2 0.2 {}
C {lab_pin.sym} 240 230 0 0 {name=l5 lab=ETAIL}
C {lab_pin.sym} 200 260 0 0 {name=l6 lab=CMS}
C {lab_pin.sym} 240 290 0 0 {name=l7 lab=CMC}
C {lab_pin.sym} 240 260 0 0 {name=l8 lab=ETAIL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 440 260 0 0 {name=ME2 W=4 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {lvt for the 0.5 V reference} 410 305 0 0 0.2 0.2 {}
C {lab_pin.sym} 460 230 0 0 {name=l9 lab=ETAIL}
C {lab_pin.sym} 420 260 0 0 {name=l10 lab=VCMI}
C {lab_pin.sym} 460 290 0 0 {name=l11 lab=EREF}
C {lab_pin.sym} 460 260 0 0 {name=l12 lab=ETAIL}
C {sky130_fd_pr/nfet_01v8.sym} 660 260 0 0 {name=ME3 W=8 L=2.5 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
T {diode load, gives CMC to M3C and M4C} 630 305 0 0 0.2 0.2 {}
C {lab_pin.sym} 680 230 0 0 {name=l13 lab=CMC}
C {lab_pin.sym} 640 260 0 0 {name=l14 lab=CMC}
C {lab_pin.sym} 680 290 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 680 260 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 880 260 0 0 {name=ME4 W=8 L=2.5 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
T {matched to ME3} 850 305 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 230 0 0 {name=l17 lab=EREF}
C {lab_pin.sym} 860 260 0 0 {name=l18 lab=EREF}
C {lab_pin.sym} 900 290 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 900 260 0 0 {name=l20 lab=VSS}
T {sense 60 fF and refresh 30 fF for each side, top plates toward CMS} -100 410 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 520 0 0 {name=CSP W=5.5 L=5.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {sense 60 fF, small load on OUTP} -30 565 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 490 0 0 {name=l21 lab=CMS}
C {lab_pin.sym} 0 550 0 0 {name=l22 lab=OUTP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 220 520 0 0 {name=CSN W=5.5 L=5.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {sense 60 fF, small load on OUTN} 190 565 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 490 0 0 {name=l23 lab=CMS}
C {lab_pin.sym} 220 550 0 0 {name=l24 lab=OUTN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 440 520 0 0 {name=CRP W=3.9 L=3.9 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {refresh 30 fF, half of CSP} 410 565 0 0 0.2 0.2 {}
C {lab_pin.sym} 440 490 0 0 {name=l25 lab=RBP}
C {lab_pin.sym} 440 550 0 0 {name=l26 lab=RAP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 660 520 0 0 {name=CRN W=3.9 L=3.9 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {refresh 30 fF, half of CSN} 630 565 0 0 0.2 0.2 {}
C {lab_pin.sym} 660 490 0 0 {name=l27 lab=RBN}
C {lab_pin.sym} 660 550 0 0 {name=l28 lab=RAN}
T {refresh in phase R: VCM on the output side, VCMI on the sense side} -100 670 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 780 0 0 {name=MR1NP W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {minimum, 30 fF settles within PR} -30 825 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 750 0 0 {name=l29 lab=RAP}
C {lab_pin.sym} -20 780 0 0 {name=l30 lab=PHR}
C {lab_pin.sym} 20 810 0 0 {name=l31 lab=VCM}
C {lab_pin.sym} 20 780 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 220 780 0 0 {name=MR1PP W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {minimum, 30 fF settles within PR} 190 825 0 0 0.2 0.2 {}
C {lab_pin.sym} 240 750 0 0 {name=l33 lab=VCM}
C {lab_pin.sym} 200 780 0 0 {name=l34 lab=PHRB}
C {lab_pin.sym} 240 810 0 0 {name=l35 lab=RAP}
C {lab_pin.sym} 240 780 0 0 {name=l36 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 440 780 0 0 {name=MR3P W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {minimum, plain NMOS at VCMI} 410 825 0 0 0.2 0.2 {}
C {lab_pin.sym} 460 750 0 0 {name=l37 lab=RBP}
C {lab_pin.sym} 420 780 0 0 {name=l38 lab=PHR}
C {lab_pin.sym} 460 810 0 0 {name=l39 lab=VCMI}
C {lab_pin.sym} 460 780 0 0 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 660 780 0 0 {name=MR1NN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {minimum, 30 fF settles within PR} 630 825 0 0 0.2 0.2 {}
C {lab_pin.sym} 680 750 0 0 {name=l41 lab=RAN}
C {lab_pin.sym} 640 780 0 0 {name=l42 lab=PHR}
C {lab_pin.sym} 680 810 0 0 {name=l43 lab=VCM}
C {lab_pin.sym} 680 780 0 0 {name=l44 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 880 780 0 0 {name=MR1PN W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {minimum, 30 fF settles within PR} 850 825 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 750 0 0 {name=l45 lab=VCM}
C {lab_pin.sym} 860 780 0 0 {name=l46 lab=PHRB}
C {lab_pin.sym} 900 810 0 0 {name=l47 lab=RAN}
C {lab_pin.sym} 900 780 0 0 {name=l48 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1100 780 0 0 {name=MR3N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {minimum, plain NMOS at VCMI} 1070 825 0 0 0.2 0.2 {}
C {lab_pin.sym} 1120 750 0 0 {name=l49 lab=RBN}
C {lab_pin.sym} 1080 780 0 0 {name=l50 lab=PHR}
C {lab_pin.sym} 1120 810 0 0 {name=l51 lab=VCMI}
C {lab_pin.sym} 1120 780 0 0 {name=l52 lab=VSS}
T {share in phase A: refresh capacitors across the sense capacitors} -100 930 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1040 0 0 {name=MR2NP W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {minimum, little charge into OUTP} -30 1085 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1010 0 0 {name=l53 lab=RAP}
C {lab_pin.sym} -20 1040 0 0 {name=l54 lab=PHA}
C {lab_pin.sym} 20 1070 0 0 {name=l55 lab=OUTP}
C {lab_pin.sym} 20 1040 0 0 {name=l56 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 220 1040 0 0 {name=MR2PP W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {minimum, little charge into OUTP} 190 1085 0 0 0.2 0.2 {}
C {lab_pin.sym} 240 1010 0 0 {name=l57 lab=OUTP}
C {lab_pin.sym} 200 1040 0 0 {name=l58 lab=PHAB}
C {lab_pin.sym} 240 1070 0 0 {name=l59 lab=RAP}
C {lab_pin.sym} 240 1040 0 0 {name=l60 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 440 1040 0 0 {name=MR4P W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {minimum, plain NMOS near VCMI} 410 1085 0 0 0.2 0.2 {}
C {lab_pin.sym} 460 1010 0 0 {name=l61 lab=RBP}
C {lab_pin.sym} 420 1040 0 0 {name=l62 lab=PHA}
C {lab_pin.sym} 460 1070 0 0 {name=l63 lab=CMS}
C {lab_pin.sym} 460 1040 0 0 {name=l64 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 660 1040 0 0 {name=MR2NN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {minimum, little charge into OUTN} 630 1085 0 0 0.2 0.2 {}
C {lab_pin.sym} 680 1010 0 0 {name=l65 lab=RAN}
C {lab_pin.sym} 640 1040 0 0 {name=l66 lab=PHA}
C {lab_pin.sym} 680 1070 0 0 {name=l67 lab=OUTN}
C {lab_pin.sym} 680 1040 0 0 {name=l68 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 880 1040 0 0 {name=MR2PN W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {minimum, little charge into OUTN} 850 1085 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 1010 0 0 {name=l69 lab=OUTN}
C {lab_pin.sym} 860 1040 0 0 {name=l70 lab=PHAB}
C {lab_pin.sym} 900 1070 0 0 {name=l71 lab=RAN}
C {lab_pin.sym} 900 1040 0 0 {name=l72 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1040 0 0 {name=MR4N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {minimum, plain NMOS near VCMI} 1070 1085 0 0 0.2 0.2 {}
C {lab_pin.sym} 1120 1010 0 0 {name=l73 lab=RBN}
C {lab_pin.sym} 1080 1040 0 0 {name=l74 lab=PHA}
C {lab_pin.sym} 1120 1070 0 0 {name=l75 lab=CMS}
C {lab_pin.sym} 1120 1040 0 0 {name=l76 lab=VSS}
T {power-down precharge: every capacitor at its nominal charge, CMC clamped} -100 1190 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1300 0 0 {name=MPONP W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {holds OUTP at VCM in power-down} -30 1345 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1270 0 0 {name=l77 lab=OUTP}
C {lab_pin.sym} -20 1300 0 0 {name=l78 lab=PD}
C {lab_pin.sym} 20 1330 0 0 {name=l79 lab=VCM}
C {lab_pin.sym} 20 1300 0 0 {name=l80 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 220 1300 0 0 {name=MPOPP W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {holds OUTP at VCM in power-down} 190 1345 0 0 0.2 0.2 {}
C {lab_pin.sym} 240 1270 0 0 {name=l81 lab=VCM}
C {lab_pin.sym} 200 1300 0 0 {name=l82 lab=PDB}
C {lab_pin.sym} 240 1330 0 0 {name=l83 lab=OUTP}
C {lab_pin.sym} 240 1300 0 0 {name=l84 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 440 1300 0 0 {name=MPRNP W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {minimum, precharge only} 410 1345 0 0 0.2 0.2 {}
C {lab_pin.sym} 460 1270 0 0 {name=l85 lab=RAP}
C {lab_pin.sym} 420 1300 0 0 {name=l86 lab=PD}
C {lab_pin.sym} 460 1330 0 0 {name=l87 lab=VCM}
C {lab_pin.sym} 460 1300 0 0 {name=l88 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 660 1300 0 0 {name=MPRPP W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {minimum, precharge only} 630 1345 0 0 0.2 0.2 {}
C {lab_pin.sym} 680 1270 0 0 {name=l89 lab=VCM}
C {lab_pin.sym} 640 1300 0 0 {name=l90 lab=PDB}
C {lab_pin.sym} 680 1330 0 0 {name=l91 lab=RAP}
C {lab_pin.sym} 680 1300 0 0 {name=l92 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 880 1300 0 0 {name=MPBP W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {minimum, precharge only} 850 1345 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 1270 0 0 {name=l93 lab=RBP}
C {lab_pin.sym} 860 1300 0 0 {name=l94 lab=PD}
C {lab_pin.sym} 900 1330 0 0 {name=l95 lab=VCMI}
C {lab_pin.sym} 900 1300 0 0 {name=l96 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 1300 0 0 {name=MPONN W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {holds OUTN at VCM in power-down} 1070 1345 0 0 0.2 0.2 {}
C {lab_pin.sym} 1120 1270 0 0 {name=l97 lab=OUTN}
C {lab_pin.sym} 1080 1300 0 0 {name=l98 lab=PD}
C {lab_pin.sym} 1120 1330 0 0 {name=l99 lab=VCM}
C {lab_pin.sym} 1120 1300 0 0 {name=l100 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1320 1300 0 0 {name=MPOPN W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {holds OUTN at VCM in power-down} 1290 1345 0 0 0.2 0.2 {}
C {lab_pin.sym} 1340 1270 0 0 {name=l101 lab=VCM}
C {lab_pin.sym} 1300 1300 0 0 {name=l102 lab=PDB}
C {lab_pin.sym} 1340 1330 0 0 {name=l103 lab=OUTN}
C {lab_pin.sym} 1340 1300 0 0 {name=l104 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1540 1300 0 0 {name=MPRNN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {minimum, precharge only} 1510 1345 0 0 0.2 0.2 {}
C {lab_pin.sym} 1560 1270 0 0 {name=l105 lab=RAN}
C {lab_pin.sym} 1520 1300 0 0 {name=l106 lab=PD}
C {lab_pin.sym} 1560 1330 0 0 {name=l107 lab=VCM}
C {lab_pin.sym} 1560 1300 0 0 {name=l108 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1760 1300 0 0 {name=MPRPN W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {minimum, precharge only} 1730 1345 0 0 0.2 0.2 {}
C {lab_pin.sym} 1780 1270 0 0 {name=l109 lab=VCM}
C {lab_pin.sym} 1740 1300 0 0 {name=l110 lab=PDB}
C {lab_pin.sym} 1780 1330 0 0 {name=l111 lab=RAN}
C {lab_pin.sym} 1780 1300 0 0 {name=l112 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1980 1300 0 0 {name=MPBN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {minimum, precharge only} 1950 1345 0 0 0.2 0.2 {}
C {lab_pin.sym} 2000 1270 0 0 {name=l113 lab=RBN}
C {lab_pin.sym} 1960 1300 0 0 {name=l114 lab=PD}
C {lab_pin.sym} 2000 1330 0 0 {name=l115 lab=VCMI}
C {lab_pin.sym} 2000 1300 0 0 {name=l116 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2200 1300 0 0 {name=MPS W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {minimum, precharge only} 2170 1345 0 0 0.2 0.2 {}
C {lab_pin.sym} 2220 1270 0 0 {name=l117 lab=CMS}
C {lab_pin.sym} 2180 1300 0 0 {name=l118 lab=PD}
C {lab_pin.sym} 2220 1330 0 0 {name=l119 lab=VCMI}
C {lab_pin.sym} 2220 1300 0 0 {name=l120 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2420 1300 0 0 {name=MPC W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {minimum, clamp only} 2390 1345 0 0 0.2 0.2 {}
C {lab_pin.sym} 2440 1270 0 0 {name=l121 lab=CMC}
C {lab_pin.sym} 2400 1300 0 0 {name=l122 lab=PD}
C {lab_pin.sym} 2440 1330 0 0 {name=l123 lab=VSS}
C {lab_pin.sym} 2440 1300 0 0 {name=l124 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2640 1300 0 0 {name=MPE W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {minimum, clamp only} 2610 1345 0 0 0.2 0.2 {}
C {lab_pin.sym} 2660 1270 0 0 {name=l125 lab=EREF}
C {lab_pin.sym} 2620 1300 0 0 {name=l126 lab=PD}
C {lab_pin.sym} 2660 1330 0 0 {name=l127 lab=VSS}
C {lab_pin.sym} 2660 1300 0 0 {name=l128 lab=VSS}
T {wire and MIM bottom-plate estimates} -100 1450 0 0 0.3 0.3 {}
C {capa.sym} 0 1560 0 0 {name=CwCMS m=1 value=3f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {lab_pin.sym} 0 1530 0 0 {name=l129 lab=CMS}
C {lab_pin.sym} 0 1590 0 0 {name=l130 lab=VSS}
C {capa.sym} 220 1560 0 0 {name=CwCMC m=1 value=3f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {lab_pin.sym} 220 1530 0 0 {name=l131 lab=CMC}
C {lab_pin.sym} 220 1590 0 0 {name=l132 lab=VSS}
C {capa.sym} 440 1560 0 0 {name=CwETAIL m=1 value=1f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {lab_pin.sym} 440 1530 0 0 {name=l133 lab=ETAIL}
C {lab_pin.sym} 440 1590 0 0 {name=l134 lab=VSS}
C {capa.sym} 660 1560 0 0 {name=CwOUTP m=1 value=13f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {lab_pin.sym} 660 1530 0 0 {name=l135 lab=OUTP}
C {lab_pin.sym} 660 1590 0 0 {name=l136 lab=VSS}
C {capa.sym} 880 1560 0 0 {name=CwOUTN m=1 value=13f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {lab_pin.sym} 880 1530 0 0 {name=l137 lab=OUTN}
C {lab_pin.sym} 880 1590 0 0 {name=l138 lab=VSS}
C {capa.sym} 1100 1560 0 0 {name=CwRAP m=1 value=9f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {lab_pin.sym} 1100 1530 0 0 {name=l139 lab=RAP}
C {lab_pin.sym} 1100 1590 0 0 {name=l140 lab=VSS}
C {capa.sym} 1320 1560 0 0 {name=CwRAN m=1 value=9f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {lab_pin.sym} 1320 1530 0 0 {name=l141 lab=RAN}
C {lab_pin.sym} 1320 1590 0 0 {name=l142 lab=VSS}
