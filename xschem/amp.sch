v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
amp.sch   MDAC amplifier with its common-mode feedback
============================================================} -600 -260 0 0 0.4 0.4 {}
C {ipin.sym} -600 0 0 0 {name=p1 lab=INP}
C {ipin.sym} -600 40 0 0 {name=p2 lab=INN}
C {opin.sym} -600 80 0 0 {name=p3 lab=OUTP}
C {opin.sym} -600 120 0 0 {name=p4 lab=OUTN}
C {ipin.sym} -600 160 0 0 {name=p5 lab=SENP}
C {ipin.sym} -600 200 0 0 {name=p6 lab=SENN}
C {ipin.sym} -600 240 0 0 {name=p7 lab=VCMI}
C {ipin.sym} -600 280 0 0 {name=p8 lab=VCM}
C {ipin.sym} -600 320 0 0 {name=p9 lab=PHR}
C {ipin.sym} -600 360 0 0 {name=p10 lab=PHRB}
C {ipin.sym} -600 400 0 0 {name=p11 lab=PHA}
C {ipin.sym} -600 440 0 0 {name=p12 lab=PHAB}
C {ipin.sym} -600 480 0 0 {name=p13 lab=PCR}
C {ipin.sym} -600 520 0 0 {name=p14 lab=PCRB}
C {ipin.sym} -600 560 0 0 {name=p15 lab=PD}
C {ipin.sym} -600 600 0 0 {name=p16 lab=PDB}
C {iopin.sym} -600 640 0 0 {name=p17 lab=IBOTA}
C {iopin.sym} -600 680 0 0 {name=p18 lab=VDD}
C {iopin.sym} -600 720 0 0 {name=p19 lab=VSS}
T {amplifier core and common-mode feedback, CMS named here for the testbenches; the CMFB refreshes in PCR and PHA every period, also while PHR holds the core in reset} -100 150 0 0 0.3 0.3 {}
T {SENP and SENN are the CMFB sense inputs, joined to OUTP and OUTN one level up, so that a testbench can break both loops at the outputs of this cell} -100 190 0 0 0.3 0.3 {}
C {ota.sym} 300 260 0 0 {name=xota}
C {lab_pin.sym} 200 260 0 0 {name=l1 lab=INP}
C {lab_pin.sym} 200 280 0 0 {name=l2 lab=INN}
C {lab_pin.sym} 200 300 0 0 {name=l3 lab=OUTP}
C {lab_pin.sym} 200 320 0 0 {name=l4 lab=OUTN}
C {lab_pin.sym} 200 340 0 0 {name=l5 lab=O1P}
C {lab_pin.sym} 200 360 0 0 {name=l6 lab=O1N}
C {lab_pin.sym} 200 380 0 0 {name=l7 lab=XP}
C {lab_pin.sym} 200 400 0 0 {name=l8 lab=XN}
C {lab_pin.sym} 200 420 0 0 {name=l9 lab=CMC}
C {lab_pin.sym} 200 440 0 0 {name=l10 lab=VCMI}
C {lab_pin.sym} 200 460 0 0 {name=l11 lab=PHR}
C {lab_pin.sym} 200 480 0 0 {name=l12 lab=PHRB}
C {lab_pin.sym} 200 500 0 0 {name=l13 lab=PD}
C {lab_pin.sym} 200 520 0 0 {name=l14 lab=PDB}
C {lab_pin.sym} 200 540 0 0 {name=l15 lab=IBOTA}
C {lab_pin.sym} 200 560 0 0 {name=l16 lab=VBP}
C {lab_pin.sym} 200 580 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 200 600 0 0 {name=l18 lab=VSS}
C {cmfb.sym} 1140 260 0 0 {name=xcmfb}
C {lab_pin.sym} 1040 260 0 0 {name=l19 lab=SENP}
C {lab_pin.sym} 1040 280 0 0 {name=l20 lab=SENN}
C {lab_pin.sym} 1040 300 0 0 {name=l21 lab=CMS}
C {lab_pin.sym} 1040 320 0 0 {name=l22 lab=CMC}
C {lab_pin.sym} 1040 340 0 0 {name=l23 lab=VCM}
C {lab_pin.sym} 1040 360 0 0 {name=l24 lab=VCMI}
C {lab_pin.sym} 1040 380 0 0 {name=l25 lab=PCR}
C {lab_pin.sym} 1040 400 0 0 {name=l26 lab=PCRB}
C {lab_pin.sym} 1040 420 0 0 {name=l27 lab=PHA}
C {lab_pin.sym} 1040 440 0 0 {name=l28 lab=PHAB}
C {lab_pin.sym} 1040 460 0 0 {name=l29 lab=PD}
C {lab_pin.sym} 1040 480 0 0 {name=l30 lab=PDB}
C {lab_pin.sym} 1040 500 0 0 {name=l31 lab=VBP}
C {lab_pin.sym} 1040 520 0 0 {name=l32 lab=VDD}
C {lab_pin.sym} 1040 540 0 0 {name=l33 lab=VSS}
