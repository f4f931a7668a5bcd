* amp_flat.spice  flat amplifier in the form of a Magic extraction: fingers
* split, devices renumbered, sources and drains swapped, a dummy, MIM units
* of either orientation and plain wiring capacitors
.subckt amp INP INN OUTP OUTN SENP SENN VCMI PHR IBOTA VDD VSS
X0 tail INP xn tail sky130_fd_pr__pfet_01v8_lvt ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=1
X1 xn INP tail tail sky130_fd_pr__pfet_01v8_lvt ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=1
X2 xp INN tail tail sky130_fd_pr__pfet_01v8_lvt ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=1
X3 tail INN xp tail sky130_fd_pr__pfet_01v8_lvt ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=1
X4 tail tail tail tail sky130_fd_pr__pfet_01v8_lvt ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=1
X5 VDD vbp tail VDD sky130_fd_pr__pfet_01v8
+ ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=2.5
X6 tail vbp VDD VDD sky130_fd_pr__pfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=2.5
X7 xn OUTN sky130_fd_pr__cap_mim_m3_1 l=13.5 w=13.5
X8 OUTN xn sky130_fd_pr__cap_mim_m3_1 l=13.5 w=13.5
X9 xp OUTP sky130_fd_pr__cap_mim_m3_1 l=13.5 w=13.5
X10 OUTP xp sky130_fd_pr__cap_mim_m3_1 l=13.5 w=13.5
X11 OUTN vbp VDD VDD sky130_fd_pr__pfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=2.5
X12 VDD vbp OUTP VDD sky130_fd_pr__pfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=2.5
X13 OUTP o1p VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=1.16 ps=8.58 w=4 l=0.5
X14 OUTN o1n VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=1.16 ps=8.58 w=4 l=0.5
X15 OUTN PHR OUTP VDD sky130_fd_pr__pfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.35
X16 xn IBOTA VSS VSS sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=0.58 ps=4.29 w=4 l=2.5
X17 INP PHR VCMI VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
Cw0 xn OUTN 7.5e-14
Cw1 OUTP xp 7.4e-14
Cw2 OUTP VSS 3e-14
Cw3 OUTP OUTN 7e-15
Cw4 OUTP SENP 1.4e-14
Cw5 VSS OUTN 2.9e-14
Cw6 OUTN SENN 14f
.ends amp
