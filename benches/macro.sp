* ==============================================================================
* macro.sp                 the whole macro with the sequencer in d_cosim
* ==============================================================================

* Included by the convert, wake, flip and residue decks, which add PD, the
* inputs and the parameter period.

.include macro_blocks.sp
.include macro_supply.sp
.include ../spice/sequencer_cosim.sp

xlogic sclk pd dh dl
+      run trka smpa ampa dpa dza dma smpb ampb dpb dzb dmb selx selxb
+      d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 valid rawh rawl rawv vdd 0 sequencer_cosim
