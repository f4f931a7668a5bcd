# ==============================================================================
# density.test              tests of the code-density DNL
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set testsDir [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $testsDir] tcl]
package require adcmeas 1.0

# HITS hits on every code of a BITS-bit converter, with the counts of the
# codes in CHANGES (code count ...) replaced
proc histogram {bits hits changes} {
    set counts [lrepeat [expr {1 << $bits}] $hits]
    foreach {code count} $changes {
        lset counts $code $count
    }
    set codes {}
    set code 0
    foreach count $counts {
        lappend codes {*}[lrepeat $count $code]
        incr code
    }
    return $codes
}

proc near {actual expected tolerance} {
    expr {abs($actual - $expected) <= $tolerance}
}

# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

test density-1.1 {even hits give zero DNL} -body {
    dict get [::adcmeas::density::dnl [histogram 4 20 {}] 4] dnl_max
} -result 0.0

test density-1.2 {a wide and a narrow code, the narrow one worst} -body {
    # 14 inner codes: one at 26, one at 8, the rest at 20, mean 19.57
    set result [::adcmeas::density::dnl [histogram 4 20 {3 26 9 8}] 4]
    list [dict get $result worst_code] [near [dict get $result worst] [expr {8 / (274 / 14.0) - 1}] 1e-9]
} -result {9 1}

test density-1.3 {the same codes in the other order} -body {
    set result [::adcmeas::density::dnl [histogram 4 20 {3 8 9 26}] 4]
    list [dict get $result worst_code] [near [dict get $result dnl_max] [expr {1 - 8 / (274 / 14.0)}] 1e-9]
} -result {3 1}

test density-1.4 {a code twice as wide reads near +1 LSB} -body {
    set result [::adcmeas::density::dnl [histogram 6 40 {30 80}] 6]
    near [dict get $result worst] [expr {80 / ((40 * 61 + 80) / 62.0) - 1}] 1e-9
} -result 1

test density-1.5 {a missing code reads -1 LSB} -body {
    dict get [::adcmeas::density::dnl [histogram 4 20 {7 0}] 4] worst_code
} -result 7

test density-1.6 {end codes take the over-range and are left out} -body {
    dict get [::adcmeas::density::dnl [histogram 4 20 {0 500 15 300}] 4] dnl_max
} -result 0.0

# ------------------------------------------------------------------------------
# Bad records
# ------------------------------------------------------------------------------

test density-2.1 {a code out of range fails} -body {
    ::adcmeas::density::dnl [list {*}[histogram 4 20 {}] 16] 4
} -returnCodes error -match glob -result {code "16" is not a 4-bit code}

test density-2.2 {a garbled code fails} -body {
    ::adcmeas::density::dnl [list {*}[histogram 4 20 {}] 7x] 4
} -returnCodes error -match glob -result {code "7x"*}

test density-2.3 {too few hits fail} -body {
    ::adcmeas::density::dnl [histogram 4 2 {}] 4
} -returnCodes error -match glob -result {*under the 4 that DNL needs}

cleanupTests
