# ==============================================================================
# spectrum.test             tests of the SNDR measurement
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set testsDir [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $testsDir] tcl]
package require adcmeas 1.0

# A sine of CYCLES cycles in COUNT samples with a second tone of relative
# amplitude SPUR at SPURCYCLES, so SNDR is -20 log10(SPUR) exactly
proc twoTones {count cycles spur spurCycles {offset 0.0}} {
    set pi 3.141592653589793
    for {set i 0} {$i < $count} {incr i} {
        lappend samples [expr {$offset + sin(2 * $pi * $cycles * $i / $count)
            + $spur * sin(2 * $pi * $spurCycles * $i / $count + 0.3)}]
    }
    return $samples
}

proc near {actual expected tolerance} {
    expr {abs($actual - $expected) <= $tolerance}
}

# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

test spectrum-1.1 {one spur at 1% gives 40 dB} -body {
    set result [::adcmeas::spectrum::sndr [twoTones 1024 41 0.01 123]]
    list [near [dict get $result sndr_db] 40.0 0.01] [dict get $result signal_bin]
} -result {1 41}

test spectrum-1.2 {a spur twice as large reads 6 dB less} -body {
    set result [::adcmeas::spectrum::sndr [twoTones 1024 41 0.02 123]]
    near [dict get $result sndr_db] 33.98 0.01
} -result 1

test spectrum-1.3 {a DC offset is not noise} -body {
    set result [::adcmeas::spectrum::sndr [twoTones 1024 41 0.01 123 512.0]]
    near [dict get $result sndr_db] 40.0 0.01
} -result 1

test spectrum-1.4 {the larger tone is the signal in either order} -body {
    set low  [::adcmeas::spectrum::sndr [twoTones 1024 41 0.1 300]]
    set high [::adcmeas::spectrum::sndr [twoTones 1024 300 0.1 41]]
    list [dict get $low signal_bin] [dict get $high signal_bin] \
        [near [dict get $low sndr_db] 20.0 0.01] [near [dict get $high sndr_db] 20.0 0.01]
} -result {41 300 1 1}

test spectrum-1.5 {ideal 10-bit quantiser near 6.02 N + 1.76 dB} -body {
    set pi 3.141592653589793
    set codes {}
    for {set i 0} {$i < 4096} {incr i} {
        lappend codes [expr {round(511.5 + 511.5 * sin(2 * $pi * 163 * $i / 4096))}]
    }
    set sndr [dict get [::adcmeas::spectrum::sndr $codes] sndr_db]
    expr {$sndr > 61.0 && $sndr < 62.8}
} -result 1

# ------------------------------------------------------------------------------
# Bad records
# ------------------------------------------------------------------------------

test spectrum-2.1 {a record that is not a power of 2 fails} -body {
    ::adcmeas::spectrum::sndr [twoTones 1000 41 0.01 123]
} -returnCodes error -match glob -result {record of 1000 samples*}

test spectrum-2.2 {a garbled sample fails} -body {
    set samples [twoTones 64 5 0.01 17]
    lset samples 10 x1.5
    ::adcmeas::spectrum::sndr $samples
} -returnCodes error -match glob -result {sample "x1.5"*}

test spectrum-2.3 {an empty record fails} -body {
    ::adcmeas::spectrum::sndr {}
} -returnCodes error -match glob -result {record of 0 samples*}

cleanupTests
