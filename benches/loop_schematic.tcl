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

set deck {}
set control {}
set inControl 0
foreach line [split [slurp [file join $root benches loop.sp]] \n] {
    if {[regexp -nocase {^\s*\.lib\s} $line]} {
        continue
    }
    if {[regexp -nocase {^\s*\.param\s+vdd\s*=} $line]} {
        continue
    }
    if {[regexp -nocase {^\s*\.end\s*$} $line]} {
        continue
    }
    if {[regexp -nocase {^\s*\.include\s+\S*build/xschem/(\w+)\.spice} $line -> cell]} {
        set netlist [slurp [file join $root build xschem $cell.spice]]
        regsub -all -line {^\*\*\.(subckt|ends)} $netlist {.\1} netlist
        regsub -all -line {^\.end\s*$} $netlist {} netlist
        lappend deck $netlist
        continue
    }
    if {[regexp -nocase {^\s*\.control} $line]} {
        set inControl 1
    }
    if {$inControl} {
        lappend control $line
    } else {
        lappend deck $line
    }
    if {[regexp -nocase {^\s*\.endc} $line]} {
        set inControl 0
    }
}
if {[llength $control] == 0} {
    fail "the loop deck has no control section"
}

set path [file join $env(SIGNOFF_DIR) loop_schematic.sp]
set channel [open $path w]
puts $channel [join $deck \n]
puts $channel ".include $env(SIGNOFF_HEADER)"
puts $channel [join $control \n]
puts $channel ".end"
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
