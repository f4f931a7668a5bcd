# ==============================================================================
# command_deck.tcl          a bench deck rebuilt on the sign-off's netlists
# ==============================================================================

package provide adcmeas 1.0

namespace eval ::adcmeas::deck {
    namespace export command meter connections
}

# Returns the circuit of deck TEXT, read from BENCHDIR, for a command bench:
# the kit fragments, the xschem netlists and .param vdd are dropped, and the
# sign-off's HEADER (models of the corner, vdd) and NETLIST (cell netlists)
# are included in their place. Each pair of PARAMS replaces the value of a
# .param line of the deck. The control section and .end are left out for the
# caller to write.
proc ::adcmeas::deck::command {text benchDir header netlist {params {}}} {
    set cells [Slurp $netlist command]
    set pending [dict create]
    foreach {name value} $params {
        dict set pending [string tolower $name] $value
    }

    set deck {}
    set inControl 0
    set included 0
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.control} $line]} {
            set inControl 1
        }
        if {$inControl} {
            if {[regexp -nocase {^\s*\.endc} $line]} {
                set inControl 0
            }
            continue
        }
        lassign [Classify $line] kind argument
        if {$kind eq "drop"} {
            continue
        }

        # cell netlists come from the sign-off, which must define each one
        if {$kind eq "cell"} {
            if {![regexp -nocase -line "^\\s*\\.subckt\\s+$argument\\s" $cells]} {
                error "command deck: the deck includes $argument, which the sign-off\
                    netlist does not define"
            }
            if {!$included} {
                lappend deck ".include $header" ".include $netlist"
                set included 1
            }
            continue
        }

        if {$kind eq "include"} {
            set path $argument
            if {[file pathtype $path] ne "absolute"} {
                set path [file normalize [file join $benchDir $path]]
            }
            if {![file readable $path]} {
                error "command deck: cannot read $path"
            }
            lappend deck ".include $path"
            continue
        }

        if {[regexp -nocase {^(\s*\.param\s+)(\w+)(\s*=\s*)(.*)$} $line -> keyword name equals]} {
            set key [string tolower $name]
            if {[dict exists $pending $key]} {
                lappend deck "$keyword$name$equals[dict get $pending $key]"
                dict unset pending $key
                continue
            }
        }
        lappend deck $line
    }
    if {!$included} {
        error "command deck: the deck includes no cell netlist"
    }
    if {[dict size $pending] > 0} {
        error "command deck: no .param line for [join [dict keys $pending] {, }]"
    }
    return [join $deck \n]
}

# Puts a 0 V source in series with port PORT of instance INSTANCE, whose
# subcircuit has the ports PORTS in order, so that the current into the
# circuit outside flows through it. Returns the deck and the name of the
# source (V<instance>_<port>, whose current ngspice reports as i(name)).
proc ::adcmeas::deck::meter {circuit instance ports port} {
    set index [lsearch -exact [string tolower $ports] [string tolower $port]]
    if {$index < 0} {
        error "meter: the subcircuit has no port $port"
    }
    lassign [InstanceLine $circuit $instance] lines at fields
    set outside [dict get [connections $circuit $instance $ports] [string tolower $port]]
    set inside "[string tolower $instance]_[string tolower $port]"
    set source "v$inside"
    lset fields [expr {$index + 1}] $inside
    set lines [lreplace $lines $at $at [join $fields] "$source $inside $outside 0"]
    list [join $lines \n] $source
}

# Deck net on each port (lower case) of instance INSTANCE
proc ::adcmeas::deck::connections {circuit instance ports} {
    lassign [InstanceLine $circuit $instance] lines at fields
    set nets [lrange [lsearch -all -inline -not -glob $fields *=*] 1 end-1]
    if {[llength $nets] != [llength $ports]} {
        error "instance $instance has [llength $nets] nets for [llength $ports] ports"
    }
    set result [dict create]
    foreach port $ports net $nets {
        dict set result [string tolower $port] [string tolower $net]
    }
    return $result
}

proc ::adcmeas::deck::InstanceLine {circuit instance} {
    set lines [split $circuit \n]
    set found [lsearch -all -regexp $lines "(?i)^\\s*$instance\\s"]
    if {[llength $found] != 1} {
        error "the deck has [llength $found] instances named $instance"
    }
    set at [lindex $found 0]
    if {[regexp {^\s*\+} [lindex $lines $at+1]]} {
        error "instance $instance runs over more than one line"
    }
    list $lines $at [regexp -all -inline {\S+} [lindex $lines $at]]
}

# What a deck line is to a rebuilt deck: drop (models, kit fragments, vdd,
# .end), cell NAME (an xschem netlist), include PATH, or line
proc ::adcmeas::deck::Classify {line} {
    if {[regexp -nocase {^\s*\.(lib|end)(\s|$)} $line]
            || [regexp -nocase {^\s*\.include\s+\S*build/kit/} $line]
            || [regexp -nocase {^\s*\.param\s+vdd\s*=} $line]} {
        return drop
    }
    if {[regexp -nocase {^\s*\.include\s+\S*build/xschem/(\w+)\.spice\s*$} $line -> cell]} {
        return [list cell $cell]
    }
    if {[regexp -nocase {^\s*\.include\s+(\S+)\s*$} $line -> path]} {
        return [list include [string trim $path {"'}]]
    }
    return line
}

