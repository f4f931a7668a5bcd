#!/usr/bin/env tclsh
# ==============================================================================
# logic.tcl                 logic bench and reset test in Icarus
# ==============================================================================

set root [file dirname [file dirname [file normalize [info script]]]]

lappend auto_path [file join $root tcl]
package require adcmeas 1.0
namespace import ::adcmeas::script::*
::adcmeas::script::setup logic

if {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq ""} {
    fail "SIGNOFF_DIR is not set"
}
set runDir $env(SIGNOFF_DIR)
file mkdir $runDir

set sequencer [file join $root rtl sequencer.sv]
set model     [file join $root model cyclic_adc_model.sv]

# Compiles TOP from SOURCES, runs it and returns the one value that it
# printed as "FIGURE = N"
proc run {top figure sources} {
    global runDir
    set vvp [file join $runDir $top.vvp]
    if {[catch {exec iverilog -g2012 -s $top -o $vvp {*}$sources 2>@1} message]} {
        fail "iverilog $top: $message"
    }
    set status [catch {exec vvp -n $vvp 2>@1} output]
    set log [open [file join $runDir $top.log] w]
    puts $log $output
    close $log
    if {$status} {
        fail "vvp $top failed: [string range $output end-400 end]"
    }
    set found [regexp -all -inline -line "^$figure = (\\d+)$" $output]
    if {[llength $found] != 2} {
        fail "$top printed no single $figure"
    }
    return [lindex $found 1]
}

set failures [run logic_bench failures \
    [list [file join $root benches logic_bench.sv] $model $sequencer]]
set unknowns [run reset_bench reset_unknowns \
    [list [file join $root benches reset_bench.sv] $sequencer]]

puts "failures = $failures"
puts "reset_unknowns = $unknowns"
