# ==============================================================================
# amp_netlist.tcl           amplifier devices found by their terminal nets
# ==============================================================================

package provide adcmeas 1.0

namespace eval ::adcmeas::ampnet {
    namespace export parse roles wireLoad
}

# An extracted netlist is flat, splits every finger into its own device,
# renumbers the devices and may swap source and drain, so each role is found
# from the nets on its terminals and never from a device name.

# Elements of subcircuit CELL in netlist TEXT. Names and nets are lower case,
# as ngspice sees them. Each element is a dict of name, kind (pfet, nfet,
# mim, capacitor or other), model, nets (drain gate source bulk for a
# transistor) and value (farads, capacitors only).
proc ::adcmeas::ampnet::parse {text cell} {
    set cell [string tolower $cell]
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^\s*\+(.*)$} $line -> rest] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] $rest"
        } else {
            lappend lines $line
        }
    }

    set inside 0
    set found 0
    set ports {}
    set elements {}
    foreach line $lines {
        set line [string tolower [string trim $line]]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[lindex $fields 0] eq ".subckt"} {
            if {[lindex $fields 1] eq $cell} {
                if {$found} {
                    error "netlist defines $cell twice"
                }
                set inside 1
                set found 1
                set ports [lsearch -all -inline -not -glob [lrange $fields 2 end] *=*]
            }
            continue
        }
        if {[lindex $fields 0] eq ".ends"} {
            set inside 0
            continue
        }
        if {$inside && [string index $line 0] ne "."} {
            lappend elements [Element $fields]
        }
    }
    if {!$found} {
        error "netlist has no subcircuit $cell"
    }
    if {$inside} {
        error "subcircuit $cell has no .ends"
    }
    dict create ports $ports elements $elements
}

# Roles of the amplifier's devices, from the port names INP, INN, OUTP, OUTN
# and VDD. For each input (inp, inn): devices (the input transistors on that
# gate), drain (its X node), output, capacitors (the MIM units from the drain
# to the output), wiring (other capacitance between the two, F) and loads
# (the second-stage p-channel devices from the output to VDD). tail: net,
# devices (Mt) and supply.
proc ::adcmeas::ampnet::roles {netlist} {
    set ports [dict get $netlist ports]
    foreach port {inp inn outp outn vdd} {
        if {$port ni $ports} {
            error "amplifier has no port [string toupper $port]"
        }
    }
    set elements [dict get $netlist elements]

    # Input pair and tail node
    set pair {}
    foreach side {inp inn} {
        set devices {}
        foreach element $elements {
            if {[dict get $element kind] ni {pfet nfet}} {
                continue
            }
            lassign [dict get $element nets] drain gate source
            if {$gate eq $side && $drain ne $source} {
                if {[dict get $element kind] ne "pfet"} {
                    error "the device [dict get $element name] on\
                        [string toupper $side] is an n-channel one; the model\
                        covers a p-channel input pair"
                }
                lappend devices $element
            }
        }
        if {[llength $devices] == 0} {
            set message "no transistor has its gate on [string toupper $side]"
            foreach element $elements {
                if {[dict get $element kind] eq "other" && [string match x* [dict get $element name]]} {
                    append message " (the cell holds subcircuit instances, and only\
                        a flat netlist is read)"
                    break
                }
            }
            error $message
        }
        dict set pair $side $devices
    }
    set shared {}
    foreach net [Terminals [lindex [dict get $pair inp] 0]] {
        set everywhere 1
        foreach device [concat [dict get $pair inp] [dict get $pair inn]] {
            if {$net ni [Terminals $device]} {
                set everywhere 0
            }
        }
        if {$everywhere} {
            lappend shared $net
        }
    }
    if {[llength $shared] != 1} {
        error "the transistors on INP and INN share no single source net\
            (found: [join $shared {, }])"
    }
    set tail [lindex $shared 0]

    set tailDevices [Between $elements pfet $tail vdd]
    if {[llength $tailDevices] == 0} {
        error "no p-channel transistor joins the tail net $tail to VDD"
    }

    # Each side: drain, compensation and second-stage load
    set result [dict create tail [dict create net $tail devices $tailDevices supply vdd]]
    set drains {}
    set outputs {}
    foreach side {inp inn} {
        set drain ""
        set names {}
        foreach device [dict get $pair $side] {
            set other [lsearch -all -inline -not -exact [Terminals $device] $tail]
            if {[llength $other] != 1} {
                error "the input transistor [dict get $device name] has no drain\
                    apart from the tail net"
            }
            if {$drain ne "" && $other ne $drain} {
                error "the transistors on [string toupper $side] drain into\
                    both $drain and $other"
            }
            set drain [lindex $other 0]
            lappend names [dict get $device name]
        }
        if {$drain in $drains} {
            error "both inputs drain into $drain"
        }
        lappend drains $drain

        set output ""
        set capacitors {}
        foreach element $elements {
            if {[dict get $element kind] ne "mim" || $drain ni [dict get $element nets]} {
                continue
            }
            set far [lsearch -all -inline -not -exact [dict get $element nets] $drain]
            if {[llength $far] == 1 && [lindex $far 0] in {outp outn}} {
                if {$output ne "" && $far ne $output} {
                    error "the MIM capacitors on $drain reach both OUTP and OUTN"
                }
                set output [lindex $far 0]
                lappend capacitors [dict get $element name]
            }
        }
        if {$output eq ""} {
            error "no MIM capacitor joins $drain, the drain of the transistors on\
                [string toupper $side], to OUTP or OUTN"
        }
        if {$output in $outputs} {
            error "both inputs are compensated to [string toupper $output]"
        }
        lappend outputs $output

        set loads [Between $elements pfet $output vdd]
        if {[llength $loads] == 0} {
            error "no p-channel transistor joins [string toupper $output] to VDD"
        }

        dict set result $side [dict create devices $names drain $drain output $output \
            capacitors $capacitors wiring [Capacitance $elements $drain $output] \
            loads $loads]
    }
    return $result
}

# Capacitance of the plain capacitors on NET, in F, for a differential signal:
# nets in SKIP (at the potential of NET, or counted elsewhere) add nothing,
# the net in OPPOSITE (the other output) adds twice, and every other net
# counts as ground
proc ::adcmeas::ampnet::wireLoad {netlist net skip opposite} {
    set net [string tolower $net]
    set skip [string tolower $skip]
    set opposite [string tolower $opposite]
    set total 0.0
    foreach element [dict get $netlist elements] {
        if {[dict get $element kind] ne "capacitor" || $net ni [dict get $element nets]} {
            continue
        }
        set far [lsearch -all -inline -not -exact [dict get $element nets] $net]
        if {[llength $far] != 1 || [lindex $far 0] in $skip} {
            continue
        }
        set weight [expr {[lindex $far 0] eq $opposite ? 2.0 : 1.0}]
        set total [expr {$total + $weight * [dict get $element value]}]
    }
    return $total
}

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

proc ::adcmeas::ampnet::Element {fields} {
    set name [lindex $fields 0]
    set kind other
    set model ""
    set nets {}
    set value ""
    switch -glob -- $name {
        x* {
            set positional [lsearch -all -inline -not -glob [lrange $fields 1 end] *=*]
            set model [lindex $positional end]
            set nets [lrange $positional 0 end-1]
            if {[string match *pfet* $model]} {
                set kind pfet
            } elseif {[string match *nfet* $model]} {
                set kind nfet
            } elseif {[string match *cap_mim* $model]} {
                set kind mim
            }
            if {$kind in {pfet nfet} && [llength $nets] != 4} {
                error "transistor $name has [llength $nets] nets, not 4"
            }
            if {$kind eq "mim" && [llength $nets] != 2} {
                error "MIM capacitor $name has [llength $nets] nets, not 2"
            }
        }
        c* {
            set kind capacitor
            set nets [lrange $fields 1 2]
            set value [Value [lindex $fields 3] $name]
        }
    }
    dict create name $name kind $kind model $model nets $nets value $value
}

# Source and drain of a transistor, or both plates of a capacitor
proc ::adcmeas::ampnet::Terminals {element} {
    set nets [dict get $element nets]
    if {[dict get $element kind] in {pfet nfet}} {
        return [list [lindex $nets 0] [lindex $nets 2]]
    }
    return $nets
}

proc ::adcmeas::ampnet::Between {elements kind first second} {
    set names {}
    foreach element $elements {
        if {[dict get $element kind] ne $kind} {
            continue
        }
        set terminals [lsort [Terminals $element]]
        if {$terminals eq [lsort [list $first $second]]} {
            lappend names [dict get $element name]
        }
    }
    return $names
}

proc ::adcmeas::ampnet::Capacitance {elements first second} {
    set total 0.0
    foreach element $elements {
        if {[dict get $element kind] eq "capacitor"
                && [lsort [dict get $element nets]] eq [lsort [list $first $second]]} {
            set total [expr {$total + [dict get $element value]}]
        }
    }
    return $total
}

# SPICE number with an optional scale suffix
proc ::adcmeas::ampnet::Value {text name} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 mil 25.4e-6 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)([a-z]*)$} \
            $text -> number suffix]} {
        error "capacitor $name has no plain value (\"$text\")"
    }
    set scale 1.0
    foreach {prefix factor} $scales {
        if {[string match $prefix* $suffix]} {
            set scale $factor
            break
        }
    }
    if {$suffix ne "" && $scale == 1.0} {
        error "capacitor $name has an unknown unit in \"$text\""
    }
    return [expr {double($number) * $scale}]
}
