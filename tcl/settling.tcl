# ==============================================================================
# settling.tcl              step settling, slew and time constant
# ==============================================================================

package provide adcmeas 1.0

namespace eval ::adcmeas::settle {
    namespace export time slew fit worst

    # Level spacing for the slew search, fraction of peak that still slews,
    # and the error range of the exponential tail
    variable levelStep    0.05
    variable levelTop     0.95
    variable slewFraction 0.9
    variable tailTop      0.3
    variable tailBottom   0.001
}

# Every time returned here is measured from T0, in seconds.

proc ::adcmeas::settle::time {times values t0 band {final ""}} {
    CheckRecord $times $values
    CheckStart $times $t0
    CheckNumber band $band
    if {$band <= 0} {
        error "settling band must be positive, got $band"
    }
    if {$final eq ""} {
        set final [lindex $values end]
    }
    CheckNumber final $final

    # Last point outside the band
    set count [llength $values]
    set last -1
    for {set index [expr {$count - 1}]} {$index >= 0} {incr index -1} {
        if {abs([lindex $values $index] - $final) > $band} {
            set last $index
            break
        }
    }
    if {$last == $count - 1} {
        error "signal is still outside the band at the end of the record"
    }
    if {$last < 0} {
        return 0.0
    }

    # Band entry between that point and the next
    set errorBefore [expr {[lindex $values $last] - $final}]
    set errorAfter  [expr {[lindex $values $last+1] - $final}]
    set level [expr {$errorBefore > 0 ? $band : -$band}]
    set timeBefore [lindex $times $last]
    set timeAfter  [lindex $times $last+1]
    set entry [expr {$timeBefore + ($timeAfter - $timeBefore)
                     * ($level - $errorBefore) / ($errorAfter - $errorBefore)}]
    return [expr {max(0.0, $entry - $t0)}]
}

proc ::adcmeas::settle::slew {times values t0 {from 0.1} {to 0.9}} {
    CheckRecord $times $values
    CheckStart $times $t0
    CheckNumber from $from
    CheckNumber to $to
    if {!($from >= 0 && $from < $to && $to <= 1)} {
        error "slew fractions must satisfy 0 <= from < to <= 1, got $from and $to"
    }

    set start [ValueAt $times $values $t0]
    set step [expr {[lindex $values end] - $start}]
    if {$step == 0} {
        error "step is zero"
    }

    set timeFrom [Crossing $times $values $t0 $start [expr {$start + $from * $step}] $step]
    set timeTo   [Crossing $times $values $t0 $start [expr {$start + $to * $step}] $step]
    if {$timeTo <= $timeFrom} {
        error "step edge is not resolved by the time points"
    }
    return [expr {($to - $from) * $step / ($timeTo - $timeFrom)}]
}

# First-order fit of a step: slewing, then an exponential tail.
#
# The record is cut at the first crossings of levels every 5% of the step, up
# to 95%, and the mean slope of each 5% segment is taken. The slewing part is
# the run of adjacent segments around the steepest one whose slope is at least
# 90% of it. Its mean slope is the slew rate and its last crossing is t_slew.
# The segments smooth out timestep noise and short spikes from clock
# feedthrough. tau comes from a least-squares line through ln|v - final|
# against time, over the contiguous points after t_slew whose error lies
# between 0.1% of the step and the smaller of 30% of the step and half the
# error at t_slew. The halving keeps the bend at the end of slewing out of the
# fit. Ringing through zero ends the tail early, so the fit suits monotonic
# settling only.
proc ::adcmeas::settle::fit {times values t0 {final ""}} {
    variable levelStep
    variable levelTop
    variable slewFraction
    variable tailTop
    variable tailBottom

    CheckRecord $times $values
    CheckStart $times $t0
    if {$final eq ""} {
        set final [lindex $values end]
    }
    CheckNumber final $final
    set start [ValueAt $times $values $t0]
    set step [expr {$final - $start}]
    if {$step == 0} {
        error "step is zero"
    }

    # Level crossings and segment slopes
    set levelCount [expr {round($levelTop / $levelStep)}]
    set crossings [list $t0]
    for {set level 1} {$level <= $levelCount} {incr level} {
        lappend crossings [Crossing $times $values $t0 $start \
            [expr {$start + $level * $levelStep * $step}] $step]
    }
    set slopes {}
    for {set segment 0} {$segment < $levelCount} {incr segment} {
        set span [expr {[lindex $crossings $segment+1] - [lindex $crossings $segment]}]
        if {$span <= 0} {
            error "step edge is not resolved by the time points"
        }
        lappend slopes [expr {abs($levelStep * $step) / $span}]
    }

    # Slewing run around the steepest segment
    set peak [lindex [lsort -real -decreasing $slopes] 0]
    set first [lsearch -exact -real $slopes $peak]
    set last $first
    while {$first > 0 && [lindex $slopes $first-1] >= $slewFraction * $peak} {
        incr first -1
    }
    while {$last < $levelCount - 1 && [lindex $slopes $last+1] >= $slewFraction * $peak} {
        incr last
    }
    set slewStart [lindex $crossings $first]
    set slewEnd   [lindex $crossings $last+1]
    set slew [expr {($last + 1 - $first) * $levelStep * $step / ($slewEnd - $slewStart)}]

    # Exponential tail
    set errorAtEnd [expr {1.0 - ($last + 1) * $levelStep}]
    set top [expr {min($tailTop, $errorAtEnd / 2.0)}]
    set tailTimes {}
    set tailLogs {}
    foreach time $times value $values {
        if {$time <= $slewEnd} {
            continue
        }
        set relative [expr {abs(($value - $final) / $step)}]
        if {$relative < $tailBottom} {
            break
        }
        if {$relative <= $top} {
            lappend tailTimes $time
            lappend tailLogs [expr {log($relative)}]
        }
    }
    if {[llength $tailTimes] < 3} {
        error "only [llength $tailTimes] points in the exponential tail"
    }
    set rate [LineSlope $tailTimes $tailLogs]
    if {!($rate < 0)} {
        error "tail error does not decay"
    }

    return [dict create \
        slew   $slew \
        t_slew [expr {$slewEnd - $t0}] \
        tau    [expr {-1.0 / $rate}]]
}

# Largest of several settling times, returned with its index
proc ::adcmeas::settle::worst {results} {
    if {[llength $results] == 0} {
        error "no settling times given"
    }
    set worstIndex -1
    set index 0
    foreach result $results {
        CheckNumber "settling time" $result
        if {$worstIndex < 0 || $result > $worst} {
            set worst $result
            set worstIndex $index
        }
        incr index
    }
    return [dict create time $worst index $worstIndex]
}

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

proc ::adcmeas::settle::CheckNumber {name value} {
    if {![string is double -strict $value] || $value != $value
            || abs($value) > 1.7976931348623157e308} {
        error "$name \"$value\" is not a number"
    }
}

proc ::adcmeas::settle::CheckRecord {times values} {
    if {[llength $times] != [llength $values]} {
        error "record has [llength $times] times but [llength $values] values"
    }
    if {[llength $times] < 3} {
        error "record has fewer than 3 points"
    }
    set previous ""
    foreach time $times value $values {
        CheckNumber time $time
        CheckNumber value $value
        if {$previous ne "" && $time < $previous} {
            error "record times decrease at $time"
        }
        set previous $time
    }
}

proc ::adcmeas::settle::CheckStart {times t0} {
    CheckNumber T0 $t0
    if {$t0 < [lindex $times 0] || $t0 >= [lindex $times end]} {
        error "T0 $t0 lies outside the record\
            ([lindex $times 0] to [lindex $times end])"
    }
}

proc ::adcmeas::settle::ValueAt {times values time} {
    set count [llength $times]
    for {set index 1} {$index < $count} {incr index} {
        if {[lindex $times $index] >= $time} {
            break
        }
    }
    set timeBefore [lindex $times $index-1]
    set timeAfter  [lindex $times $index]
    set valueBefore [lindex $values $index-1]
    if {$timeAfter == $timeBefore} {
        return [lindex $values $index]
    }
    return [expr {$valueBefore + ([lindex $values $index] - $valueBefore)
                  * ($time - $timeBefore) / ($timeAfter - $timeBefore)}]
}

# First time at or after t0 where the signal reaches level, moving in the
# direction of step
proc ::adcmeas::settle::Crossing {times values t0 start level step} {
    set direction [expr {$step > 0 ? 1.0 : -1.0}]
    if {($start - $level) * $direction >= 0} {
        return $t0
    }
    set timeBefore $t0
    set valueBefore $start
    foreach time $times value $values {
        if {$time <= $t0} {
            continue
        }
        if {($value - $level) * $direction >= 0} {
            return [expr {$timeBefore + ($time - $timeBefore)
                          * ($level - $valueBefore) / ($value - $valueBefore)}]
        }
        set timeBefore $time
        set valueBefore $value
    }
    error "signal never crosses $level after T0"
}

# Least-squares slope of y against x
proc ::adcmeas::settle::LineSlope {xs ys} {
    set count [llength $xs]
    set sumX 0.0
    set sumY 0.0
    foreach x $xs y $ys {
        set sumX [expr {$sumX + $x}]
        set sumY [expr {$sumY + $y}]
    }
    set meanX [expr {$sumX / $count}]
    set meanY [expr {$sumY / $count}]
    set sxy 0.0
    set sxx 0.0
    foreach x $xs y $ys {
        set sxy [expr {$sxy + ($x - $meanX) * ($y - $meanY)}]
        set sxx [expr {$sxx + ($x - $meanX) ** 2}]
    }
    if {$sxx == 0} {
        error "tail points share one time"
    }
    return [expr {$sxy / $sxx}]
}
