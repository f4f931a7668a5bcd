# ==============================================================================
# sequencer.sdc             clock and port constraints of the sequencer
# ==============================================================================

set period 3333.33

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------

# SCLK from the phase generator, 10 ns behind CLK
create_clock -name sclk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2  [get_clocks sclk]
set_clock_uncertainty -hold  0.05 [get_clocks sclk]

# ------------------------------------------------------------------------------
# Derates
# ------------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Drivers and loads
# ------------------------------------------------------------------------------

set decisions   [get_ports {dec_high dec_low}]
set role_levels [get_ports {run track_a sample_a amplify_a dac_pos_a dac_zero_a dac_neg_a
                            sample_b amplify_b dac_pos_b dac_zero_b dac_neg_b
                            select_input select_input_b}]
set code_outs   [get_ports {dout[*] valid raw_high raw_low raw_valid}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# ------------------------------------------------------------------------------
# Comparator decisions
# ------------------------------------------------------------------------------

# The comparators are strobed as SCLK falls, 10 ns after CLK rises, and a
# decision 1 mV from a threshold takes 7.75 ns at ss_cold, so the decisions
# are timed from the falling SCLK edge with margin.
set_input_delay -clock sclk -clock_fall -max 25 $decisions
set_input_delay -clock sclk -clock_fall -min 0  $decisions

# ------------------------------------------------------------------------------
# Outputs
# ------------------------------------------------------------------------------

# Role and DAC levels must settle before PA rises, 30 ns after SCLK rises.
# 10 ns of that is left to the kit buffers and the switch drivers.
set_output_delay -clock sclk -max [expr {$period - 20}] $role_levels
set_output_delay -clock sclk -min 0 $role_levels

# code and raw decisions for the chip's logic
set_output_delay -clock sclk -max [expr {$period / 2}] $code_outs
set_output_delay -clock sclk -min 0 $code_outs

# ------------------------------------------------------------------------------
# Power-down
# ------------------------------------------------------------------------------

# PD resets every register asynchronously. The phase generator holds SCLK
# high in power-down and raises it no sooner than one delay stage (about
# 10 ns) after a release, so the reset tree is held to 10 ns and has no
# hold check. The input delay only names the clock that the recovery
# checks are taken against.
set_input_delay -clock sclk 0 [get_ports pd]
set_max_delay 10 -ignore_clock_latency -from [get_ports pd]
set_false_path -hold -from [get_ports pd]
