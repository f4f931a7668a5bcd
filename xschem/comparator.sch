v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==========================================================
comparator.sch      input multiplexer, StrongARM latch, SR latch
==========================================================} 0 -300 0 0 0.4 0.4 {}
T {multiplexer: lvt gates pass 0.5 to 1.3 V at ss_cold, SELX high takes XP and XN} 60 -60 0 0 0.3 0.3 {}
T {input pairs: four identical nfet_01v8_lvt, W = 2, L = 0.15, each with 10 kOhm of
source degeneration. The pairs' gm ratio sets the threshold, and degeneration
keeps it near one when the signal common mode is 50 mV off the taps.} 60 260 0 0 0.3 0.3 {}
T {tail: W = 16 so TAIL falls within the strobe edge} 860 300 0 0 0.3 0.3 {}
T {CXL, CXR: 50 fF stretch the integration past the strobe edge, where the pairs
run at full overdrive. Larger values bring back hysteresis.} 1660 880 0 0 0.3 0.3 {}
T {left side holds SIGP and TN, so OUTL falls and D rises when SIGP - SIGN > TP - TN} 60 620 0 0 0.3 0.3 {}
T {OUTL and OUTR drive only an inverter each, so their load does not depend on the
held decision (a NAND latch on them gave several mV of hysteresis)} 60 900 0 0 0.3 0.3 {}
T {The DC operating point can leave the NOR latch balanced, drawing about 55 uA
at ff_hot until the first strobe. The nodeset starts it at D = 0.} 1060 1420 0 0 0.3 0.3 {}
C {code.sym} 1060 1500 0 0 {name=s1 only_toplevel=false value=".nodeset v(SL)=0 v(SR)=0 v(D)=0 v(DB)=1.8"}
T {SR latch: NOR pair holds the decision through precharge. Logic PMOS are hvt,
because a plain pfet_01v8 of L = 0.15 leaks about 150 nA at ff_hot.} 60 1200 0 0 0.3 0.3 {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=AP}
C {ipin.sym} -200 40 0 0 {name=p2 lab=AN}
C {ipin.sym} -200 80 0 0 {name=p3 lab=XP}
C {ipin.sym} -200 120 0 0 {name=p4 lab=XN}
C {ipin.sym} -200 160 0 0 {name=p5 lab=SELX}
C {ipin.sym} -200 200 0 0 {name=p6 lab=SELXB}
C {ipin.sym} -200 240 0 0 {name=p7 lab=TP}
C {ipin.sym} -200 280 0 0 {name=p8 lab=TN}
C {ipin.sym} -200 320 0 0 {name=p9 lab=STRB}
C {opin.sym} -200 360 0 0 {name=p10 lab=D}
C {opin.sym} -200 400 0 0 {name=p11 lab=DB}
C {iopin.sym} -200 440 0 0 {name=p12 lab=VDD}
C {iopin.sym} -200 480 0 0 {name=p13 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 100 0 0 {name=MAPN W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 70 0 0 {name=l1 lab=SIGP}
C {lab_pin.sym} 80 100 0 0 {name=l2 lab=SELXB}
C {lab_pin.sym} 120 130 0 0 {name=l3 lab=AP}
C {lab_pin.sym} 120 100 0 0 {name=l4 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 100 0 0 {name=MAPP W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 70 0 0 {name=l5 lab=AP}
C {lab_pin.sym} 280 100 0 0 {name=l6 lab=SELX}
C {lab_pin.sym} 320 130 0 0 {name=l7 lab=SIGP}
C {lab_pin.sym} 320 100 0 0 {name=l8 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 100 0 0 {name=MXPN W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 70 0 0 {name=l9 lab=SIGP}
C {lab_pin.sym} 480 100 0 0 {name=l10 lab=SELX}
C {lab_pin.sym} 520 130 0 0 {name=l11 lab=XP}
C {lab_pin.sym} 520 100 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 100 0 0 {name=MXPP W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 70 0 0 {name=l13 lab=XP}
C {lab_pin.sym} 680 100 0 0 {name=l14 lab=SELXB}
C {lab_pin.sym} 720 130 0 0 {name=l15 lab=SIGP}
C {lab_pin.sym} 720 100 0 0 {name=l16 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 100 0 0 {name=MANN W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 70 0 0 {name=l17 lab=SIGN}
C {lab_pin.sym} 880 100 0 0 {name=l18 lab=SELXB}
C {lab_pin.sym} 920 130 0 0 {name=l19 lab=AN}
C {lab_pin.sym} 920 100 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 100 0 0 {name=MANP W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 70 0 0 {name=l21 lab=AN}
C {lab_pin.sym} 1080 100 0 0 {name=l22 lab=SELX}
C {lab_pin.sym} 1120 130 0 0 {name=l23 lab=SIGN}
C {lab_pin.sym} 1120 100 0 0 {name=l24 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 100 0 0 {name=MXNN W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 70 0 0 {name=l25 lab=SIGN}
C {lab_pin.sym} 1280 100 0 0 {name=l26 lab=SELX}
C {lab_pin.sym} 1320 130 0 0 {name=l27 lab=XN}
C {lab_pin.sym} 1320 100 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 100 0 0 {name=MXNP W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 70 0 0 {name=l29 lab=XN}
C {lab_pin.sym} 1480 100 0 0 {name=l30 lab=SELXB}
C {lab_pin.sym} 1520 130 0 0 {name=l31 lab=SIGN}
C {lab_pin.sym} 1520 100 0 0 {name=l32 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 400 0 0 {name=M1P W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 370 0 0 {name=l33 lab=XL}
C {lab_pin.sym} 80 400 0 0 {name=l34 lab=SIGP}
C {lab_pin.sym} 120 430 0 0 {name=l35 lab=S1P}
C {lab_pin.sym} 120 400 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 400 0 0 {name=M2N W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 370 0 0 {name=l37 lab=XL}
C {lab_pin.sym} 280 400 0 0 {name=l38 lab=TN}
C {lab_pin.sym} 320 430 0 0 {name=l39 lab=S2N}
C {lab_pin.sym} 320 400 0 0 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 400 0 0 {name=M1N W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 370 0 0 {name=l41 lab=XR}
C {lab_pin.sym} 480 400 0 0 {name=l42 lab=SIGN}
C {lab_pin.sym} 520 430 0 0 {name=l43 lab=S1N}
C {lab_pin.sym} 520 400 0 0 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 400 0 0 {name=M2P W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 370 0 0 {name=l45 lab=XR}
C {lab_pin.sym} 680 400 0 0 {name=l46 lab=TP}
C {lab_pin.sym} 720 430 0 0 {name=l47 lab=S2P}
C {lab_pin.sym} 720 400 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 400 0 0 {name=MT W=16 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 370 0 0 {name=l49 lab=TAIL}
C {lab_pin.sym} 880 400 0 0 {name=l50 lab=STRB}
C {lab_pin.sym} 920 430 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 920 400 0 0 {name=l52 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 700 0 0 {name=M3L W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 670 0 0 {name=l53 lab=OUTL}
C {lab_pin.sym} 80 700 0 0 {name=l54 lab=OUTR}
C {lab_pin.sym} 120 730 0 0 {name=l55 lab=XL}
C {lab_pin.sym} 120 700 0 0 {name=l56 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 700 0 0 {name=M3R W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 670 0 0 {name=l57 lab=OUTR}
C {lab_pin.sym} 280 700 0 0 {name=l58 lab=OUTL}
C {lab_pin.sym} 320 730 0 0 {name=l59 lab=XR}
C {lab_pin.sym} 320 700 0 0 {name=l60 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 500 700 0 0 {name=M4L W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 670 0 0 {name=l61 lab=VDD}
C {lab_pin.sym} 480 700 0 0 {name=l62 lab=OUTR}
C {lab_pin.sym} 520 730 0 0 {name=l63 lab=OUTL}
C {lab_pin.sym} 520 700 0 0 {name=l64 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 700 700 0 0 {name=M4R W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 670 0 0 {name=l65 lab=VDD}
C {lab_pin.sym} 680 700 0 0 {name=l66 lab=OUTL}
C {lab_pin.sym} 720 730 0 0 {name=l67 lab=OUTR}
C {lab_pin.sym} 720 700 0 0 {name=l68 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 900 700 0 0 {name=MPL W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 670 0 0 {name=l69 lab=VDD}
C {lab_pin.sym} 880 700 0 0 {name=l70 lab=STRB}
C {lab_pin.sym} 920 730 0 0 {name=l71 lab=OUTL}
C {lab_pin.sym} 920 700 0 0 {name=l72 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1100 700 0 0 {name=MPR W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 670 0 0 {name=l73 lab=VDD}
C {lab_pin.sym} 1080 700 0 0 {name=l74 lab=STRB}
C {lab_pin.sym} 1120 730 0 0 {name=l75 lab=OUTR}
C {lab_pin.sym} 1120 700 0 0 {name=l76 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1300 700 0 0 {name=MPXL W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 670 0 0 {name=l77 lab=VDD}
C {lab_pin.sym} 1280 700 0 0 {name=l78 lab=STRB}
C {lab_pin.sym} 1320 730 0 0 {name=l79 lab=XL}
C {lab_pin.sym} 1320 700 0 0 {name=l80 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1500 700 0 0 {name=MPXR W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 670 0 0 {name=l81 lab=VDD}
C {lab_pin.sym} 1480 700 0 0 {name=l82 lab=STRB}
C {lab_pin.sym} 1520 730 0 0 {name=l83 lab=XR}
C {lab_pin.sym} 1520 700 0 0 {name=l84 lab=VDD}
C {sky130_fd_pr/res_high_po.sym} 100 550 0 0 {name=RD1P W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 100 520 0 0 {name=l131 lab=S1P}
C {lab_pin.sym} 100 580 0 0 {name=l132 lab=TAIL}
C {lab_pin.sym} 80 550 0 0 {name=l133 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 300 550 0 0 {name=RD2N W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 520 0 0 {name=l134 lab=S2N}
C {lab_pin.sym} 300 580 0 0 {name=l135 lab=TAIL}
C {lab_pin.sym} 280 550 0 0 {name=l136 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 500 550 0 0 {name=RD1N W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 500 520 0 0 {name=l137 lab=S1N}
C {lab_pin.sym} 500 580 0 0 {name=l138 lab=TAIL}
C {lab_pin.sym} 480 550 0 0 {name=l139 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 700 550 0 0 {name=RD2P W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 700 520 0 0 {name=l140 lab=S2P}
C {lab_pin.sym} 700 580 0 0 {name=l141 lab=TAIL}
C {lab_pin.sym} 680 550 0 0 {name=l142 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 100 1000 0 0 {name=MIL1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 120 970 0 0 {name=l143 lab=VDD}
C {lab_pin.sym} 80 1000 0 0 {name=l144 lab=OUTL}
C {lab_pin.sym} 120 1030 0 0 {name=l145 lab=SL}
C {lab_pin.sym} 120 1000 0 0 {name=l146 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 1000 0 0 {name=MIL2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 970 0 0 {name=l147 lab=SL}
C {lab_pin.sym} 280 1000 0 0 {name=l148 lab=OUTL}
C {lab_pin.sym} 320 1030 0 0 {name=l149 lab=VSS}
C {lab_pin.sym} 320 1000 0 0 {name=l150 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 500 1000 0 0 {name=MIR1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 520 970 0 0 {name=l151 lab=VDD}
C {lab_pin.sym} 480 1000 0 0 {name=l152 lab=OUTR}
C {lab_pin.sym} 520 1030 0 0 {name=l153 lab=SR}
C {lab_pin.sym} 520 1000 0 0 {name=l154 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 700 1000 0 0 {name=MIR2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 970 0 0 {name=l155 lab=SR}
C {lab_pin.sym} 680 1000 0 0 {name=l156 lab=OUTR}
C {lab_pin.sym} 720 1030 0 0 {name=l157 lab=VSS}
C {lab_pin.sym} 720 1000 0 0 {name=l158 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 100 1300 0 0 {name=MNA1 W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 120 1270 0 0 {name=l159 lab=VDD}
C {lab_pin.sym} 80 1300 0 0 {name=l160 lab=SR}
C {lab_pin.sym} 120 1330 0 0 {name=l161 lab=NPA}
C {lab_pin.sym} 120 1300 0 0 {name=l162 lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 300 1300 0 0 {name=MNA2 W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 320 1270 0 0 {name=l163 lab=NPA}
C {lab_pin.sym} 280 1300 0 0 {name=l164 lab=DB}
C {lab_pin.sym} 320 1330 0 0 {name=l165 lab=D}
C {lab_pin.sym} 320 1300 0 0 {name=l166 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 500 1300 0 0 {name=MNA3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 1270 0 0 {name=l167 lab=D}
C {lab_pin.sym} 480 1300 0 0 {name=l168 lab=SR}
C {lab_pin.sym} 520 1330 0 0 {name=l169 lab=VSS}
C {lab_pin.sym} 520 1300 0 0 {name=l170 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 1300 0 0 {name=MNA4 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 1270 0 0 {name=l171 lab=D}
C {lab_pin.sym} 680 1300 0 0 {name=l172 lab=DB}
C {lab_pin.sym} 720 1330 0 0 {name=l173 lab=VSS}
C {lab_pin.sym} 720 1300 0 0 {name=l174 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 900 1300 0 0 {name=MNB1 W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 920 1270 0 0 {name=l175 lab=VDD}
C {lab_pin.sym} 880 1300 0 0 {name=l176 lab=SL}
C {lab_pin.sym} 920 1330 0 0 {name=l177 lab=NPB}
C {lab_pin.sym} 920 1300 0 0 {name=l178 lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1100 1300 0 0 {name=MNB2 W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1120 1270 0 0 {name=l179 lab=NPB}
C {lab_pin.sym} 1080 1300 0 0 {name=l180 lab=D}
C {lab_pin.sym} 1120 1330 0 0 {name=l181 lab=DB}
C {lab_pin.sym} 1120 1300 0 0 {name=l182 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1300 0 0 {name=MNB3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 1270 0 0 {name=l183 lab=DB}
C {lab_pin.sym} 1280 1300 0 0 {name=l184 lab=SL}
C {lab_pin.sym} 1320 1330 0 0 {name=l185 lab=VSS}
C {lab_pin.sym} 1320 1300 0 0 {name=l186 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1300 0 0 {name=MNB4 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1270 0 0 {name=l187 lab=DB}
C {lab_pin.sym} 1480 1300 0 0 {name=l188 lab=D}
C {lab_pin.sym} 1520 1330 0 0 {name=l189 lab=VSS}
C {lab_pin.sym} 1520 1300 0 0 {name=l190 lab=VSS}
C {capa.sym} 1700 400 0 0 {name=Cw1 value=5f lvs_ignore=open}
C {lab_pin.sym} 1700 370 0 0 {name=l117 lab=SIGP}
C {lab_pin.sym} 1700 430 0 0 {name=l118 lab=VSS}
C {capa.sym} 1850 400 0 0 {name=Cw2 value=5f lvs_ignore=open}
C {lab_pin.sym} 1850 370 0 0 {name=l119 lab=SIGN}
C {lab_pin.sym} 1850 430 0 0 {name=l120 lab=VSS}
C {capa.sym} 1700 700 0 0 {name=Cw3 value=2f lvs_ignore=open}
C {lab_pin.sym} 1700 670 0 0 {name=l121 lab=OUTL}
C {lab_pin.sym} 1700 730 0 0 {name=l122 lab=VSS}
C {capa.sym} 1850 700 0 0 {name=Cw4 value=2f lvs_ignore=open}
C {lab_pin.sym} 1850 670 0 0 {name=l123 lab=OUTR}
C {lab_pin.sym} 1850 730 0 0 {name=l124 lab=VSS}
C {capa.sym} 2000 700 0 0 {name=Cw5 value=1f lvs_ignore=open}
C {lab_pin.sym} 2000 670 0 0 {name=l125 lab=XL}
C {lab_pin.sym} 2000 730 0 0 {name=l126 lab=VSS}
C {capa.sym} 2150 700 0 0 {name=Cw6 value=1f lvs_ignore=open}
C {lab_pin.sym} 2150 670 0 0 {name=l127 lab=XR}
C {lab_pin.sym} 2150 730 0 0 {name=l128 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 1000 0 0 {name=CXL W=5 L=5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1700 970 0 0 {name=l191 lab=XL}
C {lab_pin.sym} 1700 1030 0 0 {name=l192 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1850 1000 0 0 {name=CXR W=5 L=5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1850 970 0 0 {name=l193 lab=XR}
C {lab_pin.sym} 1850 1030 0 0 {name=l194 lab=VSS}
T {COL, COR, CD, CDB: 20 fF on each latch node, so a flip of either latch moves
more charge than the simulator's default charge tolerance (10 fC) and its step
control sees it. With a few fF, a time step across a clock edge could settle
a latch in the wrong state.} 1660 1100 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 1000 0 0 {name=COL W=3 L=3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2000 970 0 0 {name=l195 lab=OUTL}
C {lab_pin.sym} 2000 1030 0 0 {name=l196 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2150 1000 0 0 {name=COR W=3 L=3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2150 970 0 0 {name=l197 lab=OUTR}
C {lab_pin.sym} 2150 1030 0 0 {name=l198 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2300 1000 0 0 {name=CD W=3 L=3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2300 970 0 0 {name=l199 lab=D}
C {lab_pin.sym} 2300 1030 0 0 {name=l200 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2450 1000 0 0 {name=CDB W=3 L=3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2450 970 0 0 {name=l201 lab=DB}
C {lab_pin.sym} 2450 1030 0 0 {name=l202 lab=VSS}
C {capa.sym} 2000 400 0 0 {name=Cw7 value=2f lvs_ignore=open}
C {lab_pin.sym} 2000 370 0 0 {name=l129 lab=TAIL}
C {lab_pin.sym} 2000 430 0 0 {name=l130 lab=VSS}
