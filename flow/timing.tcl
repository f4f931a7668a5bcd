# ==============================================================================
# timing.tcl                routed sequencer timed at one Liberty corner
# ==============================================================================

set liberty $::env(TIMING_LIB)
set results $::env(TIMING_RESULTS)
set report  $::env(TIMING_REPORT)

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------

read_liberty $liberty
read_db      $results/6_final.odb
read_sdc     $::env(TIMING_SDC)
read_spef    $results/6_final.spef
set_propagated_clock [all_clocks]

# ------------------------------------------------------------------------------
# Annotation
# ------------------------------------------------------------------------------

# The clock tree's dummy loads and the tie cell's unused output drive no net,
# and a half adder's unused sum drives a net with no load, so these are the
# only drivers that the extraction may leave out: no path runs through them.
sta::with_output_to_variable annotation {
    report_parasitic_annotation -report_unannotated
}
set missing 0
foreach line [split $annotation \n] {
    set name [string trim $line]
    if {$name eq "" || [string match Found* $name]} {
        continue
    }
    set net [[get_pins $name] net]
    if {$net eq "NULL"} {
        continue
    }
    set net [get_nets [get_full_name $net]]
    if {[llength [get_pins -of_objects $net]] > 1 || [llength [get_ports -quiet -of_objects $net]] > 0} {
        incr missing
    }
}

# ------------------------------------------------------------------------------
# Reports
# ------------------------------------------------------------------------------

report_checks -path_delay max -fields {slew cap input_pins} -digits 3 >  $report
report_checks -path_delay min -fields {slew cap input_pins} -digits 3 >> $report
check_setup -verbose >> $report
report_parasitic_annotation >> $report
set channel [open $report a]
puts $channel "unannotated connected drivers $missing"
close $channel
report_worst_slack -max -digits 3 >> $report
report_worst_slack -min -digits 3 >> $report

exit
