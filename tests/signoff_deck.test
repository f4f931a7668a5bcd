# ==============================================================================
# signoff_deck.test         tests of the sign-off deck builder
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set testsDir [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $testsDir] tcl]
package require adcmeas 1.0

# ------------------------------------------------------------------------------
# Scratch project
# ------------------------------------------------------------------------------

set project [file normalize [file join [temporaryDirectory] signoffproject]]
file mkdir [file join $project benches] [file join $project spice] \
    [file join $project build rtl]

proc writeFile {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

writeFile [file join $project benches macro.sp] [join {
    {.include ../build/kit/models.spice}
    {.include ../build/kit/cells.spice}
    {.include ../build/xschem/amp.spice}
    {.include ../build/xschem/bias.spice}
    {.include ../spice/core.sp}
    {vdd vdd 0 {vdd}}
} \n]
writeFile [file join $project spice core.sp] [join {
    {.include logic.sp}
    {.subckt core a b}
    {.ends}
} \n]
writeFile [file join $project spice logic.sp] \
    ".model seq d_cosim simulation=\"ivlng\" sim_args=\[\"\$ROOT/build/rtl/seq.vvp\"\]\n"
writeFile [file join $project benches read.sp] "let code = 1\n"
writeFile [file join $project benches convert.sp] [join {
    {convert: test deck}
    {.include macro.sp}
    {.param vdd = 1.8}
    {.param stop = 10u}
    {.control}
    {tran 1n $&stop}
    {.include read.sp}
    {.endc}
    {.end}
} \n]
writeFile [file join $project benches nocontrol.sp] \
    "nocontrol: test deck\n.include ../build/xschem/amp.spice\n.end\n"
writeFile [file join $project benches nonetlist.sp] \
    "nonetlist: test deck\n.control\ntran 1n 1u\n.endc\n.end\n"
writeFile [file join $project benches missing.sp] \
    "missing: test deck\n.include ../spice/none.sp\n.control\n.endc\n.end\n"

set header /run/header.spice
set netlist /run/cells.spice

proc build {name} {
    global project header netlist
    split [::adcmeas::deck::signoff [file join $project benches $name.sp] \
        $project $header $netlist] \n
}

# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

test signoff_deck-1.1 {the title line stays first} -body {
    lindex [build convert] 0
} -result {convert: test deck}

test signoff_deck-1.2 {xschem includes become one include of the netlist} -body {
    lsearch -all -inline [build convert] {.include*}
} -result {{.include /run/cells.spice} {.include /run/header.spice}}

test signoff_deck-1.3 {kit fragments, model lines, vdd and .end are dropped} -body {
    set lines [build convert]
    list [lsearch -all [lrange $lines 0 end-1] {*build/kit*}] \
        [lsearch -all $lines {.param vdd*}] [lsearch -all [lrange $lines 0 end-1] {.end}] [lindex $lines end]
} -result {{} {} {} .end}

test signoff_deck-1.4 {nested project includes are inlined with ROOT filled in} -body {
    set lines [build convert]
    list [lsearch -inline [build convert] {.subckt core*}] \
        [string match "*$project/build/rtl/seq.vvp*" [lsearch -inline $lines {.model seq*}]]
} -result {{.subckt core a b} 1}

test signoff_deck-1.5 {the header comes just ahead of the control section} -body {
    set lines [build convert]
    set at [lsearch $lines {.include /run/header.spice}]
    list [lindex $lines [expr {$at + 1}]] [lsearch -inline $lines {let code = 1}] \
        [expr {[lsearch $lines {let code = 1}] > $at}]
} -result {.control {let code = 1} 1}

# ------------------------------------------------------------------------------
# Bad decks
# ------------------------------------------------------------------------------

test signoff_deck-2.1 {a deck with no control section fails} -body {
    build nocontrol
} -returnCodes error -match glob -result {*has no control section}

test signoff_deck-2.2 {a deck that includes no cell netlist fails} -body {
    build nonetlist
} -returnCodes error -match glob -result {*includes no cell netlist}

test signoff_deck-2.3 {a missing include fails} -body {
    build missing
} -returnCodes error -match glob -result {*cannot read */spice/none.sp}

test signoff_deck-2.4 {a missing deck fails} -body {
    build absent
} -returnCodes error -match glob -result {*cannot read */benches/absent.sp}

cleanupTests
