v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==========================================================
capset.sch   one MDAC capacitor set with its switches and drivers
==========================================================} 0 -300 0 0 0.4 0.4 {}
C {ipin.sym} 0 0 0 0 {name=p1 lab=VINP}
C {ipin.sym} 0 40 0 0 {name=p2 lab=VINN}
C {iopin.sym} 0 80 0 0 {name=p3 lab=AINP}
C {iopin.sym} 0 120 0 0 {name=p4 lab=AINN}
C {iopin.sym} 0 160 0 0 {name=p5 lab=AOUTP}
C {iopin.sym} 0 200 0 0 {name=p6 lab=AOUTN}
C {ipin.sym} 0 240 0 0 {name=p7 lab=VCMI}
C {ipin.sym} 0 280 0 0 {name=p8 lab=VREFP}
C {ipin.sym} 0 320 0 0 {name=p9 lab=VREFN}
C {ipin.sym} 0 360 0 0 {name=p10 lab=VCM}
C {ipin.sym} 0 400 0 0 {name=p11 lab=TRK}
C {ipin.sym} 0 440 0 0 {name=p12 lab=SMP}
C {ipin.sym} 0 480 0 0 {name=p13 lab=AMP}
C {ipin.sym} 0 520 0 0 {name=p14 lab=DP}
C {ipin.sym} 0 560 0 0 {name=p15 lab=DZ}
C {ipin.sym} 0 600 0 0 {name=p16 lab=DM}
C {ipin.sym} 0 640 0 0 {name=p17 lab=PA}
C {ipin.sym} 0 680 0 0 {name=p18 lab=PAE}
C {ipin.sym} 0 720 0 0 {name=p19 lab=PR}
C {iopin.sym} 0 760 0 0 {name=p20 lab=VDD}
C {iopin.sym} 0 800 0 0 {name=p21 lab=VSS}
T {Cs = Cf = 0.5 pF: 15.6 um square MIM, 0.03% matching each} 200 40 0 0 0.3 0.3 {}
T {top plates (c0) face the amplifier input to keep its parasitic small} 200 70 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 200 0 0 {name=CSP model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
T {Cs 0.5 pF, kT/C and 0.03% matching} 270 245 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 170 0 0 {name=l1 lab=TPP}
C {lab_pin.sym} 300 230 0 0 {name=l2 lab=BSP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 450 200 0 0 {name=CFP model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
T {Cf = Cs for a gain of two} 420 245 0 0 0.2 0.2 {}
C {lab_pin.sym} 450 170 0 0 {name=l3 lab=TPP}
C {lab_pin.sym} 450 230 0 0 {name=l4 lab=BFP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 200 0 0 {name=CSN model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
T {Cs 0.5 pF, kT/C and 0.03% matching} 570 245 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 170 0 0 {name=l5 lab=TPN}
C {lab_pin.sym} 600 230 0 0 {name=l6 lab=BSN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 750 200 0 0 {name=CFN model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
T {Cf = Cs for a gain of two} 720 245 0 0 0.2 0.2 {}
C {lab_pin.sym} 750 170 0 0 {name=l7 lab=TPN}
C {lab_pin.sym} 750 230 0 0 {name=l8 lab=BFN}
T {top plates at VCMI: plain NMOS, W=1 keeps the injection on Ae under 1 fC} 900 40 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=MTP W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {W = 1, under 1 fC injected on Ae} 970 245 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 170 0 0 {name=l9 lab=TPP}
C {lab_pin.sym} 980 200 0 0 {name=l10 lab=TOP}
C {lab_pin.sym} 1020 230 0 0 {name=l11 lab=VCMI}
C {lab_pin.sym} 1020 200 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1150 200 0 0 {name=MTN W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {W = 1, under 1 fC injected on Ae} 1120 245 0 0 0.2 0.2 {}
C {lab_pin.sym} 1170 170 0 0 {name=l13 lab=TPN}
C {lab_pin.sym} 1130 200 0 0 {name=l14 lab=TOP}
C {lab_pin.sym} 1170 230 0 0 {name=l15 lab=VCMI}
C {lab_pin.sym} 1170 200 0 0 {name=l16 lab=VSS}
T {to the amplifier inputs at 0.5 V: plain NMOS in the loop, W=4} 1300 40 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 200 0 0 {name=MAP W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {W = 4, in the loop, Ron well under 1/gm} 1370 245 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 170 0 0 {name=l17 lab=TPP}
C {lab_pin.sym} 1380 200 0 0 {name=l18 lab=AMPL}
C {lab_pin.sym} 1420 230 0 0 {name=l19 lab=AINP}
C {lab_pin.sym} 1420 200 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1550 200 0 0 {name=MAN W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {W = 4, in the loop, Ron well under 1/gm} 1520 245 0 0 0.2 0.2 {}
C {lab_pin.sym} 1570 170 0 0 {name=l21 lab=TPN}
C {lab_pin.sym} 1530 200 0 0 {name=l22 lab=AMPL}
C {lab_pin.sym} 1570 230 0 0 {name=l23 lab=AINN}
C {lab_pin.sym} 1570 200 0 0 {name=l24 lab=VSS}
T {lvt gates pass 0.5 to 1.3 V at ss_cold; n 4/0.15, p 8/0.35 keep Ron near 2 k, a pole far above the loop's} 200 560 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 700 0 0 {name=MN1 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {n 4/0.15, about 2 kOhm with MP1} 170 745 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 670 0 0 {name=l25 lab=BSP}
C {lab_pin.sym} 180 700 0 0 {name=l26 lab=GIN}
C {lab_pin.sym} 220 730 0 0 {name=l27 lab=VINP}
C {lab_pin.sym} 220 700 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 700 0 0 {name=MP1 W=8 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {p 8/0.35 matches the n half} 290 745 0 0 0.2 0.2 {}
C {lab_pin.sym} 340 670 0 0 {name=l29 lab=BSP}
C {lab_pin.sym} 300 700 0 0 {name=l30 lab=GINB}
C {lab_pin.sym} 340 730 0 0 {name=l31 lab=VINP}
C {lab_pin.sym} 340 700 0 0 {name=l32 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 700 0 0 {name=MN2 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {n 4/0.15, about 2 kOhm with MP2} 470 745 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 670 0 0 {name=l33 lab=BFP}
C {lab_pin.sym} 480 700 0 0 {name=l34 lab=GIN}
C {lab_pin.sym} 520 730 0 0 {name=l35 lab=VINP}
C {lab_pin.sym} 520 700 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 700 0 0 {name=MP2 W=8 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {p 8/0.35 matches the n half} 590 745 0 0 0.2 0.2 {}
C {lab_pin.sym} 640 670 0 0 {name=l37 lab=BFP}
C {lab_pin.sym} 600 700 0 0 {name=l38 lab=GINB}
C {lab_pin.sym} 640 730 0 0 {name=l39 lab=VINP}
C {lab_pin.sym} 640 700 0 0 {name=l40 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 700 0 0 {name=MN3 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {n 4/0.15, about 2 kOhm with MP3} 770 745 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 670 0 0 {name=l41 lab=BSP}
C {lab_pin.sym} 780 700 0 0 {name=l42 lab=GOS}
C {lab_pin.sym} 820 730 0 0 {name=l43 lab=AOUTP}
C {lab_pin.sym} 820 700 0 0 {name=l44 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 920 700 0 0 {name=MP3 W=8 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {p 8/0.35 matches the n half} 890 745 0 0 0.2 0.2 {}
C {lab_pin.sym} 940 670 0 0 {name=l45 lab=BSP}
C {lab_pin.sym} 900 700 0 0 {name=l46 lab=GOSB}
C {lab_pin.sym} 940 730 0 0 {name=l47 lab=AOUTP}
C {lab_pin.sym} 940 700 0 0 {name=l48 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 700 0 0 {name=MN4 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {n 4/0.15, about 2 kOhm with MP4} 1070 745 0 0 0.2 0.2 {}
C {lab_pin.sym} 1120 670 0 0 {name=l49 lab=BFP}
C {lab_pin.sym} 1080 700 0 0 {name=l50 lab=GOF}
C {lab_pin.sym} 1120 730 0 0 {name=l51 lab=AOUTP}
C {lab_pin.sym} 1120 700 0 0 {name=l52 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1220 700 0 0 {name=MP4 W=8 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {p 8/0.35 matches the n half} 1190 745 0 0 0.2 0.2 {}
C {lab_pin.sym} 1240 670 0 0 {name=l53 lab=BFP}
C {lab_pin.sym} 1200 700 0 0 {name=l54 lab=GOFB}
C {lab_pin.sym} 1240 730 0 0 {name=l55 lab=AOUTP}
C {lab_pin.sym} 1240 700 0 0 {name=l56 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 700 0 0 {name=MN5 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {n 4/0.15, about 2 kOhm with MP5} 1370 745 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 670 0 0 {name=l57 lab=BSP}
C {lab_pin.sym} 1380 700 0 0 {name=l58 lab=GDP}
C {lab_pin.sym} 1420 730 0 0 {name=l59 lab=VREFP}
C {lab_pin.sym} 1420 700 0 0 {name=l60 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1520 700 0 0 {name=MP5 W=8 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {p 8/0.35 matches the n half} 1490 745 0 0 0.2 0.2 {}
C {lab_pin.sym} 1540 670 0 0 {name=l61 lab=BSP}
C {lab_pin.sym} 1500 700 0 0 {name=l62 lab=GDPB}
C {lab_pin.sym} 1540 730 0 0 {name=l63 lab=VREFP}
C {lab_pin.sym} 1540 700 0 0 {name=l64 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 700 0 0 {name=MN6 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {n 4/0.15, about 2 kOhm with MP6} 1670 745 0 0 0.2 0.2 {}
C {lab_pin.sym} 1720 670 0 0 {name=l65 lab=BSP}
C {lab_pin.sym} 1680 700 0 0 {name=l66 lab=GDM}
C {lab_pin.sym} 1720 730 0 0 {name=l67 lab=VREFN}
C {lab_pin.sym} 1720 700 0 0 {name=l68 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1820 700 0 0 {name=MP6 W=8 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {p 8/0.35 matches the n half} 1790 745 0 0 0.2 0.2 {}
C {lab_pin.sym} 1840 670 0 0 {name=l69 lab=BSP}
C {lab_pin.sym} 1800 700 0 0 {name=l70 lab=GDMB}
C {lab_pin.sym} 1840 730 0 0 {name=l71 lab=VREFN}
C {lab_pin.sym} 1840 700 0 0 {name=l72 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 700 0 0 {name=MN7 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {n 4/0.15, about 2 kOhm with MP7} 1970 745 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 670 0 0 {name=l73 lab=BSP}
C {lab_pin.sym} 1980 700 0 0 {name=l74 lab=GDZ}
C {lab_pin.sym} 2020 730 0 0 {name=l75 lab=VCM}
C {lab_pin.sym} 2020 700 0 0 {name=l76 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2120 700 0 0 {name=MP7 W=8 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {p 8/0.35 matches the n half} 2090 745 0 0 0.2 0.2 {}
C {lab_pin.sym} 2140 670 0 0 {name=l77 lab=BSP}
C {lab_pin.sym} 2100 700 0 0 {name=l78 lab=GDZB}
C {lab_pin.sym} 2140 730 0 0 {name=l79 lab=VCM}
C {lab_pin.sym} 2140 700 0 0 {name=l80 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 1000 0 0 {name=MN8 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {n 4/0.15, about 2 kOhm with MP8} 170 1045 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 970 0 0 {name=l81 lab=BSN}
C {lab_pin.sym} 180 1000 0 0 {name=l82 lab=GIN}
C {lab_pin.sym} 220 1030 0 0 {name=l83 lab=VINN}
C {lab_pin.sym} 220 1000 0 0 {name=l84 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 1000 0 0 {name=MP8 W=8 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {p 8/0.35 matches the n half} 290 1045 0 0 0.2 0.2 {}
C {lab_pin.sym} 340 970 0 0 {name=l85 lab=BSN}
C {lab_pin.sym} 300 1000 0 0 {name=l86 lab=GINB}
C {lab_pin.sym} 340 1030 0 0 {name=l87 lab=VINN}
C {lab_pin.sym} 340 1000 0 0 {name=l88 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 1000 0 0 {name=MN9 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {n 4/0.15, about 2 kOhm with MP9} 470 1045 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 970 0 0 {name=l89 lab=BFN}
C {lab_pin.sym} 480 1000 0 0 {name=l90 lab=GIN}
C {lab_pin.sym} 520 1030 0 0 {name=l91 lab=VINN}
C {lab_pin.sym} 520 1000 0 0 {name=l92 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 1000 0 0 {name=MP9 W=8 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {p 8/0.35 matches the n half} 590 1045 0 0 0.2 0.2 {}
C {lab_pin.sym} 640 970 0 0 {name=l93 lab=BFN}
C {lab_pin.sym} 600 1000 0 0 {name=l94 lab=GINB}
C {lab_pin.sym} 640 1030 0 0 {name=l95 lab=VINN}
C {lab_pin.sym} 640 1000 0 0 {name=l96 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 1000 0 0 {name=MN10 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {n 4/0.15, about 2 kOhm with MP10} 770 1045 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 970 0 0 {name=l97 lab=BSN}
C {lab_pin.sym} 780 1000 0 0 {name=l98 lab=GOS}
C {lab_pin.sym} 820 1030 0 0 {name=l99 lab=AOUTN}
C {lab_pin.sym} 820 1000 0 0 {name=l100 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 920 1000 0 0 {name=MP10 W=8 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {p 8/0.35 matches the n half} 890 1045 0 0 0.2 0.2 {}
C {lab_pin.sym} 940 970 0 0 {name=l101 lab=BSN}
C {lab_pin.sym} 900 1000 0 0 {name=l102 lab=GOSB}
C {lab_pin.sym} 940 1030 0 0 {name=l103 lab=AOUTN}
C {lab_pin.sym} 940 1000 0 0 {name=l104 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 1000 0 0 {name=MN11 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {n 4/0.15, about 2 kOhm with MP11} 1070 1045 0 0 0.2 0.2 {}
C {lab_pin.sym} 1120 970 0 0 {name=l105 lab=BFN}
C {lab_pin.sym} 1080 1000 0 0 {name=l106 lab=GOF}
C {lab_pin.sym} 1120 1030 0 0 {name=l107 lab=AOUTN}
C {lab_pin.sym} 1120 1000 0 0 {name=l108 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1220 1000 0 0 {name=MP11 W=8 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {p 8/0.35 matches the n half} 1190 1045 0 0 0.2 0.2 {}
C {lab_pin.sym} 1240 970 0 0 {name=l109 lab=BFN}
C {lab_pin.sym} 1200 1000 0 0 {name=l110 lab=GOFB}
C {lab_pin.sym} 1240 1030 0 0 {name=l111 lab=AOUTN}
C {lab_pin.sym} 1240 1000 0 0 {name=l112 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 1000 0 0 {name=MN12 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {n 4/0.15, about 2 kOhm with MP12} 1370 1045 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 970 0 0 {name=l113 lab=BSN}
C {lab_pin.sym} 1380 1000 0 0 {name=l114 lab=GDP}
C {lab_pin.sym} 1420 1030 0 0 {name=l115 lab=VREFN}
C {lab_pin.sym} 1420 1000 0 0 {name=l116 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1520 1000 0 0 {name=MP12 W=8 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {p 8/0.35 matches the n half} 1490 1045 0 0 0.2 0.2 {}
C {lab_pin.sym} 1540 970 0 0 {name=l117 lab=BSN}
C {lab_pin.sym} 1500 1000 0 0 {name=l118 lab=GDPB}
C {lab_pin.sym} 1540 1030 0 0 {name=l119 lab=VREFN}
C {lab_pin.sym} 1540 1000 0 0 {name=l120 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 1000 0 0 {name=MN13 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {n 4/0.15, about 2 kOhm with MP13} 1670 1045 0 0 0.2 0.2 {}
C {lab_pin.sym} 1720 970 0 0 {name=l121 lab=BSN}
C {lab_pin.sym} 1680 1000 0 0 {name=l122 lab=GDM}
C {lab_pin.sym} 1720 1030 0 0 {name=l123 lab=VREFP}
C {lab_pin.sym} 1720 1000 0 0 {name=l124 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1820 1000 0 0 {name=MP13 W=8 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {p 8/0.35 matches the n half} 1790 1045 0 0 0.2 0.2 {}
C {lab_pin.sym} 1840 970 0 0 {name=l125 lab=BSN}
C {lab_pin.sym} 1800 1000 0 0 {name=l126 lab=GDMB}
C {lab_pin.sym} 1840 1030 0 0 {name=l127 lab=VREFP}
C {lab_pin.sym} 1840 1000 0 0 {name=l128 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 1000 0 0 {name=MN14 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {n 4/0.15, about 2 kOhm with MP14} 1970 1045 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 970 0 0 {name=l129 lab=BSN}
C {lab_pin.sym} 1980 1000 0 0 {name=l130 lab=GDZ}
C {lab_pin.sym} 2020 1030 0 0 {name=l131 lab=VCM}
C {lab_pin.sym} 2020 1000 0 0 {name=l132 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2120 1000 0 0 {name=MP14 W=8 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {p 8/0.35 matches the n half} 2090 1045 0 0 0.2 0.2 {}
C {lab_pin.sym} 2140 970 0 0 {name=l133 lab=BSN}
C {lab_pin.sym} 2100 1000 0 0 {name=l134 lab=GDZB}
C {lab_pin.sym} 2140 1030 0 0 {name=l135 lab=VCM}
C {lab_pin.sym} 2140 1000 0 0 {name=l136 lab=VDD}
T {switch drivers: role levels from the sequencer gated by the phases} 200 1160 0 0 0.3 0.3 {}
C {sky130_stdcells/o21a_1.sym} 300 1300 0 0 {name=x1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
T {_1 drives MTP and MTN} 270 1345 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 1260 0 0 {name=l137 lab=SMP}
C {lab_pin.sym} 220 1300 0 0 {name=l138 lab=TRK}
C {lab_pin.sym} 220 1340 0 0 {name=l139 lab=PAE}
C {lab_pin.sym} 380 1300 0 0 {name=l140 lab=TOP}
C {sky130_stdcells/o21a_1.sym} 600 1300 0 0 {name=x2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
T {_1 drives MAP and MAN} 570 1345 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 1260 0 0 {name=l141 lab=PA}
C {lab_pin.sym} 520 1300 0 0 {name=l142 lab=PR}
C {lab_pin.sym} 520 1340 0 0 {name=l143 lab=AMP}
C {lab_pin.sym} 680 1300 0 0 {name=l144 lab=AMPL}
C {sky130_stdcells/nand2_1.sym} 900 1300 0 0 {name=x3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
T {_1, one inverter and four p gates} 870 1345 0 0 0.2 0.2 {}
C {lab_pin.sym} 840 1280 0 0 {name=l145 lab=TRK}
C {lab_pin.sym} 840 1320 0 0 {name=l146 lab=PA}
C {lab_pin.sym} 960 1300 0 0 {name=l147 lab=GINB}
C {sky130_stdcells/inv_1.sym} 1200 1300 0 0 {name=x4 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
T {_1 drives four n gates} 1170 1345 0 0 0.2 0.2 {}
C {lab_pin.sym} 1160 1300 0 0 {name=l148 lab=GINB}
C {lab_pin.sym} 1240 1300 0 0 {name=l149 lab=GIN}
C {sky130_stdcells/nand2_1.sym} 1500 1300 0 0 {name=x5 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
T {_1, one inverter and two p gates} 1470 1345 0 0 0.2 0.2 {}
C {lab_pin.sym} 1440 1280 0 0 {name=l150 lab=SMP}
C {lab_pin.sym} 1440 1320 0 0 {name=l151 lab=PA}
C {lab_pin.sym} 1560 1300 0 0 {name=l152 lab=GOSB}
C {sky130_stdcells/inv_1.sym} 1800 1300 0 0 {name=x6 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
T {_1 drives two n gates} 1770 1345 0 0 0.2 0.2 {}
C {lab_pin.sym} 1760 1300 0 0 {name=l153 lab=GOSB}
C {lab_pin.sym} 1840 1300 0 0 {name=l154 lab=GOS}
C {sky130_stdcells/nor2_1.sym} 300 1500 0 0 {name=x7 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
T {_1, one inverter and two p gates} 270 1545 0 0 0.2 0.2 {}
C {lab_pin.sym} 240 1480 0 0 {name=l155 lab=GOS}
C {lab_pin.sym} 240 1520 0 0 {name=l156 lab=AMPL}
C {lab_pin.sym} 360 1500 0 0 {name=l157 lab=GOFB}
C {sky130_stdcells/inv_1.sym} 600 1500 0 0 {name=x8 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
T {_1 drives two n gates} 570 1545 0 0 0.2 0.2 {}
C {lab_pin.sym} 560 1500 0 0 {name=l158 lab=GOFB}
C {lab_pin.sym} 640 1500 0 0 {name=l159 lab=GOF}
C {sky130_stdcells/nand2_1.sym} 900 1500 0 0 {name=x9 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
T {_1, one inverter and two p gates} 870 1545 0 0 0.2 0.2 {}
C {lab_pin.sym} 840 1480 0 0 {name=l160 lab=DP}
C {lab_pin.sym} 840 1520 0 0 {name=l161 lab=PA}
C {lab_pin.sym} 960 1500 0 0 {name=l162 lab=GDPB}
C {sky130_stdcells/inv_1.sym} 1200 1500 0 0 {name=x10 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
T {_1 drives two n gates} 1170 1545 0 0 0.2 0.2 {}
C {lab_pin.sym} 1160 1500 0 0 {name=l163 lab=GDPB}
C {lab_pin.sym} 1240 1500 0 0 {name=l164 lab=GDP}
C {sky130_stdcells/nand2_1.sym} 1500 1500 0 0 {name=x11 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
T {_1, one inverter and two p gates} 1470 1545 0 0 0.2 0.2 {}
C {lab_pin.sym} 1440 1480 0 0 {name=l165 lab=DM}
C {lab_pin.sym} 1440 1520 0 0 {name=l166 lab=PA}
C {lab_pin.sym} 1560 1500 0 0 {name=l167 lab=GDMB}
C {sky130_stdcells/inv_1.sym} 1800 1500 0 0 {name=x12 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
T {_1 drives two n gates} 1770 1545 0 0 0.2 0.2 {}
C {lab_pin.sym} 1760 1500 0 0 {name=l168 lab=GDMB}
C {lab_pin.sym} 1840 1500 0 0 {name=l169 lab=GDM}
T {Cs bottom plates go to VCM in the amplifying set's reset half too, so they start the next sample from VCM} 200 1620 0 0 0.3 0.3 {}
C {sky130_stdcells/a22oi_1.sym} 300 1750 0 0 {name=x13 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
T {_1, one inverter and two p gates} 270 1795 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 1690 0 0 {name=l170 lab=DZ}
C {lab_pin.sym} 220 1730 0 0 {name=l171 lab=PA}
C {lab_pin.sym} 220 1770 0 0 {name=l172 lab=AMP}
C {lab_pin.sym} 220 1810 0 0 {name=l173 lab=PR}
C {lab_pin.sym} 380 1750 0 0 {name=l174 lab=GDZB}
C {sky130_stdcells/inv_1.sym} 600 1750 0 0 {name=x14 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
T {_1 drives two n gates} 570 1795 0 0 0.2 0.2 {}
C {lab_pin.sym} 560 1750 0 0 {name=l175 lab=GDZB}
C {lab_pin.sym} 640 1750 0 0 {name=l176 lab=GDZ}
T {bottom plates: about 10 fF of met3 to substrate each, which the MIM model leaves out} 200 1900 0 0 0.3 0.3 {}
C {capa.sym} 200 2000 0 0 {name=Cw_BSP value=12f lvs_ignore=open}
C {lab_pin.sym} 200 1970 0 0 {name=l177 lab=BSP}
C {lab_pin.sym} 200 2030 0 0 {name=l178 lab=VSS}
C {capa.sym} 320 2000 0 0 {name=Cw_BFP value=12f lvs_ignore=open}
C {lab_pin.sym} 320 1970 0 0 {name=l179 lab=BFP}
C {lab_pin.sym} 320 2030 0 0 {name=l180 lab=VSS}
C {capa.sym} 440 2000 0 0 {name=Cw_BSN value=12f lvs_ignore=open}
C {lab_pin.sym} 440 1970 0 0 {name=l181 lab=BSN}
C {lab_pin.sym} 440 2030 0 0 {name=l182 lab=VSS}
C {capa.sym} 560 2000 0 0 {name=Cw_BFN value=12f lvs_ignore=open}
C {lab_pin.sym} 560 1970 0 0 {name=l183 lab=BFN}
C {lab_pin.sym} 560 2030 0 0 {name=l184 lab=VSS}
C {capa.sym} 680 2000 0 0 {name=Cw_TPP value=4f lvs_ignore=open}
C {lab_pin.sym} 680 1970 0 0 {name=l185 lab=TPP}
C {lab_pin.sym} 680 2030 0 0 {name=l186 lab=VSS}
C {capa.sym} 800 2000 0 0 {name=Cw_TPN value=4f lvs_ignore=open}
C {lab_pin.sym} 800 1970 0 0 {name=l187 lab=TPN}
C {lab_pin.sym} 800 2030 0 0 {name=l188 lab=VSS}
