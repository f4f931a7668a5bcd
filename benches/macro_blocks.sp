* ==============================================================================
* macro_blocks.sp          the macro's analog core and its block netlists
* ==============================================================================

.include ../build/kit/models.spice
.include ../build/kit/cells.spice
.include ../build/xschem/amp.spice
.include ../build/xschem/capset.spice
.include ../build/xschem/comparator.spice
.include ../build/xschem/ladder.spice
.include ../build/xschem/clockgen.spice
.include ../build/xschem/bias.spice
.include ../spice/adc_core.sp

xcore vinp vinn vrefp vrefn vcm clk pd
+     sclk dh dl run trka smpa ampa dpa dza dma smpb ampb dpb dzb dmb selx selxb
+     vdd 0 adc_core
