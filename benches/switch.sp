switch
* ==============================================================================
* switch.sp      lvt transmission-gate on-resistance over 0.4 to 1.4 V
* ==============================================================================

* ------------------------------------------------------------------------------
* Include
* ------------------------------------------------------------------------------
.include ../build/kit/models.spice

* ------------------------------------------------------------------------------
* Options
* ------------------------------------------------------------------------------
.option reltol=1e-5

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------
.param vdd   = 1.8
.param vdrop = 10m

* ------------------------------------------------------------------------------
* Force
* ------------------------------------------------------------------------------
* The multiplexer gate sits inside the comparator with no port on its far
* side, so it is rebuilt here from the same kit devices and sizes. Each gate
* passes a 10 mV drop across itself, and the resistance is taken from the
* voltage at its own terminals.

VSUP vdd 0 {vdd}
VGN  gns 0 {vdd}
RGN  gns gn 1k
RGP  0 gp 1k

VIN  ins 0 0.9
EOUT outs0 0 ins 0 1
VOFF outs0 outs {vdrop}

RMA ins  ma  100
RMB outs mb  100
RWA ins  wa  100
RWB outs wb  100

* ------------------------------------------------------------------------------
* DUT
* ------------------------------------------------------------------------------
* multiplexer gate
XMUXN ma gn mb 0   sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMUXP ma gp mb vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* capacitor-set gate
XSETN wa gn wb 0   sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSETP wa gp wb vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ------------------------------------------------------------------------------
* Measures
* ------------------------------------------------------------------------------
* Currents come from the drop across the 100 Ohm feeds, and the
* resistances are vector expressions over the sweep in the control block.

* ------------------------------------------------------------------------------
* Probe
* ------------------------------------------------------------------------------
.save v(ins) v(ma) v(mb) v(wa) v(wb)

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------
.control
set num_threads=1
dc vin 0.4 1.4 0.05

let vin = v(ma)
let ron_mux_kohm = 100*(v(ma) - v(mb))/(v(ins) - v(ma))/1e3
let ron_set_kohm  = 100*(v(wa) - v(wb))/(v(ins) - v(wa))/1e3
print vin ron_mux_kohm ron_set_kohm

let ron_max_kohm    = vecmax(ron_mux_kohm)
let ron_max_set_kohm = vecmax(ron_set_kohm)
print ron_max_kohm
print ron_max_set_kohm
.endc

.end
