#!/usr/bin/env tclsh
# ==============================================================================
# settle_post.tcl           settling figures from the settle bench
# ==============================================================================
#
# The start of phase A (T0, in seconds) is taken from the first of these that
# exists, so a hand run can override the deck:
#   SETTLE_T0                          environment variable
#   $SIGNOFF_DIR/settle.t0             file holding the number
#   phase_a_start = N                  line of $SIGNOFF_DIR/run.log
# Every error exits with status 1, so a settle run that cannot be measured
# fails rather than passing without figures.

lappend auto_path [file dirname [file normalize [info script]]]
package require adcmeas 1.0

set band 0.8e-3
set numberPattern {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}

namespace import ::adcmeas::script::*
::adcmeas::script::setup settle_post

proc readText {path} {
    set channel [open $path r]
    try {
        return [read $channel]
    } finally {
        close $channel
    }
}

proc startTime {directory} {
    global env numberPattern
    if {[info exists env(SETTLE_T0)]} {
        set text $env(SETTLE_T0)
        set source "SETTLE_T0"
    } elseif {[file exists [file join $directory settle.t0]]} {
        set text [string trim [readText [file join $directory settle.t0]]]
        regexp {^phase_a_start\s*=\s*(.*)$} $text -> text
        set source "settle.t0"
    } elseif {[file exists [file join $directory run.log]]} {
        set lines [regexp -all -inline -line "^\\s*phase_a_start\\s*=\\s*($numberPattern)(?:\\s|$)" \
            [readText [file join $directory run.log]]]
        if {[llength $lines] == 0} {
            error "run.log has no phase_a_start line"
        }
        set text [lindex $lines end]
        set source "run.log"
    } else {
        error "no start time: set SETTLE_T0 or write settle.t0"
    }
    if {![regexp "^$numberPattern\$" $text]} {
        error "start time \"$text\" from $source is not a number"
    }
    scan $text %g start
    return $start
}

try {
    if {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq ""} {
        error "SIGNOFF_DIR is not set"
    }
    set directory $env(SIGNOFF_DIR)
    set rawPath [file join $directory settle.raw]
    if {![file readable $rawPath]} {
        error "cannot read $rawPath"
    }
    set start [startTime $directory]

    # Differential output
    set data [::adcmeas::raw::read $rawPath]
    set times [::adcmeas::raw::vector $data "Transient Analysis" time]
    set positive [::adcmeas::raw::vector $data "Transient Analysis" v(outp)]
    set negative [::adcmeas::raw::vector $data "Transient Analysis" v(outn)]
    set output [lmap plus $positive minus $negative {expr {$plus - $minus}}]

    # Figures
    set shape [::adcmeas::settle::fit $times $output $start]
    set settling [::adcmeas::settle::time $times $output $start $band]

    # The last point stands in for the final value. It is good to within
    # band*exp(-tail/tau), so demand a tail of 3 tau inside the band.
    set tau [dict get $shape tau]
    set tail [expr {[lindex $times end] - $start - $settling}]
    if {$tail < 3.0 * $tau} {
        error [format "record ends %.3g ns after settling, under 3 tau (%.3g ns)" \
            [expr {$tail * 1e9}] [expr {3e9 * $tau}]]
    }
} on error {message} {
    fail $message
}

puts [format "time_us = %.6g"       [expr {$settling * 1e6}]]
puts [format "slew_v_per_us = %.6g" [expr {[dict get $shape slew] * 1e-6}]]
puts [format "tau_ns = %.6g"        [expr {$tau * 1e9}]]
