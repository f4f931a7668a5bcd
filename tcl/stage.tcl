# ==============================================================================
# stage.tcl                 stage gain and offset from a residue chain
# ==============================================================================

package provide adcmeas 1.0

namespace eval ::adcmeas::stage {
    namespace export chain fit worst
}

# Amplify phase k holds h (the input in the first phase, the residue of the
# phase before in every other) and gives r = G (h - d Vref/2 + offset), with
# d the digit of that phase. The least-squares line of the residues against
# h - d Vref/2 gives G as its slope, and the offset, referred to the held
# value, as its intercept over G. All in volts; RMS is the spread of the
# residues about the line.
proc ::adcmeas::stage::fit {input digits residues reference} {
    CheckNumber input $input
    CheckNumber reference $reference
    if {$reference <= 0} {
        error "reference must be positive, got $reference"
    }
    if {[llength $digits] != [llength $residues]} {
        error "[llength $digits] digits but [llength $residues] residues"
    }
    if {[llength $residues] < 3} {
        error "a fit needs at least 3 residues"
    }
    foreach digit $digits residue $residues {
        CheckNumber digit $digit
        CheckNumber residue $residue
        if {$digit != -1 && $digit != 0 && $digit != 1} {
            error "digit \"$digit\" is not -1, 0 or 1"
        }
    }

    # held values less the DAC level, against the residues
    set levels {}
    set held $input
    foreach digit $digits residue $residues {
        lappend levels [expr {$held - $digit * $reference / 2.0}]
        set held $residue
    }

    set count [llength $levels]
    set meanLevel [expr {[tcl::mathop::+ {*}$levels] / double($count)}]
    set meanResidue [expr {[tcl::mathop::+ {*}$residues] / double($count)}]
    set spread 0.0
    set product 0.0
    foreach level $levels residue $residues {
        set spread [expr {$spread + ($level - $meanLevel) ** 2}]
        set product [expr {$product + ($level - $meanLevel) * ($residue - $meanResidue)}]
    }
    if {$spread < 1e-12 * $reference ** 2 * $count} {
        error "the held levels do not spread, so the gain is not defined"
    }
    set gain [expr {$product / $spread}]
    if {$gain <= 0} {
        error "the residues fall as the held level rises (gain $gain)"
    }
    set intercept [expr {$meanResidue - $gain * $meanLevel}]

    set squares 0.0
    foreach level $levels residue $residues {
        set squares [expr {$squares + ($residue - $gain * $level - $intercept) ** 2}]
    }
    return [dict create \
        gain   $gain \
        offset [expr {$intercept / $gain}] \
        rms    [expr {sqrt($squares / $count)}] \
        count  $count]
}

# Digits and residues, in volts, of the first PHASES amplify phases of the
# conversion that a residue run prints. The run counts its strobes from half
# a period before the conversion: digit_2 is the decision on the input, and
# residue_mv_K+2 is the residue of amplify phase K, whose digit is digit_K+1.
proc ::adcmeas::stage::chain {output phases} {
    if {![string is integer -strict $phases] || $phases < 1} {
        error "phase count \"$phases\" is not a positive integer"
    }
    set digits {}
    set residues {}
    for {set phase 1} {$phase <= $phases} {incr phase} {
        lappend digits [Single $output digit_[expr {$phase + 1}]]
        lappend residues [expr {[Single $output residue_mv_[expr {$phase + 2}]] * 1e-3}]
    }
    return [dict create digits $digits residues $residues]
}

# largest difference between the paired values of two lists
proc ::adcmeas::stage::worst {first second} {
    if {[llength $first] != [llength $second]} {
        error "[llength $first] values against [llength $second]"
    }
    if {[llength $first] == 0} {
        error "no values to compare"
    }
    set largest 0.0
    foreach one $first other $second {
        CheckNumber value $one
        CheckNumber value $other
        set largest [expr {max($largest, abs(double($one) - $other))}]
    }
    return $largest
}

proc ::adcmeas::stage::CheckNumber {name value} {
    if {![string is double -strict $value] || $value != $value
            || abs($value) > 1.7976931348623157e308} {
        error "$name \"$value\" is not a number"
    }
}

# the one value printed as "NAME = value" in TEXT
proc ::adcmeas::stage::Single {text name} {
    set found [regexp -all -inline -line "^\\s*$name\\s*=\\s*(\\S+)\\s*$" $text]
    if {[llength $found] != 2} {
        error "[expr {[llength $found] / 2}] lines for $name, not one"
    }
    set value [lindex $found 1]
    CheckNumber $name $value
    return $value
}
