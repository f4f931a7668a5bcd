* ==============================================================================
* macro.sp                 the whole macro with its supply, references, clock
* ==============================================================================

* Included by the convert, pd, wake, flip and residue decks, which add PD, the
* inputs and the parameter period. tclk, the first CLK rise, is set here for
* the decks that time their reads from it.

.include ../build/kit/models.spice
.include ../build/kit/cells.spice
.include ../build/xschem/amp.spice
.include ../build/xschem/capset.spice
.include ../build/xschem/comparator.spice
.include ../build/xschem/ladder.spice
.include ../build/xschem/clockgen.spice
.include ../build/xschem/bias.spice
.include ../spice/adc_core.sp
.include ../spice/sequencer_cosim.sp

* ------------------------------------------------------------------------------
* Supply, references and clock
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

* CLK rises first at tclk
.param tclk = 0.5u
vclk  clks 0 pulse(0 {vdd} {tclk} 2n 2n {period/2-2n} {period})
rclk  clks clk 100

* ------------------------------------------------------------------------------
* Macro
* ------------------------------------------------------------------------------

xcore vinp vinn vrefp vrefn vcm clk pd
+     sclk dh dl run trka smpa ampa dpa dza dma smpb ampb dpb dzb dmb selx selxb
+     vdd 0 adc_core

xlogic sclk pd dh dl
+      run trka smpa ampa dpa dza dma smpb ampb dpb dzb dmb selx selxb
+      d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 valid rawh rawl rawv vdd 0 sequencer_cosim
