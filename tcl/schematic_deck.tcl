# ==============================================================================
# schematic_deck.tcl        a bench deck rebuilt on schematic netlists
# ==============================================================================

package provide adcmeas 1.0

namespace eval ::adcmeas::deck {
    namespace export schematic
}

# Returns the deck TEXT, read from BENCHDIR in a project at ROOT, as a deck
# that runs from any folder on the xschem netlists under build/xschem, wire
# loads kept. Model lines and the kit fragments are dropped, because the
# caller's header supplies the models of its corner; the header is included
# ahead of the control section.
proc ::adcmeas::deck::schematic {text root benchDir header} {
    set deck {}
    set control {}
    set inControl 0
    foreach line [split $text \n] {
        lassign [Classify $line] kind argument
        if {$kind eq "drop"} {
            continue
        }
        if {$kind eq "cell"} {
            set netlist [Slurp [file join $root build xschem $argument.spice] schematic]
            regsub -all -line {^\*\*\.(subckt|ends)} $netlist {.\1} netlist
            regsub -all -line {^\.end\s*$} $netlist {} netlist
            lappend deck $netlist
            continue
        }

        # any other include is given its full path
        if {$kind eq "include"} {
            set path $argument
            if {[file pathtype $path] ne "absolute"} {
                set path [file normalize [file join $benchDir $path]]
            }
            if {![file readable $path]} {
                error "schematic deck: cannot read $path"
            }
            lappend deck ".include $path"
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
        error "schematic deck: the deck has no control section"
    }
    return [join [list {*}$deck ".include $header" {*}$control ".end"] \n]
}

# the text of PATH; a file that cannot be read fails with the builder's name
proc ::adcmeas::deck::Slurp {path builder} {
    if {[catch {open $path r} channel]} {
        error "$builder deck: cannot read $path"
    }
    set text [read $channel]
    close $channel
    return $text
}
