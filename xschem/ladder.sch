v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==========================================================
ladder.sch      comparator threshold taps from VREFP and VREFN
==========================================================} 0 -300 0 0 0.4 0.4 {}
T {eight matched units of W = 0.69, L = 70, about 3 uA at tt} 60 -60 0 0 0.3 0.3 {}
T {THP five units and THN three units above the VREFN end} 60 -100 0 0 0.3 0.3 {}
T {decoupling: 0.8 pF MIM on each tap for kickback, bottom plate on VSS} 60 320 0 0 0.3 0.3 {}
T {MSW opens the divider in power-down, the taps then float up to VREFP.
Its 1 kOhm is under 0.5% of the string.} 1700 -60 0 0 0.3 0.3 {}
T {PD is not used, the switch takes PDB} 1700 -120 0 0 0.3 0.3 {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=VREFP}
C {ipin.sym} -200 40 0 0 {name=p2 lab=VREFN}
C {opin.sym} -200 80 0 0 {name=p3 lab=THP}
C {opin.sym} -200 120 0 0 {name=p4 lab=THN}
C {ipin.sym} -200 160 0 0 {name=p5 lab=PD}
C {ipin.sym} -200 200 0 0 {name=p6 lab=PDB}
C {iopin.sym} -200 240 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 100 100 0 0 {name=R1 W=0.69 L=70 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 100 70 0 0 {name=l1 lab=VREFP}
C {lab_pin.sym} 100 130 0 0 {name=l2 lab=N1}
C {lab_pin.sym} 80 100 0 0 {name=l3 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 300 100 0 0 {name=R2 W=0.69 L=70 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 70 0 0 {name=l4 lab=N1}
C {lab_pin.sym} 300 130 0 0 {name=l5 lab=N2}
C {lab_pin.sym} 280 100 0 0 {name=l6 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 500 100 0 0 {name=R3 W=0.69 L=70 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 500 70 0 0 {name=l7 lab=N2}
C {lab_pin.sym} 500 130 0 0 {name=l8 lab=THP}
C {lab_pin.sym} 480 100 0 0 {name=l9 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 700 100 0 0 {name=R4 W=0.69 L=70 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 700 70 0 0 {name=l10 lab=THP}
C {lab_pin.sym} 700 130 0 0 {name=l11 lab=N4}
C {lab_pin.sym} 680 100 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 900 100 0 0 {name=R5 W=0.69 L=70 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 70 0 0 {name=l13 lab=N4}
C {lab_pin.sym} 900 130 0 0 {name=l14 lab=THN}
C {lab_pin.sym} 880 100 0 0 {name=l15 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1100 100 0 0 {name=R6 W=0.69 L=70 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1100 70 0 0 {name=l16 lab=THN}
C {lab_pin.sym} 1100 130 0 0 {name=l17 lab=N6}
C {lab_pin.sym} 1080 100 0 0 {name=l18 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1300 100 0 0 {name=R7 W=0.69 L=70 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1300 70 0 0 {name=l19 lab=N6}
C {lab_pin.sym} 1300 130 0 0 {name=l20 lab=N7}
C {lab_pin.sym} 1280 100 0 0 {name=l21 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 100 0 0 {name=R8 W=0.69 L=70 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 70 0 0 {name=l22 lab=N7}
C {lab_pin.sym} 1500 130 0 0 {name=l23 lab=NLOW}
C {lab_pin.sym} 1480 100 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1700 100 0 0 {name=MSW W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 70 0 0 {name=l25 lab=NLOW}
C {lab_pin.sym} 1680 100 0 0 {name=l26 lab=PDB}
C {lab_pin.sym} 1720 130 0 0 {name=l27 lab=VREFN}
C {lab_pin.sym} 1720 100 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 400 0 0 {name=CP W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 100 370 0 0 {name=l29 lab=THP}
C {lab_pin.sym} 100 430 0 0 {name=l30 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 400 0 0 {name=CN W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 300 370 0 0 {name=l31 lab=THN}
C {lab_pin.sym} 300 430 0 0 {name=l32 lab=VSS}
C {capa.sym} 500 400 0 0 {name=Cw1 value=5f lvs_ignore=open}
C {lab_pin.sym} 500 370 0 0 {name=l33 lab=THP}
C {lab_pin.sym} 500 430 0 0 {name=l34 lab=VSS}
C {capa.sym} 650 400 0 0 {name=Cw2 value=5f lvs_ignore=open}
C {lab_pin.sym} 650 370 0 0 {name=l35 lab=THN}
C {lab_pin.sym} 650 430 0 0 {name=l36 lab=VSS}
C {capa.sym} 800 400 0 0 {name=Cw3 value=3f lvs_ignore=open}
C {lab_pin.sym} 800 370 0 0 {name=l37 lab=NLOW}
C {lab_pin.sym} 800 430 0 0 {name=l38 lab=VSS}
