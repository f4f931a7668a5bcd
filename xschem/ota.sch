v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
ota.sch   two-stage folded-cascode amplifier core
============================================================} -600 -260 0 0 0.4 0.4 {}
C {ipin.sym} -600 0 0 0 {name=p1 lab=INP}
C {ipin.sym} -600 40 0 0 {name=p2 lab=INN}
C {opin.sym} -600 80 0 0 {name=p3 lab=OUTP}
C {opin.sym} -600 120 0 0 {name=p4 lab=OUTN}
C {opin.sym} -600 160 0 0 {name=p5 lab=O1P}
C {opin.sym} -600 200 0 0 {name=p6 lab=O1N}
C {opin.sym} -600 240 0 0 {name=p7 lab=XP}
C {opin.sym} -600 280 0 0 {name=p8 lab=XN}
C {ipin.sym} -600 320 0 0 {name=p9 lab=CMC}
C {ipin.sym} -600 360 0 0 {name=p10 lab=VCMI}
C {ipin.sym} -600 400 0 0 {name=p11 lab=PHR}
C {ipin.sym} -600 440 0 0 {name=p12 lab=PHRB}
C {ipin.sym} -600 480 0 0 {name=p13 lab=PD}
C {ipin.sym} -600 520 0 0 {name=p14 lab=PDB}
C {iopin.sym} -600 560 0 0 {name=p15 lab=IBOTA}
C {opin.sym} -600 600 0 0 {name=p16 lab=VBP}
C {iopin.sym} -600 640 0 0 {name=p17 lab=VDD}
C {iopin.sym} -600 680 0 0 {name=p18 lab=VSS}
T {bias: IBOTA diode, 5 uA into the PMOS diode; NMOS mirrors at L=15 and PMOS mirrors at L=2.5, inside the model bins} -100 150 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=MB1 W=8 L=15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
T {5 uA diode of IBOTA, L of the sinks} -30 305 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 230 0 0 {name=l1 lab=IBOTA}
C {lab_pin.sym} -20 260 0 0 {name=l2 lab=IBOTA}
C {lab_pin.sym} 20 290 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 260 0 0 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 220 260 0 0 {name=MB2 W=8 L=15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
T {copies 5 uA into MB3} 190 305 0 0 0.2 0.2 {}
C {lab_pin.sym} 240 230 0 0 {name=l5 lab=VBP}
C {lab_pin.sym} 200 260 0 0 {name=l6 lab=IBOTA}
C {lab_pin.sym} 240 290 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 240 260 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 440 260 0 0 {name=MB3 W=10 L=2.5 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
T {VBP diode, 5 uA} 410 305 0 0 0.2 0.2 {}
C {lab_pin.sym} 460 230 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 420 260 0 0 {name=l10 lab=VBP}
C {lab_pin.sym} 460 290 0 0 {name=l11 lab=VBP}
C {lab_pin.sym} 460 260 0 0 {name=l12 lab=VDD}
T {cascode bias: diode replicas of M5 and M9, each on a long triode device that sets about 0.3 V across the current sources} -100 410 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=MB4 W=1.6 L=15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {1 uA for the PMOS cascode bias} -30 565 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 490 0 0 {name=l13 lab=VBPC}
C {lab_pin.sym} -20 520 0 0 {name=l14 lab=IBOTA}
C {lab_pin.sym} 20 550 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 20 520 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 220 520 0 0 {name=MB5 W=0.42 L=5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {triode, about 0.3 V under MB6} 190 565 0 0 0.2 0.2 {}
C {lab_pin.sym} 240 490 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 200 520 0 0 {name=l18 lab=VBPC}
C {lab_pin.sym} 240 550 0 0 {name=l19 lab=BPM}
C {lab_pin.sym} 240 520 0 0 {name=l20 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 440 520 0 0 {name=MB6 W=0.5 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {replica of M9, an eighth of its width} 410 565 0 0 0.2 0.2 {}
C {lab_pin.sym} 460 490 0 0 {name=l21 lab=BPM}
C {lab_pin.sym} 420 520 0 0 {name=l22 lab=VBPC}
C {lab_pin.sym} 460 550 0 0 {name=l23 lab=VBPC}
C {lab_pin.sym} 460 520 0 0 {name=l24 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 660 520 0 0 {name=MB7 W=2.5 L=2.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {1.6 uA for the NMOS cascode bias} 630 565 0 0 0.2 0.2 {}
C {lab_pin.sym} 680 490 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 640 520 0 0 {name=l26 lab=VBP}
C {lab_pin.sym} 680 550 0 0 {name=l27 lab=VBNC}
C {lab_pin.sym} 680 520 0 0 {name=l28 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 880 520 0 0 {name=MB8 W=2.2 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {replica of M5, 1/7 width at 1/5 current} 850 565 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 490 0 0 {name=l29 lab=VBNC}
C {lab_pin.sym} 860 520 0 0 {name=l30 lab=VBNC}
C {lab_pin.sym} 900 550 0 0 {name=l31 lab=BNM}
C {lab_pin.sym} 900 520 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1100 520 0 0 {name=MB9 W=0.42 L=7 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {triode, XN near 0.4 V for the long sinks} 1070 565 0 0 0.2 0.2 {}
C {lab_pin.sym} 1120 490 0 0 {name=l33 lab=BNM}
C {lab_pin.sym} 1080 520 0 0 {name=l34 lab=VBNC}
C {lab_pin.sym} 1120 550 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 1120 520 0 0 {name=l36 lab=VSS}
T {input pair: lvt for the 0.5 V input CM, gm/Id about 14.5 at 7.5 uA, bodies on TAIL for headroom at ss} -100 670 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 780 0 0 {name=Mt W=30 L=2.5 nf=6 mult=1 model=pfet_01v8 spiceprefix=X}
T {tail 15 uA, 3 times MB3} -30 825 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 750 0 0 {name=l37 lab=VDD}
C {lab_pin.sym} -20 780 0 0 {name=l38 lab=VBP}
C {lab_pin.sym} 20 810 0 0 {name=l39 lab=TAIL}
C {lab_pin.sym} 20 780 0 0 {name=l40 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 220 780 0 0 {name=M1 W=40 L=1 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {7.5 uA, wide for gm/Id near 15} 190 825 0 0 0.2 0.2 {}
C {lab_pin.sym} 240 750 0 0 {name=l41 lab=TAIL}
C {lab_pin.sym} 200 780 0 0 {name=l42 lab=INP}
C {lab_pin.sym} 240 810 0 0 {name=l43 lab=XN}
C {lab_pin.sym} 240 780 0 0 {name=l44 lab=TAIL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 440 780 0 0 {name=M2 W=40 L=1 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {7.5 uA, wide for gm/Id near 15} 410 825 0 0 0.2 0.2 {}
C {lab_pin.sym} 460 750 0 0 {name=l45 lab=TAIL}
C {lab_pin.sym} 420 780 0 0 {name=l46 lab=INN}
C {lab_pin.sym} 460 810 0 0 {name=l47 lab=XP}
C {lab_pin.sym} 460 780 0 0 {name=l48 lab=TAIL}
T {folding sinks: 11 uA fixed from IBOTA, about 3.9 uA split part under CMC, XP and XN near 0.4 V} -100 930 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1040 0 0 {name=M3 W=17 L=15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
T {fixed sink 11 uA, long for low gm/Id} -30 1085 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1010 0 0 {name=l49 lab=XN}
C {lab_pin.sym} -20 1040 0 0 {name=l50 lab=IBOTA}
C {lab_pin.sym} 20 1070 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 20 1040 0 0 {name=l52 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 220 1040 0 0 {name=M4 W=17 L=15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
T {fixed sink 11 uA, long for low gm/Id} 190 1085 0 0 0.2 0.2 {}
C {lab_pin.sym} 240 1010 0 0 {name=l53 lab=XP}
C {lab_pin.sym} 200 1040 0 0 {name=l54 lab=IBOTA}
C {lab_pin.sym} 240 1070 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 240 1040 0 0 {name=l56 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 440 1040 0 0 {name=M3C W=22 L=2.5 nf=5 mult=1 model=nfet_01v8 spiceprefix=X}
T {CMC part, 3.9 uA} 410 1085 0 0 0.2 0.2 {}
C {lab_pin.sym} 460 1010 0 0 {name=l57 lab=XN}
C {lab_pin.sym} 420 1040 0 0 {name=l58 lab=CMC}
C {lab_pin.sym} 460 1070 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 460 1040 0 0 {name=l60 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 660 1040 0 0 {name=M4C W=22 L=2.5 nf=5 mult=1 model=nfet_01v8 spiceprefix=X}
T {CMC part, 3.9 uA} 630 1085 0 0 0.2 0.2 {}
C {lab_pin.sym} 680 1010 0 0 {name=l61 lab=XP}
C {lab_pin.sym} 640 1040 0 0 {name=l62 lab=CMC}
C {lab_pin.sym} 680 1070 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 680 1040 0 0 {name=l64 lab=VSS}
T {cascodes: NMOS at L=0.5 for a fast pole at XP and XN, PMOS cascodes lvt so that VBPC stays well above ground at ss} -100 1190 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1300 0 0 {name=M5 W=16 L=0.5 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
T {wide for gm, XN noise shows as noise current over gm} -30 1345 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1270 0 0 {name=l65 lab=O1N}
C {lab_pin.sym} -20 1300 0 0 {name=l66 lab=VBNC}
C {lab_pin.sym} 20 1330 0 0 {name=l67 lab=XN}
C {lab_pin.sym} 20 1300 0 0 {name=l68 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 220 1300 0 0 {name=M6 W=16 L=0.5 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
T {wide for gm, XP noise shows as noise current over gm} 190 1345 0 0 0.2 0.2 {}
C {lab_pin.sym} 240 1270 0 0 {name=l69 lab=O1P}
C {lab_pin.sym} 200 1300 0 0 {name=l70 lab=VBNC}
C {lab_pin.sym} 240 1330 0 0 {name=l71 lab=XP}
C {lab_pin.sym} 240 1300 0 0 {name=l72 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 440 1300 0 0 {name=M7 W=15 L=2.5 nf=3 mult=1 model=pfet_01v8 spiceprefix=X}
T {load 7.5 uA, 1.5 times MB3} 410 1345 0 0 0.2 0.2 {}
C {lab_pin.sym} 460 1270 0 0 {name=l73 lab=VDD}
C {lab_pin.sym} 420 1300 0 0 {name=l74 lab=VBP}
C {lab_pin.sym} 460 1330 0 0 {name=l75 lab=YN}
C {lab_pin.sym} 460 1300 0 0 {name=l76 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 660 1300 0 0 {name=M8 W=15 L=2.5 nf=3 mult=1 model=pfet_01v8 spiceprefix=X}
T {load 7.5 uA, 1.5 times MB3} 630 1345 0 0 0.2 0.2 {}
C {lab_pin.sym} 680 1270 0 0 {name=l77 lab=VDD}
C {lab_pin.sym} 640 1300 0 0 {name=l78 lab=VBP}
C {lab_pin.sym} 680 1330 0 0 {name=l79 lab=YP}
C {lab_pin.sym} 680 1300 0 0 {name=l80 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 880 1300 0 0 {name=M9 W=4 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {lvt keeps VBPC above ground at ss} 850 1345 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 1270 0 0 {name=l81 lab=YN}
C {lab_pin.sym} 860 1300 0 0 {name=l82 lab=VBPC}
C {lab_pin.sym} 900 1330 0 0 {name=l83 lab=O1N}
C {lab_pin.sym} 900 1300 0 0 {name=l84 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 1300 0 0 {name=M10 W=4 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {lvt keeps VBPC above ground at ss} 1070 1345 0 0 0.2 0.2 {}
C {lab_pin.sym} 1120 1270 0 0 {name=l85 lab=YP}
C {lab_pin.sym} 1080 1300 0 0 {name=l86 lab=VBPC}
C {lab_pin.sym} 1120 1330 0 0 {name=l87 lab=O1P}
C {lab_pin.sym} 1120 1300 0 0 {name=l88 lab=VDD}
T {second stage: 11 uA, loads keep 0.2 V of margin at 1.3 V output at ss} -100 1450 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1560 0 0 {name=M11 W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {driver 11 uA, L = 2 for low gm} -30 1605 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1530 0 0 {name=l89 lab=OUTP}
C {lab_pin.sym} -20 1560 0 0 {name=l90 lab=O1P}
C {lab_pin.sym} 20 1590 0 0 {name=l91 lab=VSS}
C {lab_pin.sym} 20 1560 0 0 {name=l92 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 220 1560 0 0 {name=M12 W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {driver 11 uA, L = 2 for low gm} 190 1605 0 0 0.2 0.2 {}
C {lab_pin.sym} 240 1530 0 0 {name=l93 lab=OUTN}
C {lab_pin.sym} 200 1560 0 0 {name=l94 lab=O1N}
C {lab_pin.sym} 240 1590 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 240 1560 0 0 {name=l96 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 440 1560 0 0 {name=M13 W=22 L=2.5 nf=5 mult=1 model=pfet_01v8 spiceprefix=X}
T {load 11 uA, 0.2 V margin at 1.3 V} 410 1605 0 0 0.2 0.2 {}
C {lab_pin.sym} 460 1530 0 0 {name=l97 lab=VDD}
C {lab_pin.sym} 420 1560 0 0 {name=l98 lab=VBP}
C {lab_pin.sym} 460 1590 0 0 {name=l99 lab=OUTP}
C {lab_pin.sym} 460 1560 0 0 {name=l100 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 660 1560 0 0 {name=M14 W=22 L=2.5 nf=5 mult=1 model=pfet_01v8 spiceprefix=X}
T {load 11 uA, 0.2 V margin at 1.3 V} 630 1605 0 0 0.2 0.2 {}
C {lab_pin.sym} 680 1530 0 0 {name=l101 lab=VDD}
C {lab_pin.sym} 640 1560 0 0 {name=l102 lab=VBP}
C {lab_pin.sym} 680 1590 0 0 {name=l103 lab=OUTN}
C {lab_pin.sym} 680 1560 0 0 {name=l104 lab=VDD}
T {compensation: Cc 2.9 pF from each output to the cascode source of its own side, top plate on XP and XN} -100 1710 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1820 0 0 {name=CcP W=38 L=38 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {Cc 2.9 pF, settling 0.6 us at ss_cold} -30 1865 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 1790 0 0 {name=l105 lab=XP}
C {lab_pin.sym} 0 1850 0 0 {name=l106 lab=OUTP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 220 1820 0 0 {name=CcN W=38 L=38 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {Cc 2.9 pF, settling 0.6 us at ss_cold} 190 1865 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 1790 0 0 {name=l107 lab=XN}
C {lab_pin.sym} 220 1850 0 0 {name=l108 lab=OUTN}
T {first-stage output shunts: they slow the local loop through Cc and the second stage, whose noise plateau above the closed-loop band set the noise} 500 1710 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1820 0 0 {name=CoP W=17 L=17 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {0.58 pF, phase margin near 80 degrees} 570 1865 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 1790 0 0 {name=l171 lab=O1P}
C {lab_pin.sym} 600 1850 0 0 {name=l172 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 820 1820 0 0 {name=CoN W=17 L=17 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {0.58 pF, phase margin near 80 degrees} 790 1865 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 1790 0 0 {name=l173 lab=O1N}
C {lab_pin.sym} 820 1850 0 0 {name=l174 lab=VSS}
T {reset: plain NMOS at VCMI, lvt gate between the outputs, lvt NMOS between O1P and O1N} -100 1970 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2080 0 0 {name=MRIP W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {small, little charge on the input} -30 2125 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 2050 0 0 {name=l109 lab=INP}
C {lab_pin.sym} -20 2080 0 0 {name=l110 lab=PHR}
C {lab_pin.sym} 20 2110 0 0 {name=l111 lab=VCMI}
C {lab_pin.sym} 20 2080 0 0 {name=l112 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 220 2080 0 0 {name=MRIN W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {small, little charge on the input} 190 2125 0 0 0.2 0.2 {}
C {lab_pin.sym} 240 2050 0 0 {name=l113 lab=INN}
C {lab_pin.sym} 200 2080 0 0 {name=l114 lab=PHR}
C {lab_pin.sym} 240 2110 0 0 {name=l115 lab=VCMI}
C {lab_pin.sym} 240 2080 0 0 {name=l116 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 440 2080 0 0 {name=MRO1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {equalises O1P and O1N in reset} 410 2125 0 0 0.2 0.2 {}
C {lab_pin.sym} 460 2050 0 0 {name=l117 lab=O1P}
C {lab_pin.sym} 420 2080 0 0 {name=l118 lab=PHR}
C {lab_pin.sym} 460 2110 0 0 {name=l119 lab=O1N}
C {lab_pin.sym} 460 2080 0 0 {name=l120 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 660 2080 0 0 {name=MRON W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {n half of the output short} 630 2125 0 0 0.2 0.2 {}
C {lab_pin.sym} 680 2050 0 0 {name=l121 lab=OUTP}
C {lab_pin.sym} 640 2080 0 0 {name=l122 lab=PHR}
C {lab_pin.sym} 680 2110 0 0 {name=l123 lab=OUTN}
C {lab_pin.sym} 680 2080 0 0 {name=l124 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 880 2080 0 0 {name=MROP W=4 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {p half, passes 0.9 V at ss} 850 2125 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 2050 0 0 {name=l125 lab=OUTN}
C {lab_pin.sym} 860 2080 0 0 {name=l126 lab=PHRB}
C {lab_pin.sym} 900 2110 0 0 {name=l127 lab=OUTP}
C {lab_pin.sym} 900 2080 0 0 {name=l128 lab=VDD}
T {power-down clamps} -100 2230 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2340 0 0 {name=MPD1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {minimum, only clamps in power-down} -30 2385 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 2310 0 0 {name=l129 lab=IBOTA}
C {lab_pin.sym} -20 2340 0 0 {name=l130 lab=PD}
C {lab_pin.sym} 20 2370 0 0 {name=l131 lab=VSS}
C {lab_pin.sym} 20 2340 0 0 {name=l132 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 220 2340 0 0 {name=MPD2 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {minimum, only clamps in power-down} 190 2385 0 0 0.2 0.2 {}
C {lab_pin.sym} 240 2310 0 0 {name=l133 lab=VDD}
C {lab_pin.sym} 200 2340 0 0 {name=l134 lab=PDB}
C {lab_pin.sym} 240 2370 0 0 {name=l135 lab=VBP}
C {lab_pin.sym} 240 2340 0 0 {name=l136 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 440 2340 0 0 {name=MPD3 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {minimum, only clamps in power-down} 410 2385 0 0 0.2 0.2 {}
C {lab_pin.sym} 460 2310 0 0 {name=l137 lab=VDD}
C {lab_pin.sym} 420 2340 0 0 {name=l138 lab=PDB}
C {lab_pin.sym} 460 2370 0 0 {name=l139 lab=VBPC}
C {lab_pin.sym} 460 2340 0 0 {name=l140 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 660 2340 0 0 {name=MPD4 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {minimum, only clamps in power-down} 630 2385 0 0 0.2 0.2 {}
C {lab_pin.sym} 680 2310 0 0 {name=l141 lab=VBNC}
C {lab_pin.sym} 640 2340 0 0 {name=l142 lab=PD}
C {lab_pin.sym} 680 2370 0 0 {name=l143 lab=VSS}
C {lab_pin.sym} 680 2340 0 0 {name=l144 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 880 2340 0 0 {name=MPD5 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {minimum, only clamps in power-down} 850 2385 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 2310 0 0 {name=l145 lab=O1P}
C {lab_pin.sym} 860 2340 0 0 {name=l146 lab=PD}
C {lab_pin.sym} 900 2370 0 0 {name=l147 lab=VSS}
C {lab_pin.sym} 900 2340 0 0 {name=l148 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1100 2340 0 0 {name=MPD6 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {minimum, only clamps in power-down} 1070 2385 0 0 0.2 0.2 {}
C {lab_pin.sym} 1120 2310 0 0 {name=l149 lab=O1N}
C {lab_pin.sym} 1080 2340 0 0 {name=l150 lab=PD}
C {lab_pin.sym} 1120 2370 0 0 {name=l151 lab=VSS}
C {lab_pin.sym} 1120 2340 0 0 {name=l152 lab=VSS}
T {wire and MIM bottom-plate estimates} -100 2490 0 0 0.3 0.3 {}
C {capa.sym} 0 2600 0 0 {name=CwXP m=1 value=4f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {lab_pin.sym} 0 2570 0 0 {name=l153 lab=XP}
C {lab_pin.sym} 0 2630 0 0 {name=l154 lab=VSS}
C {capa.sym} 220 2600 0 0 {name=CwXN m=1 value=4f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {lab_pin.sym} 220 2570 0 0 {name=l155 lab=XN}
C {lab_pin.sym} 220 2630 0 0 {name=l156 lab=VSS}
C {capa.sym} 440 2600 0 0 {name=CwO1P m=1 value=3f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {lab_pin.sym} 440 2570 0 0 {name=l157 lab=O1P}
C {lab_pin.sym} 440 2630 0 0 {name=l158 lab=VSS}
C {capa.sym} 660 2600 0 0 {name=CwO1N m=1 value=3f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {lab_pin.sym} 660 2570 0 0 {name=l159 lab=O1N}
C {lab_pin.sym} 660 2630 0 0 {name=l160 lab=VSS}
C {capa.sym} 880 2600 0 0 {name=CwTAIL m=1 value=3f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {lab_pin.sym} 880 2570 0 0 {name=l161 lab=TAIL}
C {lab_pin.sym} 880 2630 0 0 {name=l162 lab=VSS}
C {capa.sym} 1100 2600 0 0 {name=CwYP m=1 value=2f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {lab_pin.sym} 1100 2570 0 0 {name=l163 lab=YP}
C {lab_pin.sym} 1100 2630 0 0 {name=l164 lab=VSS}
C {capa.sym} 1320 2600 0 0 {name=CwYN m=1 value=2f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {lab_pin.sym} 1320 2570 0 0 {name=l165 lab=YN}
C {lab_pin.sym} 1320 2630 0 0 {name=l166 lab=VSS}
C {capa.sym} 1540 2600 0 0 {name=CwOUTP m=1 value=133f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {lab_pin.sym} 1540 2570 0 0 {name=l167 lab=OUTP}
C {lab_pin.sym} 1540 2630 0 0 {name=l168 lab=VSS}
C {capa.sym} 1760 2600 0 0 {name=CwOUTN m=1 value=133f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {lab_pin.sym} 1760 2570 0 0 {name=l169 lab=OUTN}
C {lab_pin.sym} 1760 2630 0 0 {name=l170 lab=VSS}
