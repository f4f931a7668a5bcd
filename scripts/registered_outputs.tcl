#!/usr/bin/env tclsh
# ==============================================================================
# registered_outputs.tcl    control outputs of a gate netlist from flip-flops
# ==============================================================================

# Usage: registered_outputs.tcl NETLIST KIT 'PORT ...'
#
# Reads a SPICE subcircuit of kit cells and the kit's cell file, and fails
# unless every PORT is the output of a kit flip-flop, or of a kit buffer or
# inverter whose input is. A port decoded in gates glitches when two of its
# inputs change at one edge, and the sequencer's ports close MDAC switches
# (design notes, 6.9).

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require adcmeas 1.0
namespace import ::adcmeas::script::*
::adcmeas::script::setup registered_outputs

if {[llength $argv] != 3} {
    fail "usage: registered_outputs.tcl NETLIST KIT 'PORT ...'"
}
lassign $argv netlistPath kitPath ports

# ------------------------------------------------------------------------------
# Kit cells: pins in order; the pins after VPWR are outputs
# ------------------------------------------------------------------------------

set pins [::adcmeas::script::subcktPins [slurp $kitPath]]

# ------------------------------------------------------------------------------
# Drivers: net to {instance cell input-net}
# ------------------------------------------------------------------------------

set drivers [dict create]
regsub -all {\n\+} [slurp $netlistPath] { } netlist
foreach line [split $netlist \n] {
    if {![regexp -nocase {^x} $line]} {
        continue
    }
    set words [regexp -all -inline {\S+} $line]
    set cell [lindex $words end]
    set nets [lrange $words 1 end-1]
    if {![dict exists $pins $cell]} {
        fail "[lindex $words 0] is a $cell, which the kit file does not hold"
    }
    set cellPins [dict get $pins $cell]
    if {[llength $cellPins] != [llength $nets]} {
        fail "[lindex $words 0] has [llength $nets] nets for the [llength $cellPins] pins of $cell"
    }
    set power [lsearch -exact $cellPins VPWR]
    if {$power < 0} {
        fail "$cell has no VPWR pin"
    }
    foreach net [lrange $nets $power+1 end] {
        dict set drivers $net [list [lindex $words 0] $cell [lindex $nets 0]]
    }
}

# ------------------------------------------------------------------------------
# Check
# ------------------------------------------------------------------------------

proc isFlop {cell} {
    return [regexp {^sky130_fd_sc_hd__df} $cell]
}

proc isBuffer {cell} {
    return [regexp {^sky130_fd_sc_hd__(buf|clkbuf|inv|clkinv)_[0-9]+$} $cell]
}

set bad {}
foreach port $ports {
    if {![dict exists $drivers $port]} {
        fail "no cell drives $port"
    }
    lassign [dict get $drivers $port] instance cell input
    if {[isFlop $cell]} {
        continue
    }
    if {[isBuffer $cell] && [dict exists $drivers $input]
            && [isFlop [lindex [dict get $drivers $input] 1]]} {
        continue
    }
    lappend bad "$port ($cell $instance)"
}

if {[llength $bad]} {
    fail "decoded in gates, not from a flip-flop: [join $bad {, }]"
}
puts "registered_outputs: [llength $ports] ports, each from a flip-flop"
