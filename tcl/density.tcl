# ==============================================================================
# density.tcl               DNL from a code-density ramp
# ==============================================================================

package provide adcmeas 1.0

namespace eval ::adcmeas::density {
    namespace export dnl
}

# The end codes take the over-range and are left out. Each inner code's DNL
# is its hit count over the mean of the inner codes, less one, in LSB.
proc ::adcmeas::density::dnl {codes bits} {
    if {![string is integer -strict $bits] || $bits < 2} {
        error "bit count \"$bits\" is not an integer of at least 2"
    }
    set top [expr {(1 << $bits) - 1}]
    set hits [lrepeat [expr {$top + 1}] 0]
    foreach code $codes {
        if {![string is integer -strict $code] || $code < 0 || $code > $top} {
            error "code \"$code\" is not a $bits-bit code"
        }
        lset hits $code [expr {[lindex $hits $code] + 1}]
    }
    set inner [lrange $hits 1 end-1]
    set mean [expr {[tcl::mathop::+ {*}$inner] / double([llength $inner])}]
    if {$mean < 4.0} {
        error [format "%.2f hits for each code, under the 4 that DNL needs" $mean]
    }

    set dnl {}
    set worst 0.0
    set worstCode 1
    set code 1
    foreach count $inner {
        set value [expr {$count / $mean - 1.0}]
        lappend dnl $value
        if {abs($value) > abs($worst)} {
            set worst $value
            set worstCode $code
        }
        incr code
    }
    return [dict create \
        dnl        $dnl \
        dnl_max    [expr {abs($worst)}] \
        worst      $worst \
        worst_code $worstCode \
        hits_mean  $mean]
}
