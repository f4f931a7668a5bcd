#!/usr/bin/env tclsh
# ==============================================================================
# convert_post.tcl          linearity figures from the convert bench
# ==============================================================================

lappend auto_path [file dirname [file normalize [info script]]]
package require adcmeas 1.0

set count 8
set lsb   [expr {1.6 / 1024}]

namespace import ::adcmeas::script::*
::adcmeas::script::setup convert_post

# ------------------------------------------------------------------------------
# Codes and inputs from the run log
# ------------------------------------------------------------------------------

if {![info exists env(SIGNOFF_DIR)]} {
    fail "SIGNOFF_DIR is not set"
}
set path [file join $env(SIGNOFF_DIR) run.log]
if {[catch {open $path r} channel]} {
    fail "cannot read $path"
}
set text [read $channel]
close $channel

set inputs {}
set codes  {}
for {set index 0} {$index < $count} {incr index} {
    foreach {name list} {code codes vin inputs} {
        set key $name$index
        set found [regexp -all -inline -line "^$key = (\\S+)\\s*$" $text]
        if {[llength $found] != 2} {
            fail "run.log has [expr {[llength $found] / 2}] lines for $key, not one"
        }
        set value [lindex $found 1]
        if {![string is double -strict $value]} {
            fail "$key is not a number: $value"
        }
        lappend $list $value
    }
}

# ------------------------------------------------------------------------------
# Endpoint fit
# ------------------------------------------------------------------------------

if {[catch {::adcmeas::endfit::fit $inputs $codes $lsb} result]} {
    fail $result
}
puts [format "inl_lsb = %.4g" [dict get $result inl_max]]
puts [format "offset_lsb = %.4g" [dict get $result offset_lsb]]
puts [format "gain_error_pct = %.4g" [dict get $result gain_error_pct]]
