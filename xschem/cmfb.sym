v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {========================================
cmfb.sym   common-mode feedback
========================================} -100 -80 0 0 0.2 0.2 {}
L 4 -80 -20 80 -20 {}
L 4 -80 300 80 300 {}
L 4 -80 -20 -80 300 {}
L 4 80 -20 80 300 {}
T {@symname} 0 -40 0 0 0.3 0.3 {}
T {@name} 0 305 0 0 0.3 0.3 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=OUTP dir=in}
L 4 -100 0 -80 0 {}
T {OUTP} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=OUTN dir=in}
L 4 -100 20 -80 20 {}
T {OUTN} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=CMS dir=inout}
L 4 -100 40 -80 40 {}
T {CMS} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=CMC dir=out}
L 4 -100 60 -80 60 {}
T {CMC} -75 54 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=VCM dir=in}
L 4 -100 80 -80 80 {}
T {VCM} -75 74 0 0 0.2 0.2 {}
B 5 -102.5 97.5 -97.5 102.5 {name=VCMI dir=in}
L 4 -100 100 -80 100 {}
T {VCMI} -75 94 0 0 0.2 0.2 {}
B 5 -102.5 117.5 -97.5 122.5 {name=PHR dir=in}
L 4 -100 120 -80 120 {}
T {PHR} -75 114 0 0 0.2 0.2 {}
B 5 -102.5 137.5 -97.5 142.5 {name=PHRB dir=in}
L 4 -100 140 -80 140 {}
T {PHRB} -75 134 0 0 0.2 0.2 {}
B 5 -102.5 157.5 -97.5 162.5 {name=PHA dir=in}
L 4 -100 160 -80 160 {}
T {PHA} -75 154 0 0 0.2 0.2 {}
B 5 -102.5 177.5 -97.5 182.5 {name=PHAB dir=in}
L 4 -100 180 -80 180 {}
T {PHAB} -75 174 0 0 0.2 0.2 {}
B 5 -102.5 197.5 -97.5 202.5 {name=PD dir=in}
L 4 -100 200 -80 200 {}
T {PD} -75 194 0 0 0.2 0.2 {}
B 5 -102.5 217.5 -97.5 222.5 {name=PDB dir=in}
L 4 -100 220 -80 220 {}
T {PDB} -75 214 0 0 0.2 0.2 {}
B 5 -102.5 237.5 -97.5 242.5 {name=VBP dir=in}
L 4 -100 240 -80 240 {}
T {VBP} -75 234 0 0 0.2 0.2 {}
B 5 -102.5 257.5 -97.5 262.5 {name=VDD dir=inout}
L 4 -100 260 -80 260 {}
T {VDD} -75 254 0 0 0.2 0.2 {}
B 5 -102.5 277.5 -97.5 282.5 {name=VSS dir=inout}
L 4 -100 280 -80 280 {}
T {VSS} -75 274 0 0 0.2 0.2 {}
