# ==============================================================================
# signoff_deck.tcl          a bench deck rebuilt on the sign-off's netlists
# ==============================================================================

package provide adcmeas 1.0

namespace eval ::adcmeas::deck {
    namespace export signoff
}

# Returns the deck at PATH, in a project at ROOT, as a deck that runs from any
# folder on the cell netlists and models that a command bench is given: the
# xschem includes become one include of NETLIST, the kit fragments and model
# lines are dropped, and HEADER is included ahead of the control section.
# Project files that the deck includes are inlined with $ROOT filled in,
# because ngspice would not fill it in an included file.
proc ::adcmeas::deck::signoff {path root header netlist} {
    set state [dict create netlist $netlist root [file normalize $root] \
        deck {} control {} inControl 0 netlistDone 0 depth 0]
    set lines [split [Slurp $path signoff] \n]
    dict lappend state deck [lindex $lines 0]
    set state [Inline $state [lrange $lines 1 end] [file dirname [file normalize $path]]]
    if {[llength [dict get $state control]] == 0} {
        error "signoff deck: $path has no control section"
    }
    if {![dict get $state netlistDone]} {
        error "signoff deck: $path includes no cell netlist"
    }
    return [join [list {*}[dict get $state deck] ".include $header" \
        {*}[dict get $state control] ".end"] \n]
}

proc ::adcmeas::deck::Inline {state lines directory} {
    if {[dict get $state depth] > 8} {
        error "signoff deck: includes nest more than 8 deep"
    }
    set root [dict get $state root]
    foreach line $lines {
        lassign [Classify $line] kind argument
        switch -- $kind {
            drop {}
            cell {
                if {![dict get $state netlistDone]} {
                    set state [Add $state ".include [dict get $state netlist]"]
                    dict set state netlistDone 1
                }
            }
            include {
                set path [string map [list {$ROOT} $root] $argument]
                set path [file normalize [file join $directory $path]]
                if {![file readable $path]} {
                    error "signoff deck: cannot read $path"
                }
                if {[string first $root/ $path] == 0} {
                    set text [string map [list {$ROOT} $root] [Slurp $path signoff]]
                    dict incr state depth
                    set state [Inline $state [split $text \n] [file dirname $path]]
                    dict incr state depth -1
                } else {
                    set state [Add $state ".include $path"]
                }
            }
            default {
                set state [Add $state [string map [list {$ROOT} $root] $line]]
            }
        }
    }
    return $state
}

# the control section is gathered apart, so the header lands ahead of it
proc ::adcmeas::deck::Add {state line} {
    if {[regexp -nocase {^\s*\.control} $line]} {
        dict set state inControl 1
    }
    if {[dict get $state inControl]} {
        dict lappend state control $line
    } else {
        dict lappend state deck $line
    }
    if {[regexp -nocase {^\s*\.endc} $line]} {
        dict set state inControl 0
    }
    return $state
}
