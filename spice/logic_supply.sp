* ==============================================================================
* logic_supply.sp          switched supply and reset hold of the sequencer
* ==============================================================================

* ------------------------------------------------------------------------------
* Header and bleeder
* ------------------------------------------------------------------------------

.subckt logic_header PDH VDDL VDD VSS

* L = 0.5 um takes the off current at ff_hot from 37 nA at minimum length to
* 0.17 nA, the floor that 0.35 um already nears, with margin for the length's
* spread; a longer channel would only add resistance. W = 400 um (15.3
* kOhm.um at ss_cold, so about 38 Ohm) with the decoupling below keeps the
* rail within 20 mV of VDD at SCLK edges at ss_cold, the step from the
* corner's 1.62 V to the 1.60 V of the flow's slow Liberty.
xheader VDDL PDH VDD VDD sky130_fd_pr__pfet_01v8_hvt W=400 L=0.5 nf=40
+       ad=58 as=60.9 pd=411.6 ps=432.18

* The bleeder empties the rail in power-down, so every wake-up starts from
* 0 V and the release delay is the same in every deck.
xbleed  VDDL PDH VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends logic_header

* ------------------------------------------------------------------------------
* Supply block
* ------------------------------------------------------------------------------

.subckt logic_supply PD VDDL HOLD HOLDN VDD VSS

* one buffer turns the header off and the bleeder on, 1.7 pF of header gate
xgate   PD VSS VSS VDD VDD PDH sky130_fd_sc_hd__buf_4
xswitch PDH VDDL VDD VSS logic_header

* The decoupling carries the charge of an SCLK edge, which the header alone
* lets droop by 39 mV at ss_cold. 6 pF of MIM (4 x 27.5 x 27.5 um) halves
* that and adds 1.6 ns to the release.
xdecap1 VDDL VSS sky130_fd_pr__cap_mim_m3_1 W=27.5 L=27.5 MF=1
xdecap2 VDDL VSS sky130_fd_pr__cap_mim_m3_1 W=27.5 L=27.5 MF=1
xdecap3 VDDL VSS sky130_fd_pr__cap_mim_m3_1 W=27.5 L=27.5 MF=1
xdecap4 VDDL VSS sky130_fd_pr__cap_mim_m3_1 W=27.5 L=27.5 MF=1

* An lvt PMOS that turns off only within |Vtp| of VDD, against a long weak
* NMOS, trips at 64, 75 and 86% of VDD at ss_cold, tt and ff_hot.
xsensep LOW VDDL VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1
+       ad=0.58 as=0.58 pd=4.58 ps=4.58
xsensen LOW VDDL VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 nf=1
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* HOLD rises with PD and falls only once the rail has passed the trip. The
* cells are among those of clockgen, because a command bench's netlist
* carries only the kit cells of its listed blocks.
xholdn  PD LOW VSS VSS VDD VDD HOLDN sky130_fd_sc_hd__nor2_1
xhold   HOLDN VSS VSS VDD VDD HOLD sky130_fd_sc_hd__inv_2

.ends logic_supply
