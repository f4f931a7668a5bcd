# ==============================================================================
# leakage.tcl               Liberty power of the sequencer's kit cells
# ==============================================================================

# The cells are those of sequencer_cells: the synthesised netlist on the
# switched rail, and on VDD the gates that hold its outputs and the kit
# cells of the supply block. Run once for each Liberty corner; the lines
# that start with "leakage:" are read by leakage_fit.tcl.

read_liberty $::env(LEAKAGE_LIB)
read_verilog $::env(LEAKAGE_NETLIST)
link_design sequencer

# ------------------------------------------------------------------------------
# Always-on cells
# ------------------------------------------------------------------------------

set always_on {}

foreach {name cell} {
    supply_gate  sky130_fd_sc_hd__buf_4
    supply_holdn sky130_fd_sc_hd__nor2_1
    supply_holdb sky130_fd_sc_hd__buf_4
    supply_hold  sky130_fd_sc_hd__inv_2
} {
    make_instance $name $cell
    lappend always_on $name
}
foreach net {pdh low holdn holdb hold} {
    make_net $net
}
connect_pin pd    supply_gate/A
connect_pin pdh   supply_gate/X
connect_pin pd    supply_holdn/A
connect_pin low   supply_holdn/B
connect_pin holdn supply_holdn/Y
connect_pin holdn supply_holdb/A
connect_pin holdb supply_holdb/X
connect_pin holdn supply_hold/A
connect_pin hold  supply_hold/Y

foreach {port cell} {
    run            sky130_fd_sc_hd__and2_2
    track_a        sky130_fd_sc_hd__and2_2
    sample_a       sky130_fd_sc_hd__and2_2
    amplify_a      sky130_fd_sc_hd__and2_2
    dac_pos_a      sky130_fd_sc_hd__and2_2
    dac_zero_a     sky130_fd_sc_hd__and2_2
    dac_neg_a      sky130_fd_sc_hd__and2_2
    sample_b       sky130_fd_sc_hd__and2_2
    amplify_b      sky130_fd_sc_hd__and2_2
    dac_pos_b      sky130_fd_sc_hd__and2_2
    dac_zero_b     sky130_fd_sc_hd__and2_2
    dac_neg_b      sky130_fd_sc_hd__and2_2
    select_input   sky130_fd_sc_hd__and2_2
    select_input_b sky130_fd_sc_hd__or2_2
    dout[9]        sky130_fd_sc_hd__and2_1
    dout[8]        sky130_fd_sc_hd__and2_1
    dout[7]        sky130_fd_sc_hd__and2_1
    dout[6]        sky130_fd_sc_hd__and2_1
    dout[5]        sky130_fd_sc_hd__and2_1
    dout[4]        sky130_fd_sc_hd__and2_1
    dout[3]        sky130_fd_sc_hd__and2_1
    dout[2]        sky130_fd_sc_hd__and2_1
    dout[1]        sky130_fd_sc_hd__and2_1
    dout[0]        sky130_fd_sc_hd__and2_1
    valid          sky130_fd_sc_hd__and2_1
    raw_high       sky130_fd_sc_hd__and2_1
    raw_low        sky130_fd_sc_hd__and2_1
    raw_valid      sky130_fd_sc_hd__and2_1
} {
    set name hold_[string map {[ _ ] {}} $port]
    make_instance $name $cell
    connect_pin [get_nets $port] $name/A
    connect_pin [expr {$cell eq "sky130_fd_sc_hd__or2_2" ? "hold" : "holdb"}] $name/B
    lappend always_on $name
}

# ------------------------------------------------------------------------------
# Power in power-down
# ------------------------------------------------------------------------------

# The supply detector reads the rail as empty, and the held gates see the
# collapsed rail as 0 at their inputs.
create_clock -name sclk -period 3333.33 [get_ports clk]
set_case_analysis 1 [get_ports pd]
set_case_analysis 1 [get_pins supply_holdn/B]
foreach name $always_on {
    if {[string match hold_* $name]} {
        set_case_analysis 0 [get_pins $name/A]
    }
}

set library [file tail $::env(LEAKAGE_LIB)]
puts "$library: [llength [get_cells *]] cells, [llength $always_on] of them always on"
report_power -digits 4

set scene [sta::find_scene [lindex [sta::scenes] 0]]
set total 0.0
foreach cell [get_cells *] {
    set total [expr {$total + [lindex [sta::instance_power $cell $scene] 2]}]
}
set held 0.0
foreach name $always_on {
    set held [expr {$held + [lindex [sta::instance_power [get_cells $name] $scene] 2]}]
}
puts "leakage: $library all [llength [get_cells *]] $total"
puts "leakage: $library always_on [llength $always_on] $held"

exit
