* ==============================================================================
* adc_core.sp              analog core of the macro, logic outside
* ==============================================================================

.include mdac.sp
.include subadc.sp

.subckt adc_core VINP VINN VREFP VREFN VCM CLK PD
+ SCLK DH DL RUN TRKA SMPA AMPA DPA DZA DMA SMPB AMPB DPB DZB DMB SELX SELXB
+ VDD VSS

xclock CLK PD RUN SCLK PA PAE PR STRB PHR PHRB PHA PHAB PCR PCRB PDO PDB VDD VSS clockgen
xbias  PDO PDB IBOTA VDD VSS bias

xmdac  VINP VINN OUTP OUTN VREFP VREFN VCM
+      TRKA SMPA AMPA DPA DZA DMA SMPB AMPB DPB DZB DMB
+      PA PAE PR PHR PHRB PHA PHAB PCR PCRB PDO PDB IBOTA VDD VSS mdac

xsub   OUTP OUTN VINP VINN VREFP VREFN SELX SELXB STRB DH DL PDO PDB VDD VSS subadc

.ends adc_core
