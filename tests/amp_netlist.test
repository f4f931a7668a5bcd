# ==============================================================================
# amp_netlist.test          tests of the amplifier device finder
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set testsDir [file dirname [file normalize [info script]]]
set rootDir [file dirname $testsDir]
lappend auto_path [file join $rootDir tcl]
package require adcmeas 1.0

proc readFile {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc near {actual expected fraction} {
    expr {abs($actual - $expected) <= $fraction * abs($expected)}
}

set flatText [readFile [file join $testsDir cases amp_flat.spice]]
set flat [::adcmeas::ampnet::parse $flatText amp]
set flatRoles [::adcmeas::ampnet::roles $flat]

# The case netlist with one line replaced, or with one line dropped
proc edited {pattern replacement} {
    global flatText
    set count [regsub -line -- $pattern $flatText $replacement text]
    if {$count != 1} {
        error "the edit $pattern matched $count lines"
    }
    ::adcmeas::ampnet::roles [::adcmeas::ampnet::parse $text amp]
}

# ------------------------------------------------------------------------------
# Roles
# ------------------------------------------------------------------------------

test ampnet-1.1 {input devices found whichever terminal is the source, dummy left out} -body {
    list [dict get $flatRoles inp devices] [dict get $flatRoles inp drain] \
        [dict get $flatRoles inn devices] [dict get $flatRoles inn drain]
} -result {{x0 x1} xn {x2 x3} xp}

test ampnet-1.2 {tail net and its devices, one of them written over two lines} -body {
    dict get $flatRoles tail
} -result {net tail devices {x5 x6} supply vdd}

test ampnet-1.3 {MIM units of either orientation and the wiring beside them} -body {
    list [dict get $flatRoles inp output] [dict get $flatRoles inp capacitors] \
        [dict get $flatRoles inp wiring] \
        [dict get $flatRoles inn output] [dict get $flatRoles inn capacitors] \
        [dict get $flatRoles inn wiring]
} -result {outn {x7 x8} 7.5e-14 outp {x9 x10} 7.4e-14}

test ampnet-1.4 {second-stage loads, the switch between the outputs left out} -body {
    list [dict get $flatRoles inp loads] [dict get $flatRoles inn loads]
} -result {x11 x12}

test ampnet-1.5 {ports and a continued line} -body {
    set element [lindex [dict get $flat elements] 5]
    list [lrange [dict get $flat ports] 0 3] [dict get $element name] \
        [dict get $element kind] [dict get $element nets]
} -result {{inp inn outp outn} x5 pfet {vdd vbp tail vdd}}

# ------------------------------------------------------------------------------
# Wiring load
# ------------------------------------------------------------------------------

# OUTP: 30 fF to VSS and twice 7 fF to OUTN; X and the sense pin add nothing
test ampnet-2.1 {wiring load on OUTP} -body {
    near [::adcmeas::ampnet::wireLoad $flat OUTP {xp senp} outn] 44e-15 1e-9
} -result 1

test ampnet-2.2 {wiring load on OUTN, unit suffix read} -body {
    near [::adcmeas::ampnet::wireLoad $flat outn {xn} outp] 57e-15 1e-9
} -result 1

test ampnet-2.3 {the other output counted once when it is not named opposite} -body {
    near [::adcmeas::ampnet::wireLoad $flat outp {xp senp} none] 37e-15 1e-9
} -result 1

# ------------------------------------------------------------------------------
# Missing devices
# ------------------------------------------------------------------------------

test ampnet-3.1 {no device on INP} -body {
    set text [string map {"tail INP" "tail INQ" "xn INP" "xn INQ"} $flatText]
    ::adcmeas::ampnet::roles [::adcmeas::ampnet::parse $text amp]
} -returnCodes error -match glob -result {no transistor has its gate on INP}

test ampnet-3.11 {a hierarchical cell is named as such} -body {
    ::adcmeas::ampnet::roles [::adcmeas::ampnet::parse \
        ".subckt amp INP INN OUTP OUTN VDD VSS\nxota INP INN OUTP OUTN VDD VSS ota\n.ends" amp]
} -returnCodes error -result {no transistor has its gate on INP (the cell holds subcircuit\
    instances, and only a flat netlist is read)}

test ampnet-3.2 {no tail device to VDD} -body {
    set text [regsub -all -line {^X[56] .*\n(\+.*\n)?} $flatText {}]
    ::adcmeas::ampnet::roles [::adcmeas::ampnet::parse $text amp]
} -returnCodes error -match glob -result {no p-channel transistor joins the tail net tail to VDD}

test ampnet-3.3 {no MIM on one drain} -body {
    set text [regsub -all -line {^X(7|8) .*\n} $flatText {}]
    ::adcmeas::ampnet::roles [::adcmeas::ampnet::parse $text amp]
} -returnCodes error -match glob -result {no MIM capacitor joins xn*INP*}

test ampnet-3.4 {no second-stage load} -body {
    edited {^X12 .*$} {X12 VDD vbp o1p VDD sky130_fd_pr__pfet_01v8 w=5 l=2.5}
} -returnCodes error -match glob -result {no p-channel transistor joins OUTP to VDD}

test ampnet-3.5 {an n-channel input pair is not covered} -body {
    edited {^X1 .*$} {X1 xn INP tail VSS sky130_fd_pr__nfet_01v8 w=5 l=1}
} -returnCodes error -match glob -result {*n-channel*}

test ampnet-3.6 {fingers of one input that drain into two nets} -body {
    edited {^X1 .*$} {X1 xq INP tail tail sky130_fd_pr__pfet_01v8_lvt w=5 l=1}
} -returnCodes error -match glob -result {the transistors on INP drain into both *}

test ampnet-3.7 {no subcircuit of that name} -body {
    ::adcmeas::ampnet::parse $flatText ota
} -returnCodes error -result {netlist has no subcircuit ota}

test ampnet-3.8 {both drains compensated to one output} -body {
    edited {^X9 .*$} {X9 xp OUTN sky130_fd_pr__cap_mim_m3_1 l=13.5 w=13.5}
} -returnCodes error -match glob -result {*both OUTP and OUTN*}

test ampnet-3.9 {a port missing} -body {
    ::adcmeas::ampnet::roles [::adcmeas::ampnet::parse \
        [string map {".subckt amp INP INN" ".subckt amp INP INX"} $flatText] amp]
} -returnCodes error -result {amplifier has no port INN}

test ampnet-3.10 {a capacitor value that is no number} -body {
    ::adcmeas::ampnet::parse [string map {"Cw2 OUTP VSS 3e-14" "Cw2 OUTP VSS cload"} $flatText] amp
} -returnCodes error -match glob -result {capacitor cw2 has no plain value*}

cleanupTests
