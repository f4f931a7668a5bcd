# ==============================================================================
# stage.test                tests of the stage gain and offset fit
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set testsDir [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $testsDir] tcl]
package require adcmeas 1.0

set reference 0.8

# Digits and residues of one conversion of INPUT through a stage of gain GAIN
# and offset OFFSET, with decisions at +/- Vref/4
proc chain {input gain offset {phases 10}} {
    global reference
    set digits {}
    set residues {}
    set held $input
    for {set phase 0} {$phase < $phases} {incr phase} {
        set digit [expr {$held > $reference / 4 ? 1 : ($held < -$reference / 4 ? -1 : 0)}]
        set held [expr {$gain * ($held - $digit * $reference / 2.0 + $offset)}]
        lappend digits $digit
        lappend residues $held
    }
    return [list $digits $residues]
}

proc near {actual expected tolerance} {
    expr {abs($actual - $expected) <= $tolerance}
}


# A residue run's output as ngspice prints it: strobes 0 to 2 come before
# the first amplify phase ends, so the residue of phase K is residue_mv_K+2
proc runOutput {digits residues} {
    set lines {}
    lappend lines "residue_mv_0 = 2.1E-05" "digit_0 = 0" "residue_mv_1 = -3E-06" "digit_1 = 1"
    lappend lines "residue_mv_2 = 4E-06" "digit_2 = [lindex $digits 0]"
    set strobe 3
    foreach residue $residues digit [lrange $digits 1 end] {
        lappend lines "residue_mv_$strobe = [expr {$residue * 1e3}]" "digit_$strobe = $digit"
        incr strobe
    }
    lappend lines "code = 1.0180000000e+03"
    return [join $lines \n]
}

# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

test stage-1.1 {gain over 2 and a positive offset} -body {
    lassign [chain 0.7677 2.0012 1.5e-3] digits residues
    set result [::adcmeas::stage::fit 0.7677 $digits $residues $reference]
    list [near [dict get $result gain] 2.0012 1e-9] \
        [near [dict get $result offset] 1.5e-3 1e-9] \
        [near [dict get $result rms] 0 1e-9] [dict get $result count]
} -result {1 1 1 10}

test stage-1.2 {gain under 2 and a negative offset keep their signs} -body {
    lassign [chain -0.7723 1.9991 -2.5e-3] digits residues
    set result [::adcmeas::stage::fit -0.7723 $digits $residues $reference]
    list [near [dict get $result gain] 1.9991 1e-9] \
        [near [dict get $result offset] -2.5e-3 1e-9]
} -result {1 1}

test stage-1.3 {the offset is referred to the held value, not to the residue} -body {
    lassign [chain 0.31 2.0 4e-3] digits residues
    set offset [dict get [::adcmeas::stage::fit 0.31 $digits $residues $reference] offset]
    list [near $offset 4e-3 1e-9] [expr {abs($offset - 8e-3) > 1e-3}]
} -result {1 1}

test stage-1.4 {the DAC level is half the reference} -body {
    # with the level taken as the whole reference, the first residue of an
    # input over Vref/4 would come out 0.4 V lower
    set digits {1 0 -1}
    set residues {-0.3 -0.6 -0.4}
    set result [::adcmeas::stage::fit 0.25 $digits $residues $reference]
    list [near [dict get $result gain] 2.0 1e-9] [near [dict get $result offset] 0 1e-9]
} -result {1 1}

# one of ten residues 1 mV off: the line takes up part of it, so the spread
# lies under 1 mV over the square root of ten
test stage-1.5 {a residue off the line shows in the spread} -body {
    lassign [chain 0.7677 2.0 0.0] digits residues
    lset residues end [expr {[lindex $residues end] + 1e-3}]
    set rms [dict get [::adcmeas::stage::fit 0.7677 $digits $residues $reference] rms]
    list [expr {$rms > 2e-4}] [expr {$rms < 1e-3 / sqrt(10)}]
} -result {1 1}

test stage-2.1 {largest difference, larger one first in either list} -body {
    list [::adcmeas::stage::worst {5 1 -3} {2 2 -3}] \
        [::adcmeas::stage::worst {2 2 -3} {5 1 -3}] \
        [::adcmeas::stage::worst {1 2 3} {1 2 -1.5}] \
        [::adcmeas::stage::worst {1 2 -1.5} {1 2 3}]
} -result {3.0 3.0 4.5 4.5}

test stage-2.2 {equal lists differ by nothing} -body {
    ::adcmeas::stage::worst {75 390} {75 390}
} -result 0.0

test stage-3.1 {chain read from a residue run, in volts} -body {
    lassign [chain 0.7917 2.0011 -1e-5] digits residues
    set read [::adcmeas::stage::chain [runOutput [concat $digits 1] $residues] 10]
    set residuesOk 1
    foreach actual [dict get $read residues] wanted $residues {
        set residuesOk [expr {$residuesOk && [near $actual $wanted 1e-12]}]
    }
    list [expr {[dict get $read digits] == $digits}] $residuesOk \
        [llength [dict get $read residues]]
} -result {1 1 10}

test stage-3.2 {the read chain gives back the stage it came from} -body {
    lassign [chain -0.7368 1.9994 2e-3] digits residues
    set read [::adcmeas::stage::chain [runOutput [concat $digits 0] $residues] 10]
    set result [::adcmeas::stage::fit -0.7368 [dict get $read digits] \
        [dict get $read residues] $reference]
    list [near [dict get $result gain] 1.9994 1e-9] [near [dict get $result offset] 2e-3 1e-9]
} -result {1 1}

# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

test stage-4.1 {a residue that is no number} -body {
    ::adcmeas::stage::fit 0.5 {1 0 1} {0.2 nan 0.1} $reference
} -returnCodes error -result {residue "nan" is not a number}

test stage-4.2 {a digit out of the stage's three} -body {
    ::adcmeas::stage::fit 0.5 {1 2 1} {0.2 0.4 0.1} $reference
} -returnCodes error -result {digit "2" is not -1, 0 or 1}

test stage-4.3 {lists of different lengths} -body {
    ::adcmeas::stage::fit 0.5 {1 0 1} {0.2 0.4} $reference
} -returnCodes error -result {3 digits but 2 residues}

test stage-4.4 {too few residues} -body {
    ::adcmeas::stage::fit 0.5 {1 0} {0.2 0.4} $reference
} -returnCodes error -result {a fit needs at least 3 residues}

test stage-4.5 {held levels that do not spread} -body {
    ::adcmeas::stage::fit 0.0 {0 0 0} {0.0 0.0 0.0} $reference
} -returnCodes error -result {the held levels do not spread, so the gain is not defined}

test stage-4.6 {a reference that is not positive} -body {
    ::adcmeas::stage::fit 0.5 {1 0 1} {0.2 0.4 0.1} -0.8
} -returnCodes error -result {reference must be positive, got -0.8}

test stage-4.7 {an inverted chain} -body {
    ::adcmeas::stage::fit 0.1 {0 0 0} {-0.2 0.4 -0.8} $reference
} -returnCodes error -match glob -result {the residues fall as the held level rises*}

test stage-4.8 {a residue run cut short} -body {
    lassign [chain 0.7917 2.0 0.0] digits residues
    ::adcmeas::stage::chain [runOutput [lrange $digits 0 6] [lrange $residues 0 5]] 10
} -returnCodes error -result {0 lines for residue_mv_9, not one}

test stage-4.9 {a residue printed twice} -body {
    lassign [chain 0.7917 2.0 0.0] digits residues
    set output [runOutput [concat $digits 1] $residues]
    ::adcmeas::stage::chain "$output\nresidue_mv_5 = 1.0" 10
} -returnCodes error -result {2 lines for residue_mv_5, not one}

test stage-4.10 {a garbled residue in the run} -body {
    lassign [chain 0.7917 2.0 0.0] digits residues
    set output [runOutput [concat $digits 1] $residues]
    regsub -line {^residue_mv_4 = .*$} $output {residue_mv_4 = 76x.5} output
    ::adcmeas::stage::chain $output 10
} -returnCodes error -result {residue_mv_4 "76x.5" is not a number}

test stage-4.11 {lists of different lengths to compare} -body {
    ::adcmeas::stage::worst {1 2} {1}
} -returnCodes error -result {2 values against 1}

test stage-4.12 {a garbled value to compare} -body {
    ::adcmeas::stage::worst {1 2x} {1 2}
} -returnCodes error -result {value "2x" is not a number}

test stage-4.13 {nothing to compare} -body {
    ::adcmeas::stage::worst {} {}
} -returnCodes error -result {no values to compare}

cleanupTests
