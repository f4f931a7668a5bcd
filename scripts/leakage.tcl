# ==============================================================================
# leakage.tcl               Liberty power of the sequencer's kit cells
# ==============================================================================

# The cells are those of the pd bench, so the buf_2 on each level that
# drives the analog core is added to the synthesised netlist.

read_liberty $::env(LEAKAGE_LIB)
read_verilog $::env(LEAKAGE_NETLIST)
link_design sequencer

# ------------------------------------------------------------------------------
# Output drivers
# ------------------------------------------------------------------------------

foreach port {run track_a sample_a amplify_a dac_pos_a dac_zero_a dac_neg_a
              sample_b amplify_b dac_pos_b dac_zero_b dac_neg_b
              select_input select_input_b} {
    make_instance drive_$port sky130_fd_sc_hd__buf_2
    connect_pin [get_nets $port] drive_$port/A
}

# ------------------------------------------------------------------------------
# Power in power-down
# ------------------------------------------------------------------------------

create_clock -name sclk -period 3333.33 [get_ports clk]
set_case_analysis 1 [get_ports pd]
puts "[file tail $::env(LEAKAGE_LIB)]: [llength [get_cells *]] cells"
report_power -digits 4

exit
