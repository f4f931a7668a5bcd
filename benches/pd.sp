pd: whole macro held in power-down with the clock running
* ==============================================================================
* pd.sp                    supply current of the macro in power-down
* ==============================================================================

* ------------------------------------------------------------------------------
* Include
* ------------------------------------------------------------------------------

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../build/xschem/amp.spice
.include ../build/xschem/capset.spice
.include ../build/xschem/comparator.spice
.include ../build/xschem/ladder.spice
.include ../build/xschem/clockgen.spice
.include ../build/xschem/bias.spice
.include ../spice/adc_core.sp
.include ../spice/sequencer_cosim.sp

* ------------------------------------------------------------------------------
* Options
* ------------------------------------------------------------------------------

* The default charge tolerance of 10 fC lets the step control pass over a flip
* of a comparator latch, whose nodes hold a few fC, so a held decision changed
* in mid-period. At 0.1 fC every latch node stays under the error check.
.option reltol=1e-3 abstol=1e-13 vntol=1e-6 chgtol=1e-16

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------

.param vdd    = 1.8
.param period = 3.33333u

* ------------------------------------------------------------------------------
* Force
* ------------------------------------------------------------------------------

vdd   vdd   0 {vdd}
vrefp refp  0 1.3
vrefn refn  0 0.5
vcm   cms   0 0.9
rrefp refp  vrefp 10
rrefn refn  vrefn 10
rcm   cms   vcm   10
crefp vrefp 0 100p
crefn vrefn 0 100p
ccm   vcm   0 100p

vclk  clks 0 pulse(0 {vdd} 0.5u 2n 2n {period/2-2n} {period})
rclk  clks clk 100
vpd   pds  0 {vdd}
rpd   pds  pd 1k

* a large held input, so an input path left on would show
vinp  inps 0 1.25
vinn  inns 0 0.55
rinp  inps vinp 1k
rinn  inns vinn 1k

* ------------------------------------------------------------------------------
* DUT
* ------------------------------------------------------------------------------

xcore vinp vinn vrefp vrefn vcm clk pd
+     sclk dh dl run trka smpa ampa dpa dza dma smpb ampb dpb dzb dmb selx selxb
+     vdd 0 adc_core

xlogic sclk pd dh dl
+      run trka smpa ampa dpa dza dma smpb ampb dpb dzb dmb selx selxb
+      d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 valid rawh rawl rawv vdd 0 sequencer_cosim

* ------------------------------------------------------------------------------
* Probe
* ------------------------------------------------------------------------------

.save v(vdd) i(vdd)

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------

* Idle current comes from a transient over whole clock periods, because a
* failed operating point would silently fall back to a transient one.
.control
set num_threads=1
tran 100n 20.5u
meas tran idd_avg avg i(vdd) from=0.5u to=20.5u
let idd_ua = -idd_avg*1e6
echo "idd_ua = $&idd_ua"
.endc

.end
