# ==============================================================================
# settling.tcl              step settling, slew and time constant
# ==============================================================================

package provide adcmeas 1.0

namespace eval ::adcmeas::settle {
    namespace export time slew fit worst

    # Level spacing for the slew search, shortest slewing run, slope ratio
    # that still counts as even, and the error range of the exponential tail
    variable levelStep    0.05
    variable levelTop     0.95
    variable slewSpan     0.15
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

# Mean slope between two fractions of the step, with the levels timed as in
# fit below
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

    lassign [Progress $times $values $t0 $start $step] progressTimes progress
    lassign [Crossings $progressTimes $progress [list $from $to]] timeFrom timeTo
    if {$timeTo <= $timeFrom} {
        error "step edge is not resolved by the time points"
    }
    return [expr {($to - $from) * $step / ($timeTo - $timeFrom)}]
}

# First-order fit of a step: slewing, then an exponential tail.
#
# The record is cut at levels every 5% of the step, up to 95%. Each level is
# timed at its last crossing before the next level up, so clock feedthrough
# that jumps ahead at T0 and rings back is not taken for progress. The
# slewing run starts from the steepest window of segments spanning 15% of the
# step in which every segment slope lies within 10% of the window's mean.
# It grows upward while each segment keeps nearer its predecessor's slope
# than the slope an exponential would fall to over the same levels, with one
# odd segment allowed between two that slew. An exponential ends the run
# after the window, while a slew that sags a little stays in it. A segment
# over 10% steeper than its neighbour ends the run on either side. The run's
# mean slope is the slew rate and its last level time is t_slew.
#
# tau comes from a least-squares line through ln|v - final| against time,
# over the contiguous points after t_slew whose error lies between 0.1% of
# the step and the smaller of 30% of the step and half the error at t_slew.
# The halving keeps the bend at the end of slewing out of the fit. Ringing
# through zero ends the tail early, so the fit suits monotonic settling only.
proc ::adcmeas::settle::fit {times values t0 {final ""}} {
    variable levelStep
    variable levelTop
    variable slewSpan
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

    # Level times and segment slopes
    set levelCount [expr {round($levelTop / $levelStep)}]
    set levels {}
    for {set level 0} {$level <= $levelCount} {incr level} {
        lappend levels [expr {$level * $levelStep}]
    }
    lassign [Progress $times $values $t0 $start $step] progressTimes progress
    set crossings [Crossings $progressTimes $progress $levels]
    set slopes {}
    for {set segment 0} {$segment < $levelCount} {incr segment} {
        set span [expr {[lindex $crossings $segment+1] - [lindex $crossings $segment]}]
        if {$span <= 0} {
            error "step edge is not resolved by the time points"
        }
        lappend slopes [expr {$levelStep / $span}]
    }

    # Steepest even window
    set windowLength [expr {round($slewSpan / $levelStep)}]
    set rate 0.0
    for {set first 0} {$first + $windowLength <= $levelCount} {incr first} {
        set last [expr {$first + $windowLength - 1}]
        set mean [expr {$windowLength * $levelStep
                        / ([lindex $crossings $last+1] - [lindex $crossings $first])}]
        set even 1
        foreach slope [lrange $slopes $first $last] {
            if {![Even $slope $mean]} {
                set even 0
                break
            }
        }
        if {$even && $mean > $rate} {
            set rate $mean
            set windowFirst $first
            set windowLast $last
        }
    }
    if {$rate == 0} {
        error "no even slope over [expr {round($slewSpan * 100)}]% of the step"
    }

    # Slewing run grown from the window
    set first $windowFirst
    set last $windowLast
    while {$first > 0 && [Even [lindex $slopes $first-1] [lindex $slopes $first]]} {
        incr first -1
    }
    while {$last < $levelCount - 1} {
        if {[Slewing $slopes [expr {$last + 1}]]} {
            incr last
        } elseif {$last < $levelCount - 2 && [Slewing $slopes [expr {$last + 2}]]
                && [lindex $slopes $last+1] * $slewFraction <= [lindex $slopes $last]} {
            incr last 2
        } else {
            break
        }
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
    set tailRate [LineSlope $tailTimes $tailLogs]
    if {!($tailRate < 0)} {
        error "tail error does not decay"
    }

    return [dict create \
        slew   $slew \
        t_slew [expr {$slewEnd - $t0}] \
        tau    [expr {-1.0 / $tailRate}]]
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

# Record from T0 on as a fraction of the step, starting at 0 at T0
proc ::adcmeas::settle::Progress {times values t0 start step} {
    set progressTimes [list $t0]
    set progress [list 0.0]
    foreach time $times value $values {
        if {$time > $t0} {
            lappend progressTimes $time
            lappend progress [expr {($value - $start) / $step}]
        }
    }
    list $progressTimes $progress
}

# Time of each level (ascending fractions of the step). The highest is timed
# at its first crossing, and every lower one at its last upward crossing
# before the level above it, or at T0 when the record never falls below it.
proc ::adcmeas::settle::Crossings {times progress levels} {
    set count [llength $progress]
    set top [lindex $levels end]
    set index 0
    while {$index < $count && [lindex $progress $index] < $top} {
        incr index
    }
    if {$index == $count} {
        error "signal never crosses [format %g $top] of the step after T0"
    }

    set result {}
    for {set level [expr {[llength $levels] - 1}]} {$level >= 0} {incr level -1} {
        set fraction [lindex $levels $level]
        while {$index > 0 && [lindex $progress $index-1] >= $fraction} {
            incr index -1
        }
        if {$index == 0} {
            set result [linsert $result 0 [lindex $times 0]]
            continue
        }
        set timeBefore  [lindex $times $index-1]
        set valueBefore [lindex $progress $index-1]
        set timeAfter   [lindex $times $index]
        set valueAfter  [lindex $progress $index]
        set result [linsert $result 0 [expr {$timeBefore + ($timeAfter - $timeBefore)
            * ($fraction - $valueBefore) / ($valueAfter - $valueBefore)}]]
    }
    return $result
}

# Whether a slope lies within 10% of a reference slope, either way
proc ::adcmeas::settle::Even {slope reference} {
    variable slewFraction
    expr {$slope >= $slewFraction * $reference && $slope * $slewFraction <= $reference}
}

# Whether a segment keeps slewing after the one below it: no more than 10%
# steeper, and nearer the same slope than the slope an exponential would fall
# to over the step in error between the two
proc ::adcmeas::settle::Slewing {slopes segment} {
    variable levelStep
    variable slewFraction
    set slope    [lindex $slopes $segment]
    set previous [lindex $slopes $segment-1]
    if {$slope * $slewFraction > $previous} {
        return 0
    }
    set errorRatio [expr {(1.0 - ($segment + 0.5) * $levelStep)
                          / (1.0 - ($segment - 0.5) * $levelStep)}]
    expr {$slope >= $previous * (1.0 + $errorRatio) / 2.0}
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
