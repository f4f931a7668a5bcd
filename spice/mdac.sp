* ==============================================================================
* mdac.sp                  amplifier with its two capacitor sets
* ==============================================================================

.subckt mdac VINP VINN OUTP OUTN VREFP VREFN VCM
+ TRKA SMPA AMPA DPA DZA DMA SMPB AMPB DPB DZB DMB
+ PA PAE PR PHR PHRB PHA PHAB PCR PCRB PD PDB IBOTA VDD VSS

* amplifier, inputs reset to VCMI = VREFN, CMFB sensing its own outputs
xamp  AINP AINN OUTP OUTN OUTP OUTN VREFN VCM PHR PHRB PHA PHAB PCR PCRB PD PDB IBOTA VDD VSS amp

* set A tracks the input pins; set B never does, so its input side sits at VCM
xseta VINP VINN AINP AINN OUTP OUTN VREFN VREFP VREFN VCM
+     TRKA SMPA AMPA DPA DZA DMA PA PAE PR VDD VSS capset
xsetb VCM  VCM  AINP AINN OUTP OUTN VREFN VREFP VREFN VCM
+     VSS  SMPB AMPB DPB DZB DMB PA PAE PR VDD VSS capset

.ends mdac
