* ==============================================================================
* sequencer_cosim.sp       sequencer RTL in d_cosim with kit output drivers
* ==============================================================================

* The RTL runs in Icarus through d_cosim. Vectors are listed most significant
* bit first, which is how d_cosim maps them onto the module's packed ports.
* Every level that drives an analog block leaves through a kit inverter (inv_2,
* the output stage of buf_2) after a digital inverter, so the blocks see real
* edges and drive strength, not the bridge's ideal source. A buffer would add
* a stage of two devices on each of the 14 lines to every step of a run.
* Digital nodes carry the prefix dig_ because SPICE names ignore case.

.include logic_supply.sp

.subckt sequencer_cosim SCLK PD DH DL
+ RUN TRKA SMPA AMPA DPA DZA DMA SMPB AMPB DPB DZB DMB SELX SELXB
+ D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 VALID RAWH RAWL RAWV VDD VSS

.model seq_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"]
.model seq_in    adc_bridge in_low={vdd/2} in_high={vdd/2}
.model seq_out   dac_bridge out_low=0 out_high={vdd} t_rise=0.1n t_fall=0.1n
.model seq_not   d_inverter rise_delay=1p fall_delay=1p

* the reset hold of the kit-cell sequencer, with the same switched rail
xsupply PD VDDL HOLD HOLDN VDD VSS logic_supply

ain  [DL DH HOLD SCLK] [dig_dl dig_dh dig_pd dig_sclk] seq_in
aseq [dig_dl dig_dh dig_pd dig_sclk]
+    [dig_rawv dig_rawl dig_rawh dig_valid dig_d9 dig_d8 dig_d7 dig_d6 dig_d5 dig_d4 dig_d3 dig_d2 dig_d1 dig_d0
+     dig_selxb dig_selx dig_dmb dig_dzb dig_dpb dig_ampb dig_smpb dig_dma dig_dza dig_dpa dig_ampa dig_smpa dig_trka dig_run] seq_logic

* levels into the analog core, inverted twice
anot1  dig_run   dig_run_n   seq_not
anot2  dig_trka  dig_trka_n  seq_not
anot3  dig_smpa  dig_smpa_n  seq_not
anot4  dig_ampa  dig_ampa_n  seq_not
anot5  dig_dpa   dig_dpa_n   seq_not
anot6  dig_dza   dig_dza_n   seq_not
anot7  dig_dma   dig_dma_n   seq_not
anot8  dig_smpb  dig_smpb_n  seq_not
anot9  dig_ampb  dig_ampb_n  seq_not
anot10 dig_dpb   dig_dpb_n   seq_not
anot11 dig_dzb   dig_dzb_n   seq_not
anot12 dig_dmb   dig_dmb_n   seq_not
anot13 dig_selx  dig_selx_n  seq_not
anot14 dig_selxb dig_selxb_n seq_not
aout [dig_run_n dig_trka_n dig_smpa_n dig_ampa_n dig_dpa_n dig_dza_n dig_dma_n
+     dig_smpb_n dig_ampb_n dig_dpb_n dig_dzb_n dig_dmb_n dig_selx_n dig_selxb_n]
+    [run_i trka_i smpa_i ampa_i dpa_i dza_i dma_i smpb_i ampb_i dpb_i dzb_i dmb_i selx_i selxb_i] seq_out
xb1  run_i   VSS VSS VDD VDD RUN   sky130_fd_sc_hd__inv_2
xb2  trka_i  VSS VSS VDD VDD TRKA  sky130_fd_sc_hd__inv_2
xb3  smpa_i  VSS VSS VDD VDD SMPA  sky130_fd_sc_hd__inv_2
xb4  ampa_i  VSS VSS VDD VDD AMPA  sky130_fd_sc_hd__inv_2
xb5  dpa_i   VSS VSS VDD VDD DPA   sky130_fd_sc_hd__inv_2
xb6  dza_i   VSS VSS VDD VDD DZA   sky130_fd_sc_hd__inv_2
xb7  dma_i   VSS VSS VDD VDD DMA   sky130_fd_sc_hd__inv_2
xb8  smpb_i  VSS VSS VDD VDD SMPB  sky130_fd_sc_hd__inv_2
xb9  ampb_i  VSS VSS VDD VDD AMPB  sky130_fd_sc_hd__inv_2
xb10 dpb_i   VSS VSS VDD VDD DPB   sky130_fd_sc_hd__inv_2
xb11 dzb_i   VSS VSS VDD VDD DZB   sky130_fd_sc_hd__inv_2
xb12 dmb_i   VSS VSS VDD VDD DMB   sky130_fd_sc_hd__inv_2
xb13 selx_i  VSS VSS VDD VDD SELX  sky130_fd_sc_hd__inv_2
xb14 selxb_i VSS VSS VDD VDD SELXB sky130_fd_sc_hd__inv_2

* code and raw decisions, observed only
aobs [dig_d9 dig_d8 dig_d7 dig_d6 dig_d5 dig_d4 dig_d3 dig_d2 dig_d1 dig_d0 dig_valid dig_rawh dig_rawl dig_rawv]
+    [D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 VALID RAWH RAWL RAWV] seq_out

.ends sequencer_cosim
