# ==============================================================================
# command_deck.test         tests of the command bench deck builder
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set testsDir [file dirname [file normalize [info script]]]
set rootDir [file dirname $testsDir]
lappend auto_path [file join $rootDir tcl]
package require adcmeas 1.0

proc writeFile {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# ------------------------------------------------------------------------------
# Scratch project
# ------------------------------------------------------------------------------

set scratch [file join [temporaryDirectory] commanddeck]
file mkdir [file join $scratch benches] [file join $scratch spice]
set netlistPath [file join $scratch cells.spice]
writeFile $netlistPath ".subckt amp INP OUTP\n.ends amp\n.subckt bias IB\n.ends bias\n"
writeFile [file join $scratch spice mdac.sp] "* mdac\n"
set benchDir [file join $scratch benches]
set header /run/header.spice

# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

set deckText {settle: test deck
.include ../build/xschem/amp.spice
.include ../build/xschem/bias.spice
.include ../build/kit/models.spice
.include ../spice/mdac.sp
.param vdd    = 1.8
.param vstep  = 0.2
.param t_end  = {t_amp + 1.65u}
xdut in out amp
xbias ib bias
.control
tran 1n 1u
.endc
.end}

test command-1 {netlist and header replace the xschem and kit includes} -body {
    set deck [::adcmeas::deck::command $deckText $benchDir $header $netlistPath]
    list [regexp {build/} $deck] [regexp -all -line {^\.include /run/header\.spice$} $deck] \
        [regexp -all -line "^\\.include [file join $scratch cells.spice]\$" $deck] \
        [regexp -line "^\\.include [file join $scratch spice mdac.sp]\$" $deck] \
        [regexp -line {\.param vdd} $deck]
} -result {0 1 1 1 0}

test command-2 {parameters replaced, control and end left out} -body {
    set deck [::adcmeas::deck::command $deckText $benchDir $header $netlistPath \
        {vstep 0.05 t_end {{t_amp + 400n}}}]
    list [regexp -line {^\.param vstep  = 0\.05$} $deck] \
        [regexp -line {^\.param t_end  = \{t_amp \+ 400n\}$} $deck] \
        [regexp {\.control|\.endc|tran} $deck] [regexp -line {^\.end$} $deck]
} -result {1 1 0 0}

test command-3 {a parameter that the deck lacks fails} -body {
    ::adcmeas::deck::command $deckText $benchDir $header $netlistPath {vstop 0.05}
} -returnCodes error -result {command deck: no .param line for vstop}

test command-4 {a cell that the netlist lacks fails} -body {
    ::adcmeas::deck::command [string map {bias.spice clockgen.spice} $deckText] \
        $benchDir $header $netlistPath
} -returnCodes error -match glob -result {*includes clockgen, which the sign-off netlist does not define}

test command-5 {a missing netlist fails} -body {
    ::adcmeas::deck::command $deckText $benchDir $header [file join $scratch none.spice]
} -returnCodes error -match glob -result {command deck: cannot read *none.spice}

# ------------------------------------------------------------------------------
# Meter and connections
# ------------------------------------------------------------------------------

set circuit "title\nxdut inp inn outp outn outp outn vdd vss amp\nCl outp 0 1p"
set ports {INP INN OUTP OUTN SENP SENN VDD VSS}

test command-6 {a meter in series with one port, the sense pin left outside} -body {
    lassign [::adcmeas::deck::meter $circuit xdut $ports OUTN] deck source
    list $source [lindex [split $deck \n] 1] [lindex [split $deck \n] 2]
} -result {vxdut_outn {xdut inp inn outp xdut_outn outp outn vdd vss amp} {vxdut_outn xdut_outn outn 0}}

test command-7 {connections of an instance} -body {
    dict get [::adcmeas::deck::connections $circuit xdut $ports] senp
} -result outp

test command-8 {a meter on a port that the subcircuit lacks fails} -body {
    ::adcmeas::deck::meter $circuit xdut $ports OUTQ
} -returnCodes error -result {meter: the subcircuit has no port OUTQ}

test command-9 {an instance with too few nets fails} -body {
    ::adcmeas::deck::connections "title\nxdut inp inn amp" xdut $ports
} -returnCodes error -result {instance xdut has 2 nets for 8 ports}

file delete -force $scratch
cleanupTests
