# ==============================================================================
# endfit.tcl                endpoint fit of a converter transfer
# ==============================================================================

package provide adcmeas 1.0

namespace eval ::adcmeas::endfit {
    namespace export fit
}

# The line runs through the first and last (input, code) pairs. INL is each
# code less that line, in LSB. Offset is the line at zero input less the
# ideal mid code 2^(BITS-1), and gain error is the line slope against 1/LSB,
# in percent. Neither is trimmed.
proc ::adcmeas::endfit::fit {inputs codes lsb {bits 10}} {
    if {[llength $inputs] != [llength $codes]} {
        error "[llength $inputs] inputs but [llength $codes] codes"
    }
    if {[llength $inputs] < 3} {
        error "endpoint fit needs at least 3 points"
    }
    foreach input $inputs code $codes {
        CheckNumber input $input
        CheckNumber code $code
    }
    CheckNumber LSB $lsb
    if {$lsb <= 0} {
        error "LSB must be positive, got $lsb"
    }
    if {![string is integer -strict $bits] || $bits < 1} {
        error "bit count \"$bits\" is not a positive integer"
    }

    set firstInput [lindex $inputs 0]
    set lastInput  [lindex $inputs end]
    if {$firstInput == $lastInput} {
        error "end inputs are equal"
    }
    set firstCode [lindex $codes 0]
    set slope [expr {([lindex $codes end] - $firstCode) / double($lastInput - $firstInput)}]

    set inl {}
    set inlMax 0.0
    foreach input $inputs code $codes {
        set deviation [expr {$code - ($firstCode + $slope * ($input - $firstInput))}]
        lappend inl $deviation
        set inlMax [expr {max($inlMax, abs($deviation))}]
    }

    set offset [expr {$firstCode - $slope * $firstInput - 2 ** ($bits - 1)}]
    set gainError [expr {($slope * $lsb - 1.0) * 100.0}]
    return [dict create \
        inl            $inl \
        inl_max        $inlMax \
        offset_lsb     $offset \
        gain_error_pct $gainError]
}

proc ::adcmeas::endfit::CheckNumber {name value} {
    if {![string is double -strict $value] || $value != $value
            || abs($value) > 1.7976931348623157e308} {
        error "$name \"$value\" is not a number"
    }
}
