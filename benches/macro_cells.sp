* ==============================================================================
* macro_cells.sp           the whole macro with the sequencer as kit cells
* ==============================================================================

* Included by the pd deck, which adds PD, the inputs and the parameter period.

.include macro_blocks.sp
.include macro_supply.sp
.include ../spice/sequencer_cells.sp

xlogic sclk pd dh dl
+      run trka smpa ampa dpa dza dma smpb ampb dpb dzb dmb selx selxb
+      d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 valid rawh rawl rawv vdd 0 sequencer_cells

* The kit cells on the empty switched rail leave the operating point to gmin
* stepping, which drops the comparators' nodeset, and a latch left balanced
* drew 111 uA at ff_hot until the first CLK edge. Their decisions are held at
* the nodeset's level through the operating point only.
.ic v(dh)=0 v(dl)=0
