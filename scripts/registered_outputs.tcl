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

proc fail {message} {
    puts stderr "registered_outputs: $message"
    exit 1
}

proc slurp {path} {
    if {[catch {open $path r} channel]} {
        fail "cannot read $path"
    }
    set text [read $channel]
    close $channel
    regsub -all {\n\+} $text { } text
    return $text
}

if {[llength $argv] != 3} {
    fail "usage: registered_outputs.tcl NETLIST KIT 'PORT ...'"
}
lassign $argv netlistPath kitPath ports

# ------------------------------------------------------------------------------
# Kit cells: pins in order; the pins after VPWR are outputs
# ------------------------------------------------------------------------------

set pins [dict create]
foreach line [split [slurp $kitPath] \n] {
    if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $line -> cell list]} {
        dict set pins $cell [regexp -all -inline {\S+} $list]
    }
}

# ------------------------------------------------------------------------------
# Drivers: net to {instance cell input-net}
# ------------------------------------------------------------------------------

set drivers [dict create]
foreach line [split [slurp $netlistPath] \n] {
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
