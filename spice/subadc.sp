* ==============================================================================
* subadc.sp                1.5-bit sub-ADC: two comparators and a ladder
* ==============================================================================

.subckt subadc OUTP OUTN VINP VINN VREFP VREFN SELX SELXB STRB DH DL PD PDB VDD VSS

* thresholds at plus and minus Vref/4
xladder VREFP VREFN THP THN PD PDB VSS ladder
xhigh   OUTP OUTN VINP VINN SELX SELXB THP THN STRB DH DHB VDD VSS comparator
xlow    OUTP OUTN VINP VINN SELX SELXB THN THP STRB DL DLB VDD VSS comparator

.ends subadc
