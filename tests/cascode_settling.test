# ==============================================================================
# cascode_settling.test     tests of the cascode-compensated settling model
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set testsDir [file dirname [file normalize [info script]]]
set rootDir [file dirname $testsDir]
lappend auto_path [file join $rootDir tcl]
package require adcmeas 1.0

proc near {actual expected fraction} {
    expr {abs($actual - $expected) <= $fraction * abs($expected)}
}

# A balanced amplifier: 6 uA and 80 uS on each input (square-law overdrive
# 0.15 V), a 12 uA tail with no output conductance, Cc of 1.5 pF, 1.5 pF of
# load and 20 uA in each second stage
proc side {args} {
    dict merge {current 6e-6 gm 80e-6 vgs 0.55 cc 1.5e-12 load 1.5e-12 second 20e-6} $args
}
proc amplifier {args} {
    dict merge [dict create inp [side] inn [side] \
        tail {current 12e-6 gds 0.0 vsd 0.8} vdd 1.8 vcmi 0.5 beta 0.5] $args
}

# ------------------------------------------------------------------------------
# Square law
# ------------------------------------------------------------------------------

test cascode-1.1 {K, overdrive and threshold from gm and current} -body {
    set law [::adcmeas::cascode::squareLaw 6e-6 80e-6 0.55]
    list [near [dict get $law k] 5.3333e-4 1e-4] [near [dict get $law overdrive] 0.15 1e-9] \
        [near [dict get $law vth] 0.40 1e-9]
} -result {1 1 1}

test cascode-1.2 {a current of zero fails} -body {
    ::adcmeas::cascode::squareLaw 0 80e-6 0.55
} -returnCodes error -result {current must be positive, got 0}

# ------------------------------------------------------------------------------
# Boundary
# ------------------------------------------------------------------------------

# Calculation of settling time and slew rate of two-stage CMOS amplifiers with
# cascode compensation, section 5: the input pair of Table 2 (W/L = 61/0.18,
# uCox 70 uA/V^2) on the 800 uA tail of Table 1 (lambda*L = 0.04 um/V,
# VDD = 1 V, VTH = 0.45 V and VCMi = 0.1 V as Table 1 reads) cuts off at
# 2*V0 = 0.28 V. Eq. 6 gives 0.269 V from these figures.
test cascode-2.1 {boundary of the article's worked example} -body {
    set k [expr {70e-6 * 61.0 / 0.18}]
    near [::adcmeas::cascode::boundary $k 0.45 0.45 800e-6 [expr {0.04 / 0.18}] 1.0 0.1] \
        0.28 0.05
} -result 1

# With no output conductance the boundary is sqrt(2*It/K)
test cascode-2.2 {boundary with an ideal tail} -body {
    near [::adcmeas::cascode::boundary 1e-3 0.4 0.4 1e-4 0.0 1.8 0.5] [expr {sqrt(0.2)}] 1e-9
} -result 1

# Overdrive 0.15 V, so the boundary is sqrt(2)*0.15 V
test cascode-2.3 {a negative step has the boundary of a positive one, other side cut} -body {
    set positive [::adcmeas::cascode::cutoff [amplifier] 0.3]
    set negative [::adcmeas::cascode::cutoff [amplifier] -0.3]
    list [near [dict get $positive boundary] [expr {sqrt(2.0) * 0.15}] 1e-6] \
        [expr {[dict get $positive boundary] == [dict get $negative boundary]}] \
        [dict get $positive cut] [dict get $negative cut] \
        [dict get $positive above] [dict get $negative above]
} -result {1 1 inp inn 1 1}

# INN twice as strong (gm 160 uS, 12 uA) with INP's threshold 50 mV higher:
# each sign takes K of the side left on and the threshold of the side cut
test cascode-2.4 {a mismatched pair gives each sign its own side's boundary} -body {
    set strong [amplifier inn [side current 12e-6 gm 160e-6 vgs 0.50]]
    set onInn [::adcmeas::cascode::squareLaw 12e-6 160e-6 0.50]
    set onInp [::adcmeas::cascode::squareLaw 6e-6 80e-6 0.55]
    set positive [::adcmeas::cascode::boundary [dict get $onInn k] [dict get $onInn vth] \
        [dict get $onInp vth] 12e-6 0.0 1.8 0.5]
    set negative [::adcmeas::cascode::boundary [dict get $onInp k] [dict get $onInp vth] \
        [dict get $onInn vth] 12e-6 0.0 1.8 0.5]
    list [expr {[dict get [::adcmeas::cascode::cutoff $strong 0.1] boundary] == $positive}] \
        [expr {[dict get [::adcmeas::cascode::cutoff $strong -0.1] boundary] == $negative}] \
        [expr {abs($positive - $negative) > 0.05}]
} -result {1 1 1}

test cascode-2.5 {a step under the boundary is not above it} -body {
    dict get [::adcmeas::cascode::cutoff [amplifier] -0.2] above
} -result 0

# ------------------------------------------------------------------------------
# Tail current after the step
# ------------------------------------------------------------------------------

test cascode-3.1 {an ideal tail keeps its current} -body {
    near [::adcmeas::cascode::tailCurrent [amplifier] 0.4] 12e-6 1e-9
} -result 1

# gds 1.2 uS at Vsd 0.8 V. A 0.4 V step leaves the conducting gate at 0.3 V,
# and K = 5.3333e-4 with VTH = 0.40 V puts the tail node at 0.9131 V, 87 mV
# under its balanced level, so It(0+) = 12 uA + 1.2 uS * 87 mV = 12.104 uA
test cascode-3.2 {tail current from Eq. 16 and 17} -body {
    set amplifier [amplifier tail {current 12e-6 gds 1.2e-6 vsd 0.8}]
    list [near [::adcmeas::cascode::tailCurrent $amplifier 0.4] 12.104e-6 1e-4] \
        [expr {[::adcmeas::cascode::tailCurrent $amplifier 0.8]
               > [::adcmeas::cascode::tailCurrent $amplifier 0.4]}]
} -result {1 1}

# ------------------------------------------------------------------------------
# Slew rate
# ------------------------------------------------------------------------------

# Falling side 6 uA / 1.5 pF = 4 V/us. Rising side: 4 V/us from the first
# stage, 20 uA / 3 pF = 6.67 V/us from the second, so the first limits.
test cascode-4.1 {slew rate limited by the first stage} -body {
    set slew [::adcmeas::cascode::slewRate [amplifier] -0.4]
    list [near [dict get $slew rate] 8e6 1e-9] [near [dict get $slew rising] 4e6 1e-9] \
        [dict get $slew limit]
} -result {1 1 first}

# 9 uA / 3 pF = 3 V/us on the rising side
test cascode-4.2 {slew rate limited by the second stage} -body {
    set slow [amplifier inp [side second 9e-6] inn [side second 9e-6]]
    set slew [::adcmeas::cascode::slewRate $slow -0.4]
    list [near [dict get $slew rate] 7e6 1e-9] [near [dict get $slew rising] 3e6 1e-9] \
        [dict get $slew limit]
} -result {1 1 second}

# Only INN's output is slow. A negative step cuts INN off, so its second stage
# must raise the output; a positive one cuts INP off and INN's side falls.
test cascode-4.3 {the cut side's own second stage is the one that limits} -body {
    set lopsided [amplifier inn [side second 9e-6]]
    set negative [::adcmeas::cascode::slewRate $lopsided -0.4]
    set positive [::adcmeas::cascode::slewRate $lopsided 0.4]
    list [near [dict get $negative rate] 7e6 1e-9] [dict get $negative limit] \
        [near [dict get $positive rate] 8e6 1e-9] [dict get $positive limit]
} -result {1 second 1 first}

test cascode-4.4 {a step under the boundary has no slew rate} -body {
    ::adcmeas::cascode::slewRate [amplifier] 0.1
} -returnCodes error -match glob -result {slew rate: a step of 0.1 V does not pass*}

# ------------------------------------------------------------------------------
# First-order settling
# ------------------------------------------------------------------------------

# Calculation of settling time and slew rate of two-stage CMOS amplifiers with
# cascode compensation, section 5, Table 3: unity feedback, 2*V0 = 0.28 V,
# B = 2*Vstep and A as listed; alpha = SR/(B - V_LS) from Eq. 51
test cascode-5.1 {alpha of the article's Table 3} -body {
    set result {}
    foreach {rate step amplitude alpha} {
        665e6 0.20 0.50 2.3e9
        700e6 0.25 0.61 2.5e9
        390e6 0.20 0.50 1.4e9
        420e6 0.25 0.62 1.5e9
    } {
        set final [expr {2.0 * $step}]
        set model [::adcmeas::cascode::firstOrder $rate 0.28 1.0 $final \
            [expr {$final - $amplitude}] 0.01]
        lappend result [near [dict get $model alpha] $alpha 0.05] \
            [near [dict get $model amplitude] $amplitude 1e-9]
    }
    return $result
} -result {1 1 1 1 1 1 1 1}

# Span 0.2 V / 0.5 = 0.4 V, alpha = 8 V/us / 0.4 V = 20 /us: the level is
# reached after ln(2)/alpha = 34.66 ns and the 0.8 mV band after
# ln(1000)/alpha = 345.39 ns
test cascode-5.2 {first-order times, rising} -body {
    set model [::adcmeas::cascode::firstOrder 8e6 0.2 0.5 0.8 0.0 0.8e-3]
    list [near [dict get $model alpha] 2e7 1e-9] [near [dict get $model level] 0.4 1e-9] \
        [near [dict get $model slew_time] 34.657e-9 1e-4] \
        [near [dict get $model time] 345.39e-9 1e-4]
} -result {1 1 1 1}

test cascode-5.3 {first-order times, falling} -body {
    set model [::adcmeas::cascode::firstOrder 8e6 0.2 0.5 -0.8 0.0 0.8e-3]
    list [near [dict get $model level] -0.4 1e-9] [near [dict get $model time] 345.39e-9 1e-4]
} -result {1 1}

test cascode-5.4 {a swing within the linear span fails} -body {
    ::adcmeas::cascode::firstOrder 8e6 0.2 0.5 0.3 0.0 0.8e-3
} -returnCodes error -match glob -result {first-order settling: a swing of 0.3 V stays*}

# Span 0.4 V: slewing 0.4 V at 8 V/us takes 50 ns, then ln(500) at
# alpha = 20 /us takes 310.73 ns, 360.73 ns in all
test cascode-5.7 {slew then linear, rising and falling} -body {
    set rising [::adcmeas::cascode::slewThenLinear 8e6 2e7 0.2 0.5 0.8 0.0 0.8e-3]
    set falling [::adcmeas::cascode::slewThenLinear 8e6 2e7 0.2 0.5 -0.8 0.0 0.8e-3]
    list [near [dict get $rising linear_slew_time] 50e-9 1e-6] \
        [near [dict get $rising linear_time] 360.73e-9 1e-4] \
        [near [dict get $falling linear_time] 360.73e-9 1e-4]
} -result {1 1 1}

test cascode-5.8 {slew then linear, twice the rate and alpha halve the time} -body {
    set model [::adcmeas::cascode::slewThenLinear 16e6 4e7 0.2 0.5 0.8 0.0 0.8e-3]
    near [dict get $model linear_time] 180.37e-9 1e-4
} -result 1

test cascode-5.9 {slew then linear, a swing within the span fails} -body {
    ::adcmeas::cascode::slewThenLinear 8e6 2e7 0.2 0.5 0.3 0.0 0.8e-3
} -returnCodes error -match glob -result {slew then linear: a swing of 0.3 V stays*}

# Input error 0.5 * 0.2 V = 0.1 V is under the 0.212 V boundary: linear, with
# alpha = 0.5 * 80 uS / 1.5 pF = 26.67 /us and ln(250)/alpha = 207.05 ns
test cascode-5.5 {linear settling under the boundary} -body {
    set result [::adcmeas::cascode::settling [amplifier] 0.2 0.8e-3]
    list [dict get $result above] [near [dict get $result step] -0.1 1e-9] \
        [near [dict get $result alpha] 2.6667e7 1e-4] \
        [near [dict get $result time] 207.05e-9 1e-4]
} -result {0 1 1 1}

# Input error 0.4 V: slew rate 8 V/us over a span of 0.2121 V / 0.5
test cascode-5.6 {settling above the boundary, either sign} -body {
    set rising [::adcmeas::cascode::settling [amplifier] 0.8 0.8e-3]
    set falling [::adcmeas::cascode::settling [amplifier] -0.8 0.8e-3]
    set alpha [expr {8e6 / (sqrt(2.0) * 0.15 / 0.5)}]
    list [dict get $rising above] [dict get $rising cut] [dict get $falling cut] \
        [near [dict get $rising alpha] $alpha 1e-6] \
        [near [dict get $rising time] [expr {log(1000.0) / $alpha}] 1e-6] \
        [near [dict get $falling time] [dict get $rising time] 1e-9]
} -result {1 inn inp 1 1 1}

test cascode-5.7 {an amplifier with no feedback factor fails} -body {
    ::adcmeas::cascode::settling [dict remove [amplifier] beta] 0.8 0.8e-3
} -returnCodes error -result {amplifier has no beta}

# ------------------------------------------------------------------------------
# Feedback network
# ------------------------------------------------------------------------------

# Output 40 mV with tau = 40 ns, input 0.45 of it less a fixed 18 mV, and the
# current that 1.7 pF on each output draws
proc network {} {
    set times {}
    set inputs {}
    set outputs {}
    set currents {}
    for {set index 0} {$index <= 400} {incr index} {
        set time [expr {$index * 1e-9}]
        set output [expr {0.04 * (1.0 - exp(-$time / 40e-9))}]
        lappend times $time
        lappend outputs $output
        lappend inputs [expr {0.45 * $output - 0.018}]
        lappend currents [expr {1.7e-12 * 0.04 / 40e-9 * exp(-$time / 40e-9)}]
    }
    list $times $inputs $outputs $currents
}

test cascode-6.1 {feedback factor and load from a linear response} -body {
    lassign [network] times inputs outputs currents
    set result [::adcmeas::cascode::feedback $times $inputs $outputs $currents 30e-9]
    list [near [dict get $result beta] 0.45 1e-6] [near [dict get $result load] 1.7e-12 1e-3]
} -result {1 1}

test cascode-6.2 {an output that does not move fails} -body {
    lassign [network] times inputs outputs currents
    ::adcmeas::cascode::feedback $times $inputs [lmap value $outputs {expr 0.0}] $currents 30e-9
} -returnCodes error -match glob -result {feedback: the output does not move*}

test cascode-6.3 {a current of the wrong sign fails} -body {
    lassign [network] times inputs outputs currents
    ::adcmeas::cascode::feedback $times $inputs $outputs \
        [lmap value $currents {expr {-$value}}] 30e-9
} -returnCodes error -match glob -result {load must be positive*}

# ------------------------------------------------------------------------------
# Operating-point record
# ------------------------------------------------------------------------------

set roles {
    tail {net tail devices {x5 x6} supply vdd}
    inp {devices {x0 x1} drain xn output outn capacitors {x7 x8} wiring 75e-15 loads {x11}}
    inn {devices {x2 x3} drain xp output outp capacitors {x9 x10} wiring 75e-15 loads {x12}}
}
set recordText {
t_start = 2.07e-06
x0_id = 3e-06
x0_gm = 4e-05
x1_id = 3e-06
x1_gm = 4e-05
x2_id = 3e-06
x2_gm = 4e-05
x3_id = 3e-06
x3_gm = 4e-05
x11_id = 2e-05
x12_id = -2e-05
x7_c = 7.5e-13
x8_c = 7.5e-13
x9_c = 7.5e-13
x10_c = 7.5e-13
x5_id = 6e-06
x5_gds = 2e-08
x6_id = 6e-06
x6_gds = 2e-08
v_inp = 0.5
v_inn = 0.5
v_vdd = 1.8
v_tail = 1.05
}
set recordNames [lmap line [split [string trim $recordText] \n] {lindex $line 0}]

test cascode-7.1 {record read and fingers summed} -body {
    set record [::adcmeas::cascode::readRecord $recordText $recordNames]
    set amplifier [::adcmeas::cascode::amplifier $record $roles]
    list [near [dict get $amplifier inp current] 6e-6 1e-9] \
        [near [dict get $amplifier inn gm] 80e-6 1e-9] \
        [near [dict get $amplifier inp vgs] 0.55 1e-9] \
        [near [dict get $amplifier inn cc] 1.575e-12 1e-9] \
        [near [dict get $amplifier inn second] 20e-6 1e-9] \
        [near [dict get $amplifier tail current] 12e-6 1e-9] \
        [near [dict get $amplifier tail gds] 4e-8 1e-9] \
        [near [dict get $amplifier tail vsd] 0.75 1e-9] \
        [near [dict get $amplifier vcmi] 0.5 1e-9]
} -result {1 1 1 1 1 1 1 1 1}

test cascode-7.2 {a missing entry fails} -body {
    ::adcmeas::cascode::readRecord [regsub -line {^x6_gds = .*$} $recordText {}] $recordNames
} -returnCodes error -result {operating-point record: no x6_gds}

test cascode-7.3 {a garbled value fails} -body {
    ::adcmeas::cascode::readRecord [string map {"x1_gm = 4e-05" "x1_gm = 4e-0x5"} $recordText] \
        $recordNames
} -returnCodes error -result {operating-point record: x1_gm "4e-0x5" is not a number}

test cascode-7.4 {a value ngspice could not measure fails} -body {
    ::adcmeas::cascode::readRecord [string map {"v_tail = 1.05" "v_tail = nan"} $recordText] \
        $recordNames
} -returnCodes error -result {operating-point record: v_tail "nan" is not a number}

test cascode-7.5 {an entry given twice fails} -body {
    ::adcmeas::cascode::readRecord "$recordText\nx0_id = 3e-06\n" $recordNames
} -returnCodes error -result {operating-point record: x0_id is given twice}

test cascode-7.6 {an empty record fails} -body {
    ::adcmeas::cascode::readRecord "" $recordNames
} -returnCodes error -result {operating-point record: no t_start}

test cascode-7.7 {a role whose device is not in the record fails} -body {
    set record [::adcmeas::cascode::readRecord $recordText $recordNames]
    set broken $roles
    dict set broken inp devices {x0 x1 x4}
    ::adcmeas::cascode::amplifier $record $broken
} -returnCodes error -result {operating-point record: no x4_id}

test cascode-7.8 {a tail node above the supply fails} -body {
    set record [::adcmeas::cascode::readRecord [string map {"v_tail = 1.05" "v_tail = 1.9"} \
        $recordText] $recordNames]
    ::adcmeas::cascode::amplifier $record $roles
} -returnCodes error -match glob -result {tail vsd must be positive*}

cleanupTests
