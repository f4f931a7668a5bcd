# ==============================================================================
# endfit.test               tests of the endpoint fit
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set testsDir [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $testsDir] tcl]
package require adcmeas 1.0

set lsb [expr {1.6 / 1024}]

# Codes with a known gain error, offset and a parabolic bow that vanishes at
# both ends, so the endpoint line carries the gain and offset alone
proc bowedCodes {inputs gainError offset bow} {
    global lsb
    lmap input $inputs {
        expr {512 + $input / $lsb * (1 + $gainError) + $offset
              + $bow * (1 - ($input / 0.7) ** 2)}
    }
}

proc near {actual expected tolerance} {
    expr {abs($actual - $expected) <= $tolerance}
}

set inputs {-0.7 -0.525 -0.35 -0.175 0.0 0.175 0.35 0.525 0.7}

# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

test endfit-1.1 {ideal codes} -body {
    set codes [bowedCodes $inputs 0.0 0.0 0.0]
    set result [::adcmeas::endfit::fit $inputs $codes $lsb]
    list [near [dict get $result inl_max] 0 1e-9] \
        [near [dict get $result offset_lsb] 0 1e-9] \
        [near [dict get $result gain_error_pct] 0 1e-9]
} -result {1 1 1}

test endfit-1.2 {gain error, offset and bow} -body {
    set codes [bowedCodes $inputs 0.02 3.5 1.5]
    set result [::adcmeas::endfit::fit $inputs $codes $lsb]
    set expected [lmap input $inputs {expr {1.5 * (1 - ($input / 0.7) ** 2)}}]
    set inlOk 1
    foreach actual [dict get $result inl] wanted $expected {
        set inlOk [expr {$inlOk && [near $actual $wanted 1e-9]}]
    }
    list $inlOk [near [dict get $result inl_max] 1.5 1e-9] \
        [near [dict get $result offset_lsb] 3.5 1e-9] \
        [near [dict get $result gain_error_pct] 2.0 1e-9]
} -result {1 1 1 1}

test endfit-1.3 {negative bow, gain and offset keep their signs} -body {
    set codes [bowedCodes $inputs -0.01 -2.0 -0.75]
    set result [::adcmeas::endfit::fit $inputs $codes $lsb]
    list [near [dict get $result inl_max] 0.75 1e-9] \
        [near [lindex [dict get $result inl] 4] -0.75 1e-9] \
        [near [dict get $result offset_lsb] -2.0 1e-9] \
        [near [dict get $result gain_error_pct] -1.0 1e-9]
} -result {1 1 1 1}

test endfit-1.4 {inputs given from high to low} -body {
    set reversed [lreverse $inputs]
    set codes [bowedCodes $reversed 0.02 3.5 1.5]
    set result [::adcmeas::endfit::fit $reversed $codes $lsb]
    list [near [dict get $result inl_max] 1.5 1e-9] \
        [near [dict get $result offset_lsb] 3.5 1e-9] \
        [near [dict get $result gain_error_pct] 2.0 1e-9]
} -result {1 1 1}

test endfit-1.5 {rounded codes of eight held inputs} -body {
    set held {-0.75 -0.5 -0.3 -0.1 0.1 0.3 0.5 0.75}
    set codes [lmap code [bowedCodes $held 0.0 0.0 0.0] {expr {round($code)}}]
    set result [::adcmeas::endfit::fit $held $codes $lsb]
    list [expr {[dict get $result inl_max] <= 1.0}] [llength [dict get $result inl]]
} -result {1 8}

test endfit-1.6 {twelve-bit converter} -body {
    set fine [expr {1.6 / 4096}]
    set codes [lmap input $inputs {expr {2048 + $input / $fine + 5}}]
    set result [::adcmeas::endfit::fit $inputs $codes $fine 12]
    near [dict get $result offset_lsb] 5.0 1e-9
} -result 1

# ------------------------------------------------------------------------------
# Errors
# ------------------------------------------------------------------------------

test endfit-2.1 {unequal list lengths} -body {
    ::adcmeas::endfit::fit {-0.7 0 0.7} {64 512} $lsb
} -returnCodes error -match glob -result {*3 inputs but 2 codes*}

test endfit-2.2 {two points} -body {
    ::adcmeas::endfit::fit {-0.7 0.7} {64 960} $lsb
} -returnCodes error -match glob -result {*at least 3 points*}

test endfit-2.3 {equal end inputs} -body {
    ::adcmeas::endfit::fit {0.7 0 0.7} {960 512 960} $lsb
} -returnCodes error -match glob -result {*end inputs are equal*}

test endfit-2.4 {non-numeric code} -body {
    ::adcmeas::endfit::fit {-0.7 0 0.7} {64 x 960} $lsb
} -returnCodes error -match glob -result {*not a number*}

test endfit-2.5 {non-numeric input} -body {
    ::adcmeas::endfit::fit {-0.7 zero 0.7} {64 512 960} $lsb
} -returnCodes error -match glob -result {*not a number*}

test endfit-2.6 {zero LSB} -body {
    ::adcmeas::endfit::fit {-0.7 0 0.7} {64 512 960} 0
} -returnCodes error -match glob -result {*LSB must be positive*}

cleanupTests
