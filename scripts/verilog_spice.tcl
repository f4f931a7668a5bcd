#!/usr/bin/env tclsh
# ==============================================================================
# verilog_spice.tcl         gate-level Verilog to a SPICE subcircuit
# ==============================================================================

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require adcmeas 1.0
namespace import ::adcmeas::script::*
::adcmeas::script::setup verilog_spice

# ------------------------------------------------------------------------------
# Verilog
# ------------------------------------------------------------------------------

proc tokens {text} {
    regsub -all {\(\*.*?\*\)} $text { } text
    regsub -all {/\*.*?\*/} $text { } text
    regsub -all {//[^\n]*} $text { } text
    set result {}
    set pattern {\\\S+|[A-Za-z_][A-Za-z0-9_$]*|[0-9]+'[bBhHdD][0-9a-fA-FxXzZ_]+|[0-9]+|[().,;:\[\]=]|\S}
    foreach token [regexp -all -inline $pattern $text] {
        lappend result $token
    }
    return $result
}

# one bit of a net: a scalar, an escaped name or NAME[INDEX]
proc netRef {tokens indexName widths} {
    upvar $indexName index
    set name [lindex $tokens $index]
    incr index
    if {[regexp {^[0-9]+'} $name]} {
        fail "constant $name in the netlist; tie cells are expected"
    }
    if {[string index $name 0] eq "\\"} {
        return [string range $name 1 end]
    }
    if {![regexp {^[A-Za-z_]} $name]} {
        fail "\"$name\" is not a net"
    }
    if {[lindex $tokens $index] eq "\["} {
        set bit [lindex $tokens $index+1]
        if {[lindex $tokens $index+2] ne "\]" || ![string is integer -strict $bit]} {
            fail "bad bit select of $name"
        }
        incr index 3
        return "$name\[$bit\]"
    }
    if {[dict exists $widths $name] && [llength [dict get $widths $name]] > 1} {
        fail "bus $name is connected whole, not bit by bit"
    }
    return $name
}

proc expect {tokens indexName wanted} {
    upvar $indexName index
    set token [lindex $tokens $index]
    if {$token ne $wanted} {
        fail "expected \"$wanted\" but found \"$token\" at token $index"
    }
    incr index
}

# the bits of a declaration [MSB:LSB] NAME, most significant first
proc bits {name msb lsb} {
    if {$msb eq ""} {
        return [list $name]
    }
    set result {}
    set step [expr {$msb >= $lsb ? -1 : 1}]
    for {set bit $msb} {$bit != $lsb + $step} {incr bit $step} {
        lappend result "$name\[$bit\]"
    }
    return $result
}

proc parse {text} {
    set tokens [tokens $text]
    set index 0
    set module ""
    set ports {}
    set widths [dict create]
    set aliases {}
    set instances {}

    while {$index < [llength $tokens]} {
        set word [lindex $tokens $index]
        switch -- $word {
            module {
                if {$module ne ""} {
                    fail "more than one module"
                }
                set module [lindex $tokens $index+1]
                incr index 2
                expect $tokens index (
                while {[lindex $tokens $index] ne ")"} {
                    set token [lindex $tokens $index]
                    if {$token ne ","} {
                        lappend ports [string trimleft $token \\]
                    }
                    incr index
                    if {$index >= [llength $tokens]} {
                        fail "unterminated port list"
                    }
                }
                incr index
                expect $tokens index ";"
            }
            input - output - wire {
                incr index
                set msb ""
                set lsb ""
                if {[lindex $tokens $index] eq "\["} {
                    set msb [lindex $tokens $index+1]
                    set lsb [lindex $tokens $index+3]
                    if {![string is integer -strict $msb] || ![string is integer -strict $lsb]} {
                        fail "bad range in a $word declaration"
                    }
                    incr index 5
                }
                while 1 {
                    set name [string trimleft [lindex $tokens $index] \\]
                    incr index
                    # Yosys declares every port again as a wire
                    if {$word ne "wire" || ![dict exists $widths $name]} {
                        dict set widths $name [bits $name $msb $lsb]
                    }
                    if {[lindex $tokens $index] eq ","} {
                        incr index
                        continue
                    }
                    break
                }
                expect $tokens index ";"
            }
            assign {
                incr index
                set left [netRef $tokens index $widths]
                expect $tokens index =
                set right [netRef $tokens index $widths]
                expect $tokens index ";"
                lappend aliases $left $right
            }
            endmodule {
                incr index
            }
            default {
                if {![regexp {^[A-Za-z_]} $word]} {
                    fail "unexpected \"$word\" at token $index"
                }
                set cell $word
                set name [string trimleft [lindex $tokens $index+1] \\]
                incr index 2
                expect $tokens index (
                set pins [dict create]
                while {[lindex $tokens $index] ne ")"} {
                    expect $tokens index .
                    set pin [lindex $tokens $index]
                    incr index
                    expect $tokens index (
                    if {[lindex $tokens $index] ne ")"} {
                        dict set pins $pin [netRef $tokens index $widths]
                    }
                    expect $tokens index )
                    if {[lindex $tokens $index] eq ","} {
                        incr index
                    }
                    if {$index >= [llength $tokens]} {
                        fail "unterminated instance $name"
                    }
                }
                incr index
                expect $tokens index ";"
                lappend instances [list $cell $name $pins]
            }
        }
    }
    if {$module eq ""} {
        fail "no module in the netlist"
    }

    set portBits {}
    foreach port $ports {
        if {![dict exists $widths $port]} {
            fail "port $port is not declared"
        }
        lappend portBits {*}[dict get $widths $port]
    }
    list $module $portBits $aliases $instances
}

# ------------------------------------------------------------------------------
# Nets
# ------------------------------------------------------------------------------

# An assign joins two nets into one. The port's name wins, so the
# subcircuit's pins keep their names.
proc joinNets {aliases portBits} {
    set parent [dict create]
    foreach {left right} $aliases {
        set left [rootOf $parent $left]
        set right [rootOf $parent $right]
        if {$left eq $right} {
            continue
        }
        set leftPort [expr {$left in $portBits}]
        set rightPort [expr {$right in $portBits}]
        if {$leftPort && $rightPort} {
            fail "ports $left and $right are joined by an assign"
        }
        if {$rightPort} {
            dict set parent $left $right
        } else {
            dict set parent $right $left
        }
    }
    return $parent
}

proc rootOf {parent net} {
    while {[dict exists $parent $net]} {
        set net [dict get $parent $net]
    }
    return $net
}

# SPICE names ignore case and stop at brackets, so every other character
# becomes an underscore and two nets that then meet are an error.
proc spiceName {net namesName} {
    upvar $namesName names
    regsub -all {[^A-Za-z0-9_]} $net _ name
    set key [string tolower $name]
    if {[dict exists $names $key] && [dict get $names $key] ne $net} {
        fail "nets [dict get $names $key] and $net both become $name"
    }
    dict set names $key $net
    return $name
}

# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

# The port list gives the module's ports bit by bit (dout[9] ... dout[0]) in
# the order of the subcircuit's pins, so a wrapper can rely on it.
if {[llength $argv] != 4} {
    fail "usage: verilog_spice.tcl NETLIST KIT_SPICE PORTS OUTPUT"
}
lassign $argv netlistPath kitPath order outputPath

set kit [::adcmeas::script::subcktPins [slurp $kitPath]]
if {[dict size $kit] == 0} {
    fail "no .subckt in $kitPath"
}
lassign [parse [slurp $netlistPath]] module portBits aliases instances

if {[lsort $order] ne [lsort $portBits] || [llength $order] != [llength $portBits]} {
    fail "the ports given are not the module's: module has {$portBits}"
}
set parent [joinNets $aliases $portBits]

# Outputs that a cell leaves open get a net of their own. Any other pin left
# open is an error.
set openOutputs {X Y Q Q_N HI LO COUT SUM}
set power {VPWR VDD VPB VDD VGND VSS VNB VSS}

set names [dict create]
set lines {}
lappend lines "* [file tail $outputPath]  written by make from [file tail $netlistPath] with scripts/verilog_spice.tcl"
set header ".subckt $module"
foreach bit $order {
    append header " [spiceName $bit names]"
}
append header " VDD VSS"
lappend lines $header

set instanceNames [dict create]
foreach instance $instances {
    lassign $instance cell name pins
    if {![dict exists $kit $cell]} {
        fail "cell $cell of $name is not in the kit"
    }
    set line [spiceName "X$name" instanceNames]
    foreach pin [dict get $kit $cell] {
        if {[dict exists $power $pin]} {
            append line " [dict get $power $pin]"
        } elseif {[dict exists $pins $pin]} {
            append line " [spiceName [rootOf $parent [dict get $pins $pin]] names]"
            dict unset pins $pin
        } elseif {$pin in $openOutputs} {
            append line " [spiceName open_${name}_$pin names]"
        } else {
            fail "pin $pin of $name ($cell) is not connected"
        }
    }
    if {[dict size $pins] > 0} {
        fail "$cell has no pin [join [dict keys $pins] {, }] (instance $name)"
    }
    lappend lines "$line $cell"
}
lappend lines ".ends $module"

set channel [open $outputPath w]
puts $channel [join $lines \n]
close $channel
