* ==============================================================================
* sequencer_cells.sp       sequencer as kit cells behind the supply header
* ==============================================================================

* The gates are the stock flow's synthesis of the RTL, converted by make, and
* run from the switched rail VDDL. Every output leaves through an always-on
* kit gate on VDD that holds it at its reset level while HOLD is high. The
* gates on the levels into the analog core end in the inverter of buf_2, the
* output stage of the co-simulation.

.include logic_supply.sp
.include ../build/rtl/sequencer_gates.spice

.subckt sequencer_cells SCLK PD DH DL
+ RUN TRKA SMPA AMPA DPA DZA DMA SMPB AMPB DPB DZB DMB SELX SELXB
+ D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 VALID RAWH RAWL RAWV VDD VSS

xsupply PD VDDL HOLD HOLDN VDD VSS logic_supply

* enable of the held gates, buffered for its 27 loads
xholdb  HOLDN VSS VSS VDD VDD HOLDB sky130_fd_sc_hd__buf_4

xgates SCLK HOLD DH DL
+      run_i trka_i smpa_i ampa_i dpa_i dza_i dma_i smpb_i ampb_i dpb_i dzb_i dmb_i selx_i selxb_i
+      d9_i d8_i d7_i d6_i d5_i d4_i d3_i d2_i d1_i d0_i valid_i rawh_i rawl_i rawv_i VDDL VSS sequencer

* ------------------------------------------------------------------------------
* Levels into the analog core
* ------------------------------------------------------------------------------

xo1  run_i    HOLDB VSS VSS VDD VDD RUN   sky130_fd_sc_hd__and2_2
xo2  trka_i   HOLDB VSS VSS VDD VDD TRKA  sky130_fd_sc_hd__and2_2
xo3  smpa_i   HOLDB VSS VSS VDD VDD SMPA  sky130_fd_sc_hd__and2_2
xo4  ampa_i   HOLDB VSS VSS VDD VDD AMPA  sky130_fd_sc_hd__and2_2
xo5  dpa_i    HOLDB VSS VSS VDD VDD DPA   sky130_fd_sc_hd__and2_2
xo6  dza_i    HOLDB VSS VSS VDD VDD DZA   sky130_fd_sc_hd__and2_2
xo7  dma_i    HOLDB VSS VSS VDD VDD DMA   sky130_fd_sc_hd__and2_2
xo8  smpb_i   HOLDB VSS VSS VDD VDD SMPB  sky130_fd_sc_hd__and2_2
xo9  ampb_i   HOLDB VSS VSS VDD VDD AMPB  sky130_fd_sc_hd__and2_2
xo10 dpb_i    HOLDB VSS VSS VDD VDD DPB   sky130_fd_sc_hd__and2_2
xo11 dzb_i    HOLDB VSS VSS VDD VDD DZB   sky130_fd_sc_hd__and2_2
xo12 dmb_i    HOLDB VSS VSS VDD VDD DMB   sky130_fd_sc_hd__and2_2
xo13 selx_i   HOLDB VSS VSS VDD VDD SELX  sky130_fd_sc_hd__and2_2
xo14 selxb_i  HOLD  VSS VSS VDD VDD SELXB sky130_fd_sc_hd__or2_2

* ------------------------------------------------------------------------------
* Code and raw decisions
* ------------------------------------------------------------------------------

xc1  d9_i     HOLDB VSS VSS VDD VDD D9    sky130_fd_sc_hd__and2_1
xc2  d8_i     HOLDB VSS VSS VDD VDD D8    sky130_fd_sc_hd__and2_1
xc3  d7_i     HOLDB VSS VSS VDD VDD D7    sky130_fd_sc_hd__and2_1
xc4  d6_i     HOLDB VSS VSS VDD VDD D6    sky130_fd_sc_hd__and2_1
xc5  d5_i     HOLDB VSS VSS VDD VDD D5    sky130_fd_sc_hd__and2_1
xc6  d4_i     HOLDB VSS VSS VDD VDD D4    sky130_fd_sc_hd__and2_1
xc7  d3_i     HOLDB VSS VSS VDD VDD D3    sky130_fd_sc_hd__and2_1
xc8  d2_i     HOLDB VSS VSS VDD VDD D2    sky130_fd_sc_hd__and2_1
xc9  d1_i     HOLDB VSS VSS VDD VDD D1    sky130_fd_sc_hd__and2_1
xc10 d0_i     HOLDB VSS VSS VDD VDD D0    sky130_fd_sc_hd__and2_1
xc11 valid_i  HOLDB VSS VSS VDD VDD VALID sky130_fd_sc_hd__and2_1
xc12 rawh_i   HOLDB VSS VSS VDD VDD RAWH  sky130_fd_sc_hd__and2_1
xc13 rawl_i   HOLDB VSS VSS VDD VDD RAWL  sky130_fd_sc_hd__and2_1
xc14 rawv_i   HOLDB VSS VSS VDD VDD RAWV  sky130_fd_sc_hd__and2_1

.ends sequencer_cells
