#!/usr/bin/env tclsh
# ==============================================================================
# flow_post.tcl             figures of the flow bench from its reports
# ==============================================================================

lappend auto_path [file dirname [file normalize [info script]]]
package require adcmeas 1.0

namespace import ::adcmeas::script::*
::adcmeas::script::setup flow_post

if {[llength $argv] < 3} {
    fail "usage: flow_post.tcl DRC_REPORT ROUTE_METRICS TIMING_REPORT..."
}
lassign $argv drcPath metricsPath

# ------------------------------------------------------------------------------
# Routing
# ------------------------------------------------------------------------------

if {[catch {::adcmeas::flowreport::violations [slurp $drcPath] [slurp $metricsPath]} violations]} {
    fail $violations
}

# ------------------------------------------------------------------------------
# Timing
# ------------------------------------------------------------------------------

set corners {}
foreach path [lrange $argv 2 end] {
    if {[catch {::adcmeas::flowreport::slacks [slurp $path]} slacks]} {
        fail "$path: $slacks"
    }
    puts [format "%s: setup slack %s ns, hold slack %s ns" [file tail $path] \
        [dict get $slacks setup] [dict get $slacks hold]]
    lappend corners $slacks
}
set worst [::adcmeas::flowreport::worst $corners]

puts "route_violations = $violations"
puts "setup_slack_ns = [dict get $worst setup]"
puts "hold_slack_ns = [dict get $worst hold]"
