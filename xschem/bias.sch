v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==========================================================
bias.sch      beta-multiplier bias with start-up and clamps
==========================================================} 0 -300 0 0 0.4 0.4 {}
T {core: K = 4, about 2.5 uA per branch at tt, L = 2 for matching} 60 -60 0 0 0.3 0.3 {}
T {IBOTA: two PMOS units, 5 uA at tt into the amplifier's NMOS diode} 460 -30 0 0 0.3 0.3 {}
T {plain pfet_01v8 fits at ss_cold: M4 needs 1.26 V, leaving M2 0.3 V} 60 -100 0 0 0.3 0.3 {}
T {start-up: KICK follows an inverter on NBIAS with a weak pull-up of two L = 20 devices,
so once the core runs it draws about 0.1 uA at most} 1060 -60 0 0 0.3 0.3 {}
T {clamps: MC1 at L = 0.5, since at L = 0.15 it leaks 44 nA into PBIAS at ff_hot} 860 -120 0 0 0.3 0.3 {}
T {R1: three units of W = 0.69, about 28 kOhm in total} 60 820 0 0 0.3 0.3 {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=PD}
C {ipin.sym} -200 40 0 0 {name=p2 lab=PDB}
C {opin.sym} -200 80 0 0 {name=p3 lab=IBOTA}
C {iopin.sym} -200 120 0 0 {name=p4 lab=VDD}
C {iopin.sym} -200 160 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 100 100 0 0 {name=M4 W=4 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 70 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 80 100 0 0 {name=l2 lab=PBIAS}
C {lab_pin.sym} 120 130 0 0 {name=l3 lab=PBIAS}
C {lab_pin.sym} 120 100 0 0 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 100 0 0 {name=M3 W=4 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 70 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 280 100 0 0 {name=l6 lab=PBIAS}
C {lab_pin.sym} 320 130 0 0 {name=l7 lab=NBIAS}
C {lab_pin.sym} 320 100 0 0 {name=l8 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 500 100 0 0 {name=M5A W=4 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 70 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 480 100 0 0 {name=l10 lab=PBIAS}
C {lab_pin.sym} 520 130 0 0 {name=l11 lab=IBOTA}
C {lab_pin.sym} 520 100 0 0 {name=l12 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 700 100 0 0 {name=M5B W=4 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 70 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 680 100 0 0 {name=l14 lab=PBIAS}
C {lab_pin.sym} 720 130 0 0 {name=l15 lab=IBOTA}
C {lab_pin.sym} 720 100 0 0 {name=l16 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 900 100 0 0 {name=MC1 W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 70 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 880 100 0 0 {name=l18 lab=PDB}
C {lab_pin.sym} 920 130 0 0 {name=l19 lab=PBIAS}
C {lab_pin.sym} 920 100 0 0 {name=l20 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1100 100 0 0 {name=MS2 W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 70 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 1080 100 0 0 {name=l22 lab=PD}
C {lab_pin.sym} 1120 130 0 0 {name=l23 lab=KUP}
C {lab_pin.sym} 1120 100 0 0 {name=l24 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1300 100 0 0 {name=MS3A W=0.5 L=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 70 0 0 {name=l25 lab=KUP}
C {lab_pin.sym} 1280 100 0 0 {name=l26 lab=NBIAS}
C {lab_pin.sym} 1320 130 0 0 {name=l27 lab=KMID}
C {lab_pin.sym} 1320 100 0 0 {name=l28 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1500 100 0 0 {name=MS3B W=0.5 L=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 70 0 0 {name=l84 lab=KMID}
C {lab_pin.sym} 1480 100 0 0 {name=l85 lab=NBIAS}
C {lab_pin.sym} 1520 130 0 0 {name=l86 lab=KICK}
C {lab_pin.sym} 1520 100 0 0 {name=l87 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 100 400 0 0 {name=M1 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 370 0 0 {name=l29 lab=NBIAS}
C {lab_pin.sym} 80 400 0 0 {name=l30 lab=NBIAS}
C {lab_pin.sym} 120 430 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 120 400 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 400 0 0 {name=M2A W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 370 0 0 {name=l33 lab=PBIAS}
C {lab_pin.sym} 280 400 0 0 {name=l34 lab=NBIAS}
C {lab_pin.sym} 320 430 0 0 {name=l35 lab=NRES}
C {lab_pin.sym} 320 400 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 400 0 0 {name=M2B W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 370 0 0 {name=l37 lab=PBIAS}
C {lab_pin.sym} 480 400 0 0 {name=l38 lab=NBIAS}
C {lab_pin.sym} 520 430 0 0 {name=l39 lab=NRES}
C {lab_pin.sym} 520 400 0 0 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 400 0 0 {name=M2C W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 370 0 0 {name=l41 lab=PBIAS}
C {lab_pin.sym} 680 400 0 0 {name=l42 lab=NBIAS}
C {lab_pin.sym} 720 430 0 0 {name=l43 lab=NRES}
C {lab_pin.sym} 720 400 0 0 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 400 0 0 {name=M2D W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 370 0 0 {name=l45 lab=PBIAS}
C {lab_pin.sym} 880 400 0 0 {name=l46 lab=NBIAS}
C {lab_pin.sym} 920 430 0 0 {name=l47 lab=NRES}
C {lab_pin.sym} 920 400 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1100 400 0 0 {name=MS1 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 370 0 0 {name=l49 lab=PBIAS}
C {lab_pin.sym} 1080 400 0 0 {name=l50 lab=KICK}
C {lab_pin.sym} 1120 430 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 1120 400 0 0 {name=l52 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 400 0 0 {name=MS4 W=0.42 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 370 0 0 {name=l53 lab=KICK}
C {lab_pin.sym} 1280 400 0 0 {name=l54 lab=NBIAS}
C {lab_pin.sym} 1320 430 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 1320 400 0 0 {name=l56 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 400 0 0 {name=MC2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 370 0 0 {name=l57 lab=NBIAS}
C {lab_pin.sym} 1480 400 0 0 {name=l58 lab=PD}
C {lab_pin.sym} 1520 430 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 1520 400 0 0 {name=l60 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1700 400 0 0 {name=MC3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 370 0 0 {name=l61 lab=KICK}
C {lab_pin.sym} 1680 400 0 0 {name=l62 lab=PD}
C {lab_pin.sym} 1720 430 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 1720 400 0 0 {name=l64 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 100 700 0 0 {name=R1A W=0.69 L=18.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 100 670 0 0 {name=l65 lab=NRES}
C {lab_pin.sym} 100 730 0 0 {name=l66 lab=NR1}
C {lab_pin.sym} 80 700 0 0 {name=l67 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 300 700 0 0 {name=R1B W=0.69 L=18.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 670 0 0 {name=l68 lab=NR1}
C {lab_pin.sym} 300 730 0 0 {name=l69 lab=NR2}
C {lab_pin.sym} 280 700 0 0 {name=l70 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 500 700 0 0 {name=R1C W=0.69 L=18.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 500 670 0 0 {name=l71 lab=NR2}
C {lab_pin.sym} 500 730 0 0 {name=l72 lab=VSS}
C {lab_pin.sym} 480 700 0 0 {name=l73 lab=VSS}
C {capa.sym} 700 700 0 0 {name=Cw1 value=5f lvs_ignore=open}
C {lab_pin.sym} 700 670 0 0 {name=l74 lab=PBIAS}
C {lab_pin.sym} 700 730 0 0 {name=l75 lab=VSS}
C {capa.sym} 850 700 0 0 {name=Cw2 value=5f lvs_ignore=open}
C {lab_pin.sym} 850 670 0 0 {name=l76 lab=NBIAS}
C {lab_pin.sym} 850 730 0 0 {name=l77 lab=VSS}
C {capa.sym} 1000 700 0 0 {name=Cw3 value=10f lvs_ignore=open}
C {lab_pin.sym} 1000 670 0 0 {name=l78 lab=IBOTA}
C {lab_pin.sym} 1000 730 0 0 {name=l79 lab=VSS}
C {capa.sym} 1150 700 0 0 {name=Cw4 value=2f lvs_ignore=open}
C {lab_pin.sym} 1150 670 0 0 {name=l80 lab=KICK}
C {lab_pin.sym} 1150 730 0 0 {name=l81 lab=VSS}
C {capa.sym} 1300 700 0 0 {name=Cw5 value=3f lvs_ignore=open}
C {lab_pin.sym} 1300 670 0 0 {name=l82 lab=NRES}
C {lab_pin.sym} 1300 730 0 0 {name=l83 lab=VSS}
