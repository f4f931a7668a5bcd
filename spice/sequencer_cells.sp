* ==============================================================================
* sequencer_cells.sp       sequencer as kit cells with kit output drivers
* ==============================================================================

* The gates are the stock flow's synthesis of the RTL, converted by make. As
* in sequencer_cosim, every level that drives an analog block leaves through
* the kit's buf_2, whose output stage is the inv_2 of the co-simulation.

.include ../build/rtl/sequencer_gates.spice

.subckt sequencer_cells SCLK PD DH DL
+ RUN TRKA SMPA AMPA DPA DZA DMA SMPB AMPB DPB DZB DMB SELX SELXB
+ D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 VALID RAWH RAWL RAWV VDD VSS

xgates SCLK PD DH DL
+      run_i trka_i smpa_i ampa_i dpa_i dza_i dma_i smpb_i ampb_i dpb_i dzb_i dmb_i selx_i selxb_i
+      D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 VALID RAWH RAWL RAWV VDD VSS sequencer

* levels into the analog core
xb1  run_i   VSS VSS VDD VDD RUN   sky130_fd_sc_hd__buf_2
xb2  trka_i  VSS VSS VDD VDD TRKA  sky130_fd_sc_hd__buf_2
xb3  smpa_i  VSS VSS VDD VDD SMPA  sky130_fd_sc_hd__buf_2
xb4  ampa_i  VSS VSS VDD VDD AMPA  sky130_fd_sc_hd__buf_2
xb5  dpa_i   VSS VSS VDD VDD DPA   sky130_fd_sc_hd__buf_2
xb6  dza_i   VSS VSS VDD VDD DZA   sky130_fd_sc_hd__buf_2
xb7  dma_i   VSS VSS VDD VDD DMA   sky130_fd_sc_hd__buf_2
xb8  smpb_i  VSS VSS VDD VDD SMPB  sky130_fd_sc_hd__buf_2
xb9  ampb_i  VSS VSS VDD VDD AMPB  sky130_fd_sc_hd__buf_2
xb10 dpb_i   VSS VSS VDD VDD DPB   sky130_fd_sc_hd__buf_2
xb11 dzb_i   VSS VSS VDD VDD DZB   sky130_fd_sc_hd__buf_2
xb12 dmb_i   VSS VSS VDD VDD DMB   sky130_fd_sc_hd__buf_2
xb13 selx_i  VSS VSS VDD VDD SELX  sky130_fd_sc_hd__buf_2
xb14 selxb_i VSS VSS VDD VDD SELXB sky130_fd_sc_hd__buf_2

.ends sequencer_cells
