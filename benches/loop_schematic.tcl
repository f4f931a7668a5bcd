#!/usr/bin/env tclsh
# ==============================================================================
# loop_schematic.tcl        loop bench on the amplifier schematic netlist
# ==============================================================================

# The loop deck is run with each xschem netlist it includes read in as a
# schematic, wire loads kept, whatever view the sign-off gives the cell.

set root [file dirname [file dirname [file normalize [info script]]]]

lappend auto_path [file join $root tcl]
package require adcmeas 1.0
namespace import ::adcmeas::script::*
::adcmeas::script::setup loop_schematic

foreach name {SIGNOFF_HEADER SIGNOFF_DIR} {
    if {![info exists env($name)]} {
        fail "$name is not set"
    }
}

# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

set benchDir [file join $root benches]
if {[catch {
    ::adcmeas::deck::schematic [slurp [file join $benchDir loop.sp]] \
        $root $benchDir $env(SIGNOFF_HEADER)
} deck]} {
    fail $deck
}

set path [file join $env(SIGNOFF_DIR) loop_schematic.sp]
spill $path $deck

# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

cd $env(SIGNOFF_DIR)
if {[catch {exec ngspice -b $path 2>@1} output]} {
    if {![regexp {pm_deg\s*=} $output]} {
        fail "ngspice failed: [string range $output end-400 end]"
    }
}
spill [file join $env(SIGNOFF_DIR) loop_schematic.log] $output

set found [regexp -all -inline -line {^\s*pm_deg\s*=\s*(\S+)} $output]
if {[llength $found] != 2 || ![string is double -strict [lindex $found 1]]} {
    fail "the loop deck printed no single pm_deg"
}
puts "pm_deg = [lindex $found 1]"
