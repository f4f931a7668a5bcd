# ==============================================================================
# cascode_settling.tcl      settling model of the cascode-compensated amplifier
# ==============================================================================

package provide adcmeas 1.0

namespace eval ::adcmeas::cascode {
    namespace export squareLaw boundary cutoff tailCurrent slewRate firstOrder \
        slewThenLinear settling feedback readRecord amplifier
}

# The equations are those of "Calculation of settling time and slew rate of
# two-stage CMOS amplifiers with cascode compensation", for a p-channel input
# pair (Mt, M1, M2) whose drains feed the cascode sources X and Y, with Cc
# from each of them to its output.
#
# An amplifier is a dict:
#   inp, inn   the input device on that gate: current, gm and vgs (source to
#              gate, positive) at the balanced point; cc on its drain; load
#              and second (second-stage load current) at the output that cc
#              drives
#   tail       current, gds and vsd of Mt
#   vdd, vcmi  Mt source and the input common mode
#   beta       feedback factor
# Currents are magnitudes in A, capacitances in F, voltages in V.

# Square-law device fitted to gm and current, so that K (uCox W/L of the
# article's Eq. 1) and the threshold reproduce the operating point whatever
# the inversion level
proc ::adcmeas::cascode::squareLaw {current gm vgs} {
    CheckPositive current $current
    CheckPositive gm $gm
    CheckNumber vgs $vgs
    set overdrive [expr {2.0 * $current / $gm}]
    dict create \
        k         [expr {$gm * $gm / (2.0 * $current)}] \
        overdrive $overdrive \
        vth       [expr {abs($vgs) - $overdrive}]
}

# ------------------------------------------------------------------------------
# Cut-off boundary (section 2.1)
# ------------------------------------------------------------------------------

# Differential input step 2*V0 at which the device on the higher gate reaches
# its threshold while the other carries the whole tail. Eq. 4 to 6, with the
# thresholds of the two sides kept apart so that a mismatched pair gives each
# sign its own boundary. current0 and lambda describe Mt as
# I = current0 * (1 + lambda * Vsd).
proc ::adcmeas::cascode::boundary {k vthOn vthCut current0 lambda vdd vcmi} {
    CheckPositive k $k
    CheckPositive current0 $current0
    foreach name {vthOn vthCut lambda vdd vcmi} {
        CheckNumber $name [set $name]
    }
    set offset [expr {$vthCut - $vthOn}]
    set a [expr {2.0 * $k}]
    set b [expr {2.0 * $k * $offset + $lambda * $current0}]
    set c [expr {0.5 * $k * $offset * $offset
                 - $current0 * (1.0 + $lambda * ($vdd - $vcmi - $vthCut))}]
    set root [PositiveRoot $a $b $c "boundary"]
    return [expr {2.0 * $root}]
}

# Which device a differential step (V(INP) - V(INN)) cuts off, the boundary
# for that sign, and whether the step passes it. A higher gate turns a
# p-channel device off, so a positive step cuts off the INP device.
proc ::adcmeas::cascode::cutoff {amplifier step} {
    CheckNumber step $step
    if {$step >= 0} {
        set cut inp
        set on inn
    } else {
        set cut inn
        set on inp
    }
    set onLaw  [SideLaw $amplifier $on]
    set cutLaw [SideLaw $amplifier $cut]
    lassign [TailLaw $amplifier] current0 lambda
    set limit [boundary [dict get $onLaw k] [dict get $onLaw vth] [dict get $cutLaw vth] \
        $current0 $lambda [Get $amplifier vdd] [Get $amplifier vcmi]]
    dict create boundary $limit cut $cut on $on above [expr {abs($step) > $limit}]
}

# ------------------------------------------------------------------------------
# Slew rate (sections 3 and 4)
# ------------------------------------------------------------------------------

# Mt current once the step has cut one side off and the other carries it all,
# its gate half the step below the common mode (Eq. 15 to 17)
proc ::adcmeas::cascode::tailCurrent {amplifier step} {
    CheckNumber step $step
    set on [dict get [cutoff $amplifier $step] on]
    set law [SideLaw $amplifier $on]
    lassign [TailLaw $amplifier] current0 lambda
    set k [dict get $law k]
    set half [expr {abs($step) / 2.0}]
    set root [PositiveRoot [expr {0.5 * $k}] [expr {$lambda * $current0}] \
        [expr {-$current0 * (1.0 + $lambda * ([Get $amplifier vdd] - [Get $amplifier vcmi]
                                              + $half - [dict get $law vth]))}] \
        "tail current"]
    return [expr {0.5 * $k * $root * $root}]
}

# Differential output slope just after a step above the boundary, the sum of
# the two outputs' slopes (Eq. 44 and 45). The conducting side's X node takes
# the tail current less its balanced share, which leaves through Cc (Eq. 18
# and 27). The cut side's X node loses its share, which Cc must bring in from
# an output that its second stage can raise no faster than its load current
# charges Cc and the load together (Eq. 39 and 40 with the load added).
proc ::adcmeas::cascode::slewRate {amplifier step} {
    set sides [cutoff $amplifier $step]
    if {![dict get $sides above]} {
        error "slew rate: a step of $step V does not pass the boundary of\
            [dict get $sides boundary] V"
    }
    set on  [dict get $sides on]
    set cut [dict get $sides cut]
    set tail [tailCurrent $amplifier $step]

    set onCurrent [SideValue $amplifier $on current]
    set falling [expr {($tail - $onCurrent) / [SideValue $amplifier $on cc]}]
    if {$falling <= 0} {
        error "slew rate: the tail current after the step does not exceed\
            the conducting side's share"
    }

    set cc [SideValue $amplifier $cut cc]
    set firstStage  [expr {[SideValue $amplifier $cut current] / $cc}]
    set secondStage [expr {[SideValue $amplifier $cut second]
                           / ($cc + [SideValue $amplifier $cut load])}]
    if {$secondStage < $firstStage} {
        set rising $secondStage
        set limit second
    } else {
        set rising $firstStage
        set limit first
    }

    dict create rate [expr {$falling + $rising}] falling $falling rising $rising \
        limit $limit tail $tail
}

# ------------------------------------------------------------------------------
# First-order settling (section 4)
# ------------------------------------------------------------------------------

# Eq. 41 to 51: Vout = B - A exp(-alpha t), whose slope equals the slew rate
# at the level V_LS where the input error falls back to the boundary. The
# output goes from start to final; band is the settling band in V. The
# result holds alpha, the level, the time to it and the settling time.
proc ::adcmeas::cascode::firstOrder {rate limit beta final start band} {
    CheckPositive "slew rate" $rate
    CheckPositive boundary $limit
    CheckPositive beta $beta
    CheckNumber final $final
    CheckNumber start $start
    CheckPositive band $band
    set swing [expr {abs($final - $start)}]
    set span [expr {$limit / $beta}]
    if {$swing <= $span} {
        error "first-order settling: a swing of $swing V stays within the\
            linear span of $span V"
    }
    set alpha [expr {$rate / $span}]
    set sign [expr {$final > $start ? 1.0 : -1.0}]
    dict create \
        alpha     $alpha \
        amplitude $swing \
        level     [expr {$final - $sign * $span}] \
        slew_time [expr {log($swing / $span) / $alpha}] \
        time      [expr {$swing > $band ? log($swing / $band) / $alpha : 0.0}]
}

# Slewing at RATE until the output error falls to the linear span of the
# boundary, then the small-signal settling at ALPHA that a step under the
# boundary has. The article's Eq. 51 settles that tail at rate/span instead,
# which is slower wherever the device's gm exceeds its mean transconductance
# over the boundary. The result holds the slew time and the settling time.
proc ::adcmeas::cascode::slewThenLinear {rate alpha limit beta final start band} {
    CheckPositive "slew rate" $rate
    CheckPositive alpha $alpha
    CheckPositive boundary $limit
    CheckPositive beta $beta
    CheckNumber final $final
    CheckNumber start $start
    CheckPositive band $band
    set swing [expr {abs($final - $start)}]
    set span [expr {$limit / $beta}]
    if {$swing <= $span} {
        error "slew then linear: a swing of $swing V stays within the\
            linear span of $span V"
    }
    set slewing [expr {($swing - $span) / $rate}]
    dict create \
        linear_slew_time $slewing \
        linear_time      [expr {$slewing + ($span > $band ? log($span / $band) / $alpha : 0.0)}]
}

# Settling of the closed loop from start to final. A step that leaves the
# input error under the boundary settles linearly with the loop's first-order
# rate beta*gm/Cc (section 2.1), one above it as in firstOrder, and also as in
# slewThenLinear.
proc ::adcmeas::cascode::settling {amplifier final band {start 0.0}} {
    CheckNumber final $final
    CheckNumber start $start
    CheckPositive band $band
    set beta [Get $amplifier beta]
    CheckPositive beta $beta

    # input error at the first instant, before the output has moved
    set step [expr {$beta * ($start - $final)}]
    set sides [cutoff $amplifier $step]
    set result [dict create step $step boundary [dict get $sides boundary] \
        cut [dict get $sides cut] above [dict get $sides above]]

    set rates {}
    foreach side {inp inn} {
        lappend rates [expr {$beta * [SideValue $amplifier $side gm]
                             / [SideValue $amplifier $side cc]}]
    }
    set alpha [expr {([lindex $rates 0] + [lindex $rates 1]) / 2.0}]

    if {[dict get $sides above]} {
        set slew [slewRate $amplifier $step]
        set model [firstOrder [dict get $slew rate] [dict get $sides boundary] \
            $beta $final $start $band]
        set linear [slewThenLinear [dict get $slew rate] $alpha \
            [dict get $sides boundary] $beta $final $start $band]
        return [dict merge $result $slew $model $linear]
    }

    set swing [expr {abs($final - $start)}]
    dict merge $result [dict create \
        alpha     $alpha \
        amplitude $swing \
        slew_time 0.0 \
        time      [expr {$swing > $band ? log($swing / $band) / $alpha : 0.0}]]
}

# ------------------------------------------------------------------------------
# Feedback network
# ------------------------------------------------------------------------------

# Feedback factor and load of a closed loop whose output moves from time FROM
# on, from the differential input and output voltages and the differential
# current that the outputs deliver. The top plates carry only capacitor
# currents, so the input follows the output in the ratio beta, and the charge
# delivered follows it in the ratio of the load on each output.
proc ::adcmeas::cascode::feedback {times inputs outputs currents from} {
    set count [llength $times]
    foreach name {inputs outputs currents} {
        if {[llength [set $name]] != $count} {
            error "feedback: $count times but [llength [set $name]] $name"
        }
    }
    CheckNumber from $from

    set charge 0.0
    set previous ""
    set levels {}
    set errors {}
    set charges {}
    foreach time $times input $inputs output $outputs current $currents {
        foreach name {time input output current} {
            CheckNumber $name [set $name]
        }
        if {$time < $from} {
            continue
        }
        if {$previous ne ""} {
            lassign $previous time0 current0
            set charge [expr {$charge + ($time - $time0) * ($current + $current0) / 2.0}]
        }
        set previous [list $time $current]
        lappend levels $output
        lappend errors $input
        lappend charges $charge
    }
    if {[llength $levels] < 10} {
        error "feedback: only [llength $levels] points after [format %g $from] s"
    }
    set swing [expr {[tcl::mathfunc::max {*}$levels] - [tcl::mathfunc::min {*}$levels]}]
    if {$swing <= 0} {
        error "feedback: the output does not move after [format %g $from] s"
    }

    set beta [Slope $levels $errors]
    set load [Slope $levels $charges]
    CheckPositive beta $beta
    CheckPositive load $load
    if {$beta >= 1} {
        error "feedback: beta of $beta is not under 1"
    }
    dict create beta $beta load $load
}

# ------------------------------------------------------------------------------
# Operating-point record
# ------------------------------------------------------------------------------

# Lines "name = value" as ngspice prints them; every one of NAMES must be
# there exactly once and hold a finite number
proc ::adcmeas::cascode::readRecord {text names} {
    set record [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*(\S+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            continue
        }
        set name [string tolower $name]
        if {[dict exists $record $name]} {
            error "operating-point record: $name is given twice"
        }
        dict set record $name $value
    }
    foreach name $names {
        set name [string tolower $name]
        if {![dict exists $record $name]} {
            error "operating-point record: no $name"
        }
        if {[catch {CheckNumber $name [dict get $record $name]} message]} {
            error "operating-point record: $message"
        }
    }
    return $record
}

# Amplifier dict from a record and the roles that ::adcmeas::ampnet::roles
# found. The record holds <device>_id, _gm, _gds, <capacitor>_c, v_<net> and
# v_<port> under lower-case names; the fingers of each role are summed.
proc ::adcmeas::cascode::amplifier {record roles} {
    set amplifier [dict create]
    set tail [dict get $roles tail net]
    set vtail [Field $record v_$tail]
    foreach side {inp inn} {
        set role [dict get $roles $side]
        set current 0.0
        set gm 0.0
        foreach device [dict get $role devices] {
            set current [expr {$current + abs([Field $record ${device}_id])}]
            set gm [expr {$gm + [Field $record ${device}_gm]}]
        }
        set cc [dict get $role wiring]
        foreach capacitor [dict get $role capacitors] {
            set cc [expr {$cc + [Field $record ${capacitor}_c]}]
        }
        set second 0.0
        foreach device [dict get $role loads] {
            set second [expr {$second + abs([Field $record ${device}_id])}]
        }
        dict set amplifier $side [dict create \
            current $current gm $gm vgs [expr {$vtail - [Field $record v_$side]}] \
            cc $cc second $second]
    }

    set current 0.0
    set gds 0.0
    foreach device [dict get $roles tail devices] {
        set current [expr {$current + abs([Field $record ${device}_id])}]
        set gds [expr {$gds + [Field $record ${device}_gds]}]
    }
    set supply [dict get $roles tail supply]
    dict set amplifier tail [dict create current $current gds $gds \
        vsd [expr {[Field $record v_$supply] - $vtail}]]
    dict set amplifier vdd [Field $record v_$supply]
    dict set amplifier vcmi [expr {([Field $record v_inp] + [Field $record v_inn]) / 2.0}]

    foreach side {inp inn} {
        foreach name {current gm vgs cc second} {
            CheckPositive "$side $name" [dict get $amplifier $side $name]
        }
    }
    foreach name {current gds vsd} {
        CheckPositive "tail $name" [dict get $amplifier tail $name]
    }
    return $amplifier
}

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

proc ::adcmeas::cascode::Get {amplifier key} {
    if {![dict exists $amplifier $key]} {
        error "amplifier has no $key"
    }
    set value [dict get $amplifier $key]
    CheckNumber $key $value
    return $value
}

proc ::adcmeas::cascode::SideValue {amplifier side key} {
    if {![dict exists $amplifier $side $key]} {
        error "amplifier has no $key on the $side side"
    }
    set value [dict get $amplifier $side $key]
    CheckPositive "$side $key" $value
    return $value
}

proc ::adcmeas::cascode::SideLaw {amplifier side} {
    squareLaw [SideValue $amplifier $side current] [SideValue $amplifier $side gm] \
        [SideValue $amplifier $side vgs]
}

# Mt as current0 * (1 + lambda * Vsd), from its current and gds
proc ::adcmeas::cascode::TailLaw {amplifier} {
    foreach key {current gds vsd} {
        if {![dict exists $amplifier tail $key]} {
            error "amplifier has no tail $key"
        }
        set $key [dict get $amplifier tail $key]
        CheckNumber "tail $key" [set $key]
    }
    CheckPositive "tail current" $current
    set current0 [expr {$current - $gds * $vsd}]
    CheckPositive "tail current at zero Vsd" $current0
    list $current0 [expr {$gds / $current0}]
}

proc ::adcmeas::cascode::Field {record name} {
    set name [string tolower $name]
    if {![dict exists $record $name]} {
        error "operating-point record: no $name"
    }
    set value [dict get $record $name]
    CheckNumber $name $value
    return $value
}

# Least-squares slope of y against x
proc ::adcmeas::cascode::Slope {xs ys} {
    set count [llength $xs]
    set meanX [expr {[tcl::mathop::+ {*}$xs] / double($count)}]
    set meanY [expr {[tcl::mathop::+ {*}$ys] / double($count)}]
    set sxy 0.0
    set sxx 0.0
    foreach x $xs y $ys {
        set sxy [expr {$sxy + ($x - $meanX) * ($y - $meanY)}]
        set sxx [expr {$sxx + ($x - $meanX) ** 2}]
    }
    return [expr {$sxy / $sxx}]
}

# Larger root of a x^2 + b x + c = 0, which must be positive
proc ::adcmeas::cascode::PositiveRoot {a b c what} {
    set discriminant [expr {$b * $b - 4.0 * $a * $c}]
    if {$discriminant < 0} {
        error "$what: the quadratic has no real root"
    }
    set root [expr {(-$b + sqrt($discriminant)) / (2.0 * $a)}]
    if {$root <= 0} {
        error "$what: the quadratic has no positive root"
    }
    return $root
}

proc ::adcmeas::cascode::CheckNumber {name value} {
    if {![string is double -strict $value] || $value != $value
            || abs($value) > 1.7976931348623157e308} {
        error "$name \"$value\" is not a number"
    }
}

proc ::adcmeas::cascode::CheckPositive {name value} {
    CheckNumber $name $value
    if {$value <= 0} {
        error "$name must be positive, got $value"
    }
}
