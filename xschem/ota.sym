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
ota.sym   amplifier core
========================================} -100 -80 0 0 0.2 0.2 {}
L 4 -80 -20 80 -20 {}
L 4 -80 360 80 360 {}
L 4 -80 -20 -80 360 {}
L 4 80 -20 80 360 {}
T {@symname} 0 -40 0 0 0.3 0.3 {}
T {@name} 0 365 0 0 0.3 0.3 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=INP dir=in}
L 4 -100 0 -80 0 {}
T {INP} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=INN dir=in}
L 4 -100 20 -80 20 {}
T {INN} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=OUTP dir=out}
L 4 -100 40 -80 40 {}
T {OUTP} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=OUTN dir=out}
L 4 -100 60 -80 60 {}
T {OUTN} -75 54 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=O1P dir=out}
L 4 -100 80 -80 80 {}
T {O1P} -75 74 0 0 0.2 0.2 {}
B 5 -102.5 97.5 -97.5 102.5 {name=O1N dir=out}
L 4 -100 100 -80 100 {}
T {O1N} -75 94 0 0 0.2 0.2 {}
B 5 -102.5 117.5 -97.5 122.5 {name=XP dir=out}
L 4 -100 120 -80 120 {}
T {XP} -75 114 0 0 0.2 0.2 {}
B 5 -102.5 137.5 -97.5 142.5 {name=XN dir=out}
L 4 -100 140 -80 140 {}
T {XN} -75 134 0 0 0.2 0.2 {}
B 5 -102.5 157.5 -97.5 162.5 {name=CMC dir=in}
L 4 -100 160 -80 160 {}
T {CMC} -75 154 0 0 0.2 0.2 {}
B 5 -102.5 177.5 -97.5 182.5 {name=VCMI dir=in}
L 4 -100 180 -80 180 {}
T {VCMI} -75 174 0 0 0.2 0.2 {}
B 5 -102.5 197.5 -97.5 202.5 {name=PHR dir=in}
L 4 -100 200 -80 200 {}
T {PHR} -75 194 0 0 0.2 0.2 {}
B 5 -102.5 217.5 -97.5 222.5 {name=PHRB dir=in}
L 4 -100 220 -80 220 {}
T {PHRB} -75 214 0 0 0.2 0.2 {}
B 5 -102.5 237.5 -97.5 242.5 {name=PD dir=in}
L 4 -100 240 -80 240 {}
T {PD} -75 234 0 0 0.2 0.2 {}
B 5 -102.5 257.5 -97.5 262.5 {name=PDB dir=in}
L 4 -100 260 -80 260 {}
T {PDB} -75 254 0 0 0.2 0.2 {}
B 5 -102.5 277.5 -97.5 282.5 {name=IBOTA dir=inout}
L 4 -100 280 -80 280 {}
T {IBOTA} -75 274 0 0 0.2 0.2 {}
B 5 -102.5 297.5 -97.5 302.5 {name=VBP dir=out}
L 4 -100 300 -80 300 {}
T {VBP} -75 294 0 0 0.2 0.2 {}
B 5 -102.5 317.5 -97.5 322.5 {name=VDD dir=inout}
L 4 -100 320 -80 320 {}
T {VDD} -75 314 0 0 0.2 0.2 {}
B 5 -102.5 337.5 -97.5 342.5 {name=VSS dir=inout}
L 4 -100 340 -80 340 {}
T {VSS} -75 334 0 0 0.2 0.2 {}
