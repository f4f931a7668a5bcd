#!/usr/bin/env tclsh
# ==============================================================================
# loop_schematic.tcl        loop bench on the amplifier schematic netlist
# ==============================================================================

# The loop deck is run with each xschem netlist it includes read in as a
# schematic, wire loads kept, whatever view the sign-off gives the cell.

set root [file dirname [file dirname [file normalize [info script]]]]

proc fail {message} {
    puts stderr "loop_schematic: $message"
    exit 1
}

proc slurp {path} {
    if {[catch {open $path r} channel]} {
        fail "cannot read $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

foreach name {SIGNOFF_HEADER SIGNOFF_DIR} {
    if {![info exists env($name)]} {
        fail "$name is not set"
    }
}

# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

lappend auto_path [file join $root tcl]
package require adcmeas 1.0

set benchDir [file join $root benches]
if {[catch {
    ::adcmeas::deck::schematic [slurp [file join $benchDir loop.sp]] \
        $root $benchDir $env(SIGNOFF_HEADER)
} deck]} {
    fail $deck
}

set path [file join $env(SIGNOFF_DIR) loop_schematic.sp]
set channel [open $path w]
puts $channel $deck
close $channel

# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

cd $env(SIGNOFF_DIR)
if {[catch {exec ngspice -b $path 2>@1} output]} {
    if {![regexp {pm_deg\s*=} $output]} {
        fail "ngspice failed: [string range $output end-400 end]"
    }
}
set log [open [file join $env(SIGNOFF_DIR) loop_schematic.log] w]
puts $log $output
close $log

set found [regexp -all -inline -line {^\s*pm_deg\s*=\s*(\S+)} $output]
if {[llength $found] != 2 || ![string is double -strict [lindex $found 1]]} {
    fail "the loop deck printed no single pm_deg"
}
puts "pm_deg = [lindex $found 1]"
