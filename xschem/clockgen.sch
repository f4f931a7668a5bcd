v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==========================================================
clockgen.sch   non-overlapping phases, strobe and sequencer clock
==========================================================} 0 -260 0 0 0.4 0.4 {}
T {CLK is gated by PD so the delay line draws nothing in power-down} 0 -110 0 0 0.3 0.3 {}
T {RC taps: D1 about 10 ns, D2 about 40 ns, D3 about 60 ns after CLKG} 0 -80 0 0 0.3 0.3 {}
T {PA and PAE rise 40 ns after CLK falls; PAE falls at once on CLK rise, STRB 10 ns later, PA at 40 ns, PR at 60 ns} 0 -50 0 0 0.3 0.3 {}
T {SCLK rises 10 ns after CLK falls, inside the gap between PR and PA, so role levels never change under a phase} 0 -20 0 0 0.3 0.3 {}
C {ipin.sym} 0 40 0 0 {name=p1 lab=CLK}
C {ipin.sym} 0 80 0 0 {name=p2 lab=PD}
C {ipin.sym} 0 120 0 0 {name=p3 lab=RUN}
C {opin.sym} 0 160 0 0 {name=p4 lab=SCLK}
C {opin.sym} 0 200 0 0 {name=p5 lab=PA}
C {opin.sym} 0 240 0 0 {name=p6 lab=PAE}
C {opin.sym} 0 280 0 0 {name=p7 lab=PR}
C {opin.sym} 0 320 0 0 {name=p8 lab=STRB}
C {opin.sym} 0 360 0 0 {name=p9 lab=PHR}
C {opin.sym} 0 400 0 0 {name=p10 lab=PHRB}
C {opin.sym} 0 440 0 0 {name=p11 lab=PHA}
C {opin.sym} 0 480 0 0 {name=p12 lab=PHAB}
C {opin.sym} 0 500 0 0 {name=p17 lab=PCR}
C {opin.sym} 0 510 0 0 {name=p18 lab=PCRB}
C {opin.sym} 0 520 0 0 {name=p13 lab=PDO}
C {opin.sym} 0 560 0 0 {name=p14 lab=PDB}
C {iopin.sym} 0 600 0 0 {name=p15 lab=VDD}
C {iopin.sym} 0 640 0 0 {name=p16 lab=VSS}
T {input gating} 160 100 0 0 0.3 0.3 {}
C {sky130_stdcells/inv_1.sym} 200 200 0 0 {name=x1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 160 200 0 0 {name=l1 lab=CLK}
C {lab_pin.sym} 240 200 0 0 {name=l2 lab=CLKB}
C {sky130_stdcells/nor2_1.sym} 600 200 0 0 {name=x2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 540 180 0 0 {name=l3 lab=CLKB}
C {lab_pin.sym} 540 220 0 0 {name=l4 lab=PDO}
C {lab_pin.sym} 660 200 0 0 {name=l5 lab=CLKG}
C {sky130_stdcells/buf_2.sym} 1000 200 0 0 {name=x3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 960 200 0 0 {name=l6 lab=PD}
C {lab_pin.sym} 1040 200 0 0 {name=l7 lab=PDO}
C {sky130_stdcells/inv_2.sym} 1400 200 0 0 {name=x4 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1360 200 0 0 {name=l8 lab=PD}
C {lab_pin.sym} 1440 200 0 0 {name=l9 lab=PDB}
T {delay 1: 102 k x 150 fF} 160 300 0 0 0.3 0.3 {}
C {sky130_stdcells/inv_1.sym} 200 400 0 0 {name=x5 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 160 400 0 0 {name=l10 lab=CLKG}
C {lab_pin.sym} 240 400 0 0 {name=l11 lab=N1}
C {sky130_fd_pr/res_high_po.sym} 400 400 0 0 {name=R1 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 370 0 0 {name=l12 lab=N1}
C {lab_pin.sym} 400 430 0 0 {name=l13 lab=N1R}
C {lab_pin.sym} 380 400 0 0 {name=l14 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 400 0 0 {name=C1 model=cap_mim_m3_1 W=8.6 L=8.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 500 370 0 0 {name=l15 lab=N1R}
C {lab_pin.sym} 500 430 0 0 {name=l16 lab=VSS}
C {sky130_stdcells/inv_1.sym} 700 400 0 0 {name=x6 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 660 400 0 0 {name=l17 lab=N1R}
C {lab_pin.sym} 740 400 0 0 {name=l18 lab=D1}
C {sky130_stdcells/inv_1.sym} 1000 400 0 0 {name=x7 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 960 400 0 0 {name=l19 lab=D1}
C {lab_pin.sym} 1040 400 0 0 {name=l20 lab=D1B}
T {delay 2: 204 k x 204 fF} 160 500 0 0 0.3 0.3 {}
C {sky130_stdcells/inv_1.sym} 200 600 0 0 {name=x8 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 160 600 0 0 {name=l21 lab=D1}
C {lab_pin.sym} 240 600 0 0 {name=l22 lab=N2}
C {sky130_fd_pr/res_high_po.sym} 400 600 0 0 {name=R2 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 570 0 0 {name=l23 lab=N2}
C {lab_pin.sym} 400 630 0 0 {name=l24 lab=N2R}
C {lab_pin.sym} 380 600 0 0 {name=l25 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 600 0 0 {name=C2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 500 570 0 0 {name=l26 lab=N2R}
C {lab_pin.sym} 500 630 0 0 {name=l27 lab=VSS}
C {sky130_stdcells/inv_1.sym} 700 600 0 0 {name=x9 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 660 600 0 0 {name=l28 lab=N2R}
C {lab_pin.sym} 740 600 0 0 {name=l29 lab=D2}
T {delay 3: 153 k x 204 fF} 160 700 0 0 0.3 0.3 {}
C {sky130_stdcells/inv_1.sym} 200 800 0 0 {name=x10 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 160 800 0 0 {name=l30 lab=D2}
C {lab_pin.sym} 240 800 0 0 {name=l31 lab=N3}
C {sky130_fd_pr/res_high_po.sym} 400 800 0 0 {name=R3 W=0.35 L=150 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 770 0 0 {name=l32 lab=N3}
C {lab_pin.sym} 400 830 0 0 {name=l33 lab=N3R}
C {lab_pin.sym} 380 800 0 0 {name=l34 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 800 0 0 {name=C3 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 500 770 0 0 {name=l35 lab=N3R}
C {lab_pin.sym} 500 830 0 0 {name=l36 lab=VSS}
C {sky130_stdcells/inv_1.sym} 700 800 0 0 {name=x11 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 660 800 0 0 {name=l37 lab=N3R}
C {lab_pin.sym} 740 800 0 0 {name=l38 lab=D3}
C {sky130_stdcells/inv_1.sym} 1000 800 0 0 {name=x12 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 960 800 0 0 {name=l39 lab=D3}
C {lab_pin.sym} 1040 800 0 0 {name=l40 lab=D3B}
T {phases for the capacitor sets} 160 900 0 0 0.3 0.3 {}
C {sky130_stdcells/nor2_1.sym} 200 1000 0 0 {name=x13 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 140 980 0 0 {name=l41 lab=D2}
C {lab_pin.sym} 140 1020 0 0 {name=l42 lab=PDO}
C {lab_pin.sym} 260 1000 0 0 {name=l43 lab=PAI}
C {sky130_stdcells/buf_4.sym} 500 1000 0 0 {name=x14 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 460 1000 0 0 {name=l44 lab=PAI}
C {lab_pin.sym} 540 1000 0 0 {name=l45 lab=PA}
C {sky130_stdcells/nor3_1.sym} 800 1000 0 0 {name=x15 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 740 960 0 0 {name=l46 lab=D2}
C {lab_pin.sym} 740 1000 0 0 {name=l47 lab=CLKG}
C {lab_pin.sym} 740 1040 0 0 {name=l48 lab=PDO}
C {lab_pin.sym} 860 1000 0 0 {name=l49 lab=PAEI}
C {sky130_stdcells/buf_4.sym} 1100 1000 0 0 {name=x16 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1060 1000 0 0 {name=l50 lab=PAEI}
C {lab_pin.sym} 1140 1000 0 0 {name=l51 lab=PAE}
C {sky130_stdcells/and2_1.sym} 200 1200 0 0 {name=x17 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 140 1180 0 0 {name=l52 lab=CLKG}
C {lab_pin.sym} 140 1220 0 0 {name=l53 lab=D3}
C {lab_pin.sym} 260 1200 0 0 {name=l54 lab=PRI}
C {sky130_stdcells/buf_4.sym} 500 1200 0 0 {name=x18 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 460 1200 0 0 {name=l55 lab=PRI}
C {lab_pin.sym} 540 1200 0 0 {name=l56 lab=PR}
T {comparator strobe and sequencer clock} 660 1100 0 0 0.3 0.3 {}
C {sky130_stdcells/and2_1.sym} 800 1200 0 0 {name=x19 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 740 1180 0 0 {name=l57 lab=D1}
C {lab_pin.sym} 740 1220 0 0 {name=l58 lab=D3B}
C {lab_pin.sym} 860 1200 0 0 {name=l59 lab=STRBI}
C {sky130_stdcells/buf_4.sym} 1100 1200 0 0 {name=x20 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1060 1200 0 0 {name=l60 lab=STRBI}
C {lab_pin.sym} 1140 1200 0 0 {name=l61 lab=STRB}
C {sky130_stdcells/buf_2.sym} 1400 1200 0 0 {name=x21 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1360 1200 0 0 {name=l62 lab=D1B}
C {lab_pin.sym} 1440 1200 0 0 {name=l63 lab=SCLK}
T {amplifier phases: held in reset while RUN is low} 160 1300 0 0 0.3 0.3 {}
T {The CMFB phases PHA and PCR are never gated by RUN, so the common-mode loop refreshes every period, also through the wake count} 160 1700 0 0 0.3 0.3 {}
C {sky130_stdcells/buf_2.sym} 200 1800 0 0 {name=x30 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 160 1800 0 0 {name=l98 lab=PRI}
C {lab_pin.sym} 240 1800 0 0 {name=l99 lab=PCR}
C {sky130_stdcells/inv_2.sym} 500 1800 0 0 {name=x31 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 460 1800 0 0 {name=l100 lab=PRI}
C {lab_pin.sym} 540 1800 0 0 {name=l101 lab=PCRB}
C {sky130_stdcells/inv_1.sym} 200 1400 0 0 {name=x22 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 160 1400 0 0 {name=l64 lab=PRI}
C {lab_pin.sym} 240 1400 0 0 {name=l65 lab=PRIB}
C {sky130_stdcells/nand2_1.sym} 500 1400 0 0 {name=x23 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 440 1380 0 0 {name=l66 lab=PRIB}
C {lab_pin.sym} 440 1420 0 0 {name=l67 lab=RUN}
C {lab_pin.sym} 560 1400 0 0 {name=l68 lab=PHRI}
C {sky130_stdcells/buf_2.sym} 800 1400 0 0 {name=x24 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 760 1400 0 0 {name=l69 lab=PHRI}
C {lab_pin.sym} 840 1400 0 0 {name=l70 lab=PHR}
C {sky130_stdcells/inv_2.sym} 1100 1400 0 0 {name=x25 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1060 1400 0 0 {name=l71 lab=PHRI}
C {lab_pin.sym} 1140 1400 0 0 {name=l72 lab=PHRB}
C {sky130_stdcells/inv_1.sym} 200 1600 0 0 {name=x26 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 160 1600 0 0 {name=l73 lab=PAI}
C {lab_pin.sym} 240 1600 0 0 {name=l75 lab=PHAI}
C {sky130_stdcells/inv_2.sym} 500 1600 0 0 {name=x27 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 460 1600 0 0 {name=l76 lab=PHAI}
C {lab_pin.sym} 540 1600 0 0 {name=l77 lab=PHA}
C {sky130_stdcells/buf_2.sym} 800 1600 0 0 {name=x28 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 760 1600 0 0 {name=l78 lab=PHAI}
C {lab_pin.sym} 840 1600 0 0 {name=l79 lab=PHAB}
T {wire loads} 1300 300 0 0 0.3 0.3 {}
C {capa.sym} 1400 400 0 0 {name=Cw1 value=10f lvs_ignore=open}
C {lab_pin.sym} 1400 370 0 0 {name=l80 lab=PA}
C {lab_pin.sym} 1400 430 0 0 {name=l81 lab=VSS}
C {capa.sym} 1500 400 0 0 {name=Cw2 value=10f lvs_ignore=open}
C {lab_pin.sym} 1500 370 0 0 {name=l82 lab=PAE}
C {lab_pin.sym} 1500 430 0 0 {name=l83 lab=VSS}
C {capa.sym} 1600 400 0 0 {name=Cw3 value=10f lvs_ignore=open}
C {lab_pin.sym} 1600 370 0 0 {name=l84 lab=PR}
C {lab_pin.sym} 1600 430 0 0 {name=l85 lab=VSS}
C {capa.sym} 1700 400 0 0 {name=Cw4 value=10f lvs_ignore=open}
C {lab_pin.sym} 1700 370 0 0 {name=l86 lab=STRB}
C {lab_pin.sym} 1700 430 0 0 {name=l87 lab=VSS}
C {capa.sym} 1400 600 0 0 {name=Cw5 value=5f lvs_ignore=open}
C {lab_pin.sym} 1400 570 0 0 {name=l88 lab=PHR}
C {lab_pin.sym} 1400 630 0 0 {name=l89 lab=VSS}
C {capa.sym} 1500 600 0 0 {name=Cw6 value=5f lvs_ignore=open}
C {lab_pin.sym} 1500 570 0 0 {name=l90 lab=PHRB}
C {lab_pin.sym} 1500 630 0 0 {name=l91 lab=VSS}
C {capa.sym} 1600 600 0 0 {name=Cw7 value=5f lvs_ignore=open}
C {lab_pin.sym} 1600 570 0 0 {name=l92 lab=PHA}
C {lab_pin.sym} 1600 630 0 0 {name=l93 lab=VSS}
C {capa.sym} 1700 600 0 0 {name=Cw8 value=5f lvs_ignore=open}
C {lab_pin.sym} 1700 570 0 0 {name=l94 lab=PHAB}
C {lab_pin.sym} 1700 630 0 0 {name=l95 lab=VSS}
