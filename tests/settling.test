# ==============================================================================
# settling.test             tests of the settling extractor and settle_post
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set testsDir [file dirname [file normalize [info script]]]
set rootDir [file dirname $testsDir]
lappend auto_path [file join $rootDir tcl]
package require adcmeas 1.0

# ------------------------------------------------------------------------------
# Record generators
# ------------------------------------------------------------------------------

proc uniformTimes {spacing stop} {
    set count [expr {round($stop / $spacing)}]
    set times {}
    for {set index 0} {$index <= $count} {incr index} {
        lappend times [expr {$index * $spacing}]
    }
    return $times
}

# Spacing drawn between 0.5 and 1.5 times the mean, as a simulator's
# variable timestep would give
proc unevenTimes {spacing stop seed} {
    expr {srand($seed)}
    set times {0.0}
    set time 0.0
    while {$time < $stop} {
        set time [expr {min($stop, $time + $spacing * (0.5 + rand()))}]
        lappend times $time
    }
    return $times
}

proc exponential {times t0 tau step {start 0.0}} {
    lmap time $times {
        expr {$time < $t0 ? $start : $start + $step * (1 - exp(-($time - $t0) / $tau))}
    }
}

# Linear ramp at rate until the error has fallen to rate*tau, then an
# exponential with time constant tau and the same slope where they meet
proc slewSettle {times t0 rate tau step {start 0.0}} {
    set sign [expr {$step > 0 ? 1.0 : -1.0}]
    set knee [expr {$rate * $tau}]
    set ramp [expr {(abs($step) - $knee) / $rate}]
    set final [expr {$start + $step}]
    lmap time $times {
        set elapsed [expr {$time - $t0}]
        if {$elapsed < 0} {
            set start
        } elseif {$elapsed < $ramp} {
            expr {$start + $sign * $rate * $elapsed}
        } else {
            expr {$final - $sign * $knee * exp(-($elapsed - $ramp) / $tau)}
        }
    }
}

# Clock feedthrough at T0: a damped sine of the given peak amplitude, period
# and decay time added to a record. It jumps ahead of the step and rings
# below the start, as the amplifier output does at the start of phase A.
proc feedthrough {times values t0 amplitude period decay} {
    set pi [expr {acos(-1.0)}]
    lmap time $times value $values {
        set elapsed [expr {$time - $t0}]
        if {$elapsed <= 0} {
            set value
        } else {
            expr {$value + $amplitude * sin(2 * $pi * $elapsed / $period)
                  * exp(-$elapsed / $decay)}
        }
    }
}

proc near {actual expected fraction} {
    expr {abs($actual - $expected) <= $fraction * abs($expected)}
}

proc between {value low high} {
    expr {$value >= $low && $value <= $high}
}

# ------------------------------------------------------------------------------
# Exponential step
# ------------------------------------------------------------------------------

# tau = 100 ns, 0.8 V step, 0.8 mV band: settles in tau*ln(1000) = 690.8 ns
set expTimes [uniformTimes 1e-9 2.5e-6]
set expRising [exponential $expTimes 100e-9 100e-9 0.8]
set expFalling [exponential $expTimes 100e-9 100e-9 -0.8 1.2]
set expTime [expr {100e-9 * log(1000.0)}]

test settle-1.1 {exponential settling time} -body {
    near [::adcmeas::settle::time $expTimes $expRising 100e-9 0.8e-3] $expTime 0.01
} -result 1

test settle-1.2 {exponential settling time on an uneven grid} -body {
    set times [unevenTimes 1e-9 2.5e-6 20240611]
    set values [exponential $times 100e-9 100e-9 0.8]
    near [::adcmeas::settle::time $times $values 100e-9 0.8e-3] $expTime 0.01
} -result 1

test settle-1.3 {falling exponential settling time} -body {
    near [::adcmeas::settle::time $expTimes $expFalling 100e-9 0.8e-3] $expTime 0.01
} -result 1

test settle-1.4 {explicit final value} -body {
    near [::adcmeas::settle::time $expTimes $expRising 100e-9 0.8e-3 0.8] $expTime 0.01
} -result 1

# With no slewing, the slew found is the mean slope over the first 10 to 15%
# of the step, between 0.85 and 0.95 of the initial slope (8 V/us)
test settle-1.5 {tau of an exponential} -body {
    set result [::adcmeas::settle::fit $expTimes $expRising 100e-9]
    list [near [dict get $result tau] 100e-9 0.02] \
        [expr {[dict get $result t_slew] < 20e-9}] \
        [between [dict get $result slew] 6.8e6 7.8e6]
} -result {1 1 1}

test settle-1.6 {tau of a falling exponential on an uneven grid} -body {
    set times [unevenTimes 1e-9 2.5e-6 7]
    set values [exponential $times 100e-9 100e-9 -0.8 1.2]
    set result [::adcmeas::settle::fit $times $values 100e-9]
    list [near [dict get $result tau] 100e-9 0.02] \
        [between [dict get $result slew] -7.8e6 -6.8e6]
} -result {1 1}

test settle-1.7 {signal already inside the band at T0} -body {
    ::adcmeas::settle::time $expTimes $expRising 2e-6 0.8e-3
} -result 0.0

# ------------------------------------------------------------------------------
# Slew then settle
# ------------------------------------------------------------------------------

# 5 V/us until 50 mV from final, then tau = 10 ns: slewing lasts 150 ns and the
# tail enters the 0.8 mV band 10 ns * ln(50/0.8) = 41.3 ns later
set slewTimes [uniformTimes 0.2e-9 600e-9]
set slewRising [slewSettle $slewTimes 50e-9 5e6 10e-9 0.8]
set slewFalling [slewSettle $slewTimes 50e-9 5e6 10e-9 -0.8 1.3]
set slewTime [expr {150e-9 + 10e-9 * log(50.0 / 0.8)}]

test settle-2.1 {rising slew-then-settle figures} -body {
    set result [::adcmeas::settle::fit $slewTimes $slewRising 50e-9]
    list [near [dict get $result slew] 5e6 0.02] \
        [near [dict get $result tau] 10e-9 0.03] \
        [expr {[dict get $result t_slew] > 130e-9 && [dict get $result t_slew] < 155e-9}] \
        [near [::adcmeas::settle::slew $slewTimes $slewRising 50e-9] 5e6 0.01] \
        [near [::adcmeas::settle::time $slewTimes $slewRising 50e-9 0.8e-3] $slewTime 0.01]
} -result {1 1 1 1 1}

test settle-2.2 {falling slew-then-settle figures} -body {
    set result [::adcmeas::settle::fit $slewTimes $slewFalling 50e-9]
    list [near [dict get $result slew] -5e6 0.02] \
        [near [dict get $result tau] 10e-9 0.03] \
        [expr {[dict get $result t_slew] > 130e-9 && [dict get $result t_slew] < 155e-9}] \
        [near [::adcmeas::settle::slew $slewTimes $slewFalling 50e-9] -5e6 0.01] \
        [near [::adcmeas::settle::time $slewTimes $slewFalling 50e-9 0.8e-3] $slewTime 0.01]
} -result {1 1 1 1 1}

test settle-2.3 {slew between other fractions} -body {
    near [::adcmeas::settle::slew $slewTimes $slewFalling 50e-9 0.2 0.6] -5e6 0.01
} -result 1

# ------------------------------------------------------------------------------
# Worst of several
# ------------------------------------------------------------------------------

test settle-3.1 {worst of two times, larger second} -body {
    ::adcmeas::settle::worst {3e-7 5e-7}
} -result {time 5e-7 index 1}

test settle-3.2 {worst of two times, larger first} -body {
    ::adcmeas::settle::worst {5e-7 3e-7}
} -result {time 5e-7 index 0}

test settle-3.3 {worst of two records in both orders} -body {
    set fast [::adcmeas::settle::time $slewTimes $slewRising 50e-9 0.8e-3]
    set slow [::adcmeas::settle::time $expTimes $expRising 100e-9 0.8e-3]
    set forward [::adcmeas::settle::worst [list $fast $slow]]
    set backward [::adcmeas::settle::worst [list $slow $fast]]
    list [dict get $forward index] [dict get $backward index] \
        [near [dict get $forward time] $expTime 0.01] \
        [near [dict get $backward time] $expTime 0.01]
} -result {1 0 1 1}

test settle-3.4 {worst of three with the largest in the middle} -body {
    dict get [::adcmeas::settle::worst {1e-7 9e-7 4e-7}] index
} -result 1

# ------------------------------------------------------------------------------
# Errors
# ------------------------------------------------------------------------------

test settle-4.1 {still outside the band at the last point} -body {
    ::adcmeas::settle::time $expTimes $expRising 100e-9 0.8e-3 0.9
} -returnCodes error -match glob -result {*still outside the band*}

test settle-4.2 {T0 before the record} -body {
    ::adcmeas::settle::time $expTimes $expRising -1e-9 0.8e-3
} -returnCodes error -match glob -result {*outside the record*}

test settle-4.3 {T0 after the record} -body {
    ::adcmeas::settle::time $expTimes $expRising 3e-6 0.8e-3
} -returnCodes error -match glob -result {*outside the record*}

test settle-4.4 {record of two points} -body {
    ::adcmeas::settle::time {0 1e-9} {0 0.8} 0 0.8e-3
} -returnCodes error -match glob -result {*fewer than 3 points*}

test settle-4.5 {unequal lengths} -body {
    ::adcmeas::settle::time {0 1e-9 2e-9} {0 0.8} 0 0.8e-3
} -returnCodes error -match glob -result {*3 times but 2 values*}

test settle-4.6 {non-numeric value} -body {
    ::adcmeas::settle::time {0 1e-9 2e-9} {0 oops 0.8} 0 0.8e-3
} -returnCodes error -match glob -result {*not a number*}

test settle-4.7 {zero band} -body {
    ::adcmeas::settle::time $expTimes $expRising 100e-9 0
} -returnCodes error -match glob -result {*band must be positive*}

test settle-4.8 {slew of a flat record} -body {
    ::adcmeas::settle::slew {0 1e-9 2e-9} {0.5 0.5 0.5} 0
} -returnCodes error -match glob -result {*step is zero*}

test settle-4.9 {fit of a flat record} -body {
    ::adcmeas::settle::fit {0 1e-9 2e-9} {0.5 0.5 0.5} 0
} -returnCodes error -match glob -result {*step is zero*}

test settle-4.10 {slew fractions out of order} -body {
    ::adcmeas::settle::slew $slewTimes $slewRising 50e-9 0.9 0.1
} -returnCodes error -match glob -result {*fractions*}

test settle-4.11 {slew level never reached} -body {
    ::adcmeas::settle::fit $slewTimes $slewRising 50e-9 2.0
} -returnCodes error -match glob -result {*never crosses*}

test settle-4.12 {worst of nothing} -body {
    ::adcmeas::settle::worst {}
} -returnCodes error -match glob -result {*no settling times*}

test settle-4.13 {worst of a non-number} -body {
    ::adcmeas::settle::worst {1e-7 none}
} -returnCodes error -match glob -result {*not a number*}

test settle-4.14 {times that run backwards} -body {
    ::adcmeas::settle::time {0 2e-9 1e-9 3e-9} {0 0.5 0.7 0.8} 0 0.8e-3
} -returnCodes error -match glob -result {*decrease*}

# ------------------------------------------------------------------------------
# settle_post.tcl
# ------------------------------------------------------------------------------

# Differential step about 0.9 V common mode: 2 V/us down to 120 mV from
# final, then tau = 60 ns, starting at 0.5 us. Settles in 340 ns + 60 ns *
# ln(120/0.8) = 640.6 ns.
set postTimes [uniformTimes 1e-9 2.5e-6]
set postTime [expr {340e-9 + 60e-9 * log(120 / 0.8)}]

proc writeSettleRaw {directory times {stopIndex end} {cut 0} {ring 0.0}} {
    set difference [slewSettle $times 0.5e-6 2e6 60e-9 0.8]
    if {$ring != 0} {
        set difference [feedthrough $times $difference 0.5e-6 $ring 4e-9 4e-9]
    }
    set count [llength [lrange $times 0 $stopIndex]]
    set header "Title: settle\nDate: none\nPlotname: Transient Analysis\nFlags: real\n"
    append header "No. Variables: 3\nNo. Points: $count\nVariables:\n"
    append header "\t0\ttime\ttime\n\t1\tv(outp)\tvoltage\n\t2\tv(outn)\tvoltage\nBinary:\n"
    set numbers {}
    foreach time [lrange $times 0 $stopIndex] value [lrange $difference 0 $stopIndex] {
        lappend numbers $time [expr {0.9 + $value / 2}] [expr {0.9 - $value / 2}]
    }
    set bytes [binary format q* $numbers]
    if {$cut > 0} {
        set bytes [string range $bytes 0 end-$cut]
    }
    file mkdir $directory
    set channel [open [file join $directory settle.raw] wb]
    puts -nonewline $channel $header$bytes
    close $channel
}

# Runs the script with SIGNOFF_DIR set and SETTLE_T0 as given, and returns
# its exit status and output
proc runPost {directory {start ""}} {
    global env
    set saved {}
    foreach name {SIGNOFF_DIR SETTLE_T0} {
        if {[info exists env($name)]} {
            dict set saved $name $env($name)
        }
    }
    unset -nocomplain env(SETTLE_T0) env(SIGNOFF_DIR)
    if {$directory ne ""} {
        set env(SIGNOFF_DIR) $directory
    }
    if {$start ne ""} {
        set env(SETTLE_T0) $start
    }

    set status [catch {
        exec [info nameofexecutable] [file join $::rootDir tcl settle_post.tcl] 2>@1
    } output]

    unset -nocomplain env(SETTLE_T0) env(SIGNOFF_DIR)
    dict for {name value} $saved {
        set env($name) $value
    }
    list $status $output
}

proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)$" $output -> value]} {
        return "missing"
    }
    return $value
}

set postDirs {}
proc postDir {name} {
    set directory [file join [temporaryDirectory] $name]
    file delete -force $directory
    lappend ::postDirs $directory
    return $directory
}

test settle-5.1 {settle_post figures with settle.t0} -body {
    set directory [postDir post_file]
    writeSettleRaw $directory $postTimes
    ::adcmeas::script::spill [file join $directory settle.t0] 5e-07
    lassign [runPost $directory] status output
    list $status [near [figure $output time_us] [expr {$postTime * 1e6}] 0.01] \
        [near [figure $output slew_v_per_us] 2.0 0.02] \
        [near [figure $output tau_ns] 60.0 0.03] \
        [llength [split [string trim $output] "\n"]]
} -result {0 1 1 1 3}

test settle-5.2 {settle_post takes T0 from run.log} -body {
    set directory [postDir post_log]
    writeSettleRaw $directory $postTimes
    ::adcmeas::script::spill [file join $directory run.log] "Circuit: settle\nphase_a_start       =  5.000000e-07\nend"
    lassign [runPost $directory] status output
    list $status [near [figure $output time_us] [expr {$postTime * 1e6}] 0.01]
} -result {0 1}

test settle-5.3 {settle_post takes T0 from SETTLE_T0 first} -body {
    set directory [postDir post_env]
    writeSettleRaw $directory $postTimes
    ::adcmeas::script::spill [file join $directory settle.t0] 1e-07
    lassign [runPost $directory 5e-7] status output
    list $status [near [figure $output time_us] [expr {$postTime * 1e6}] 0.01]
} -result {0 1}

test settle-5.4 {settle_post without a raw file} -body {
    set directory [postDir post_missing]
    file mkdir $directory
    ::adcmeas::script::spill [file join $directory settle.t0] 5e-07
    runPost $directory
} -match glob -result {1 {*cannot read*settle.raw*}}

test settle-5.5 {settle_post with a truncated raw file} -body {
    set directory [postDir post_truncated]
    writeSettleRaw $directory $postTimes end 100
    ::adcmeas::script::spill [file join $directory settle.t0] 5e-07
    runPost $directory
} -match glob -result {1 {*truncated*}}

test settle-5.6 {settle_post on a record that ends while slewing} -body {
    set directory [postDir post_slewing]
    writeSettleRaw $directory $postTimes 700
    ::adcmeas::script::spill [file join $directory settle.t0] 5e-07
    lindex [runPost $directory] 0
} -result 1

test settle-5.7 {settle_post without a start time} -body {
    set directory [postDir post_no_start]
    writeSettleRaw $directory $postTimes
    runPost $directory
} -match glob -result {1 {*no start time*}}

test settle-5.8 {settle_post without SIGNOFF_DIR} -body {
    runPost "" 5e-7
} -match glob -result {1 {*SIGNOFF_DIR is not set*}}

test settle-5.9 {settle_post with a start time outside the record} -body {
    set directory [postDir post_late_start]
    writeSettleRaw $directory $postTimes
    ::adcmeas::script::spill [file join $directory settle.t0] 0.5
    runPost $directory
} -match glob -result {1 {*outside the record*}}

# ------------------------------------------------------------------------------
# Feedthrough ahead of the slew
# ------------------------------------------------------------------------------

# Settle bench at ss_cold in shape: 4.4 V/us down to 220 mV from final, then
# tau = 50 ns, with a 4 ns ring of about 40 mV peak at T0. Slewing ends at
# 132 ns. A fit taken from the steepest 5% of the step reads the ring as a
# slew of near 40 V/us.
set ringTimes [uniformTimes 0.1e-9 1e-6]
set ringRising [feedthrough $ringTimes \
    [slewSettle $ringTimes 50e-9 4.4e6 50e-9 0.8] 50e-9 0.05 4e-9 4e-9]

test settle-6.1 {slew and tau behind a feedthrough ring} -body {
    set result [::adcmeas::settle::fit $ringTimes $ringRising 50e-9]
    list [near [dict get $result slew] 4.4e6 0.05] \
        [near [dict get $result tau] 50e-9 0.05] \
        [between [dict get $result t_slew] 120e-9 145e-9]
} -result {1 1 1}

test settle-6.2 {falling step behind a feedthrough ring on an uneven grid} -body {
    set times [unevenTimes 0.2e-9 1e-6 1138]
    set values [feedthrough $times \
        [slewSettle $times 50e-9 4.4e6 50e-9 -0.8 1.3] 50e-9 -0.05 4e-9 4e-9]
    set result [::adcmeas::settle::fit $times $values 50e-9]
    list [near [dict get $result slew] -4.4e6 0.05] \
        [near [dict get $result tau] 50e-9 0.05] \
        [between [dict get $result t_slew] 120e-9 145e-9]
} -result {1 1 1}

# A 150 mV ring passes the 10% level 0.5 ns after T0, while the slew itself
# reaches it at 18 ns
test settle-6.3 {slew between fractions behind a ring that passes the first} -body {
    set values [feedthrough $ringTimes \
        [slewSettle $ringTimes 50e-9 4.4e6 50e-9 0.8] 50e-9 0.15 4e-9 4e-9]
    near [::adcmeas::settle::slew $ringTimes $values 50e-9 0.1 0.6] 4.4e6 0.02
} -result 1

# Output that jumps 40 mV at T0 and slews on from there without falling back
test settle-6.4 {slew after a held jump} -body {
    set values [lmap time $ringTimes value \
            [slewSettle $ringTimes 50e-9 4.4e6 50e-9 0.76] {
        expr {$time > 50e-9 ? $value + 0.04 : $value}
    }]
    set result [::adcmeas::settle::fit $ringTimes $values 50e-9]
    list [near [dict get $result slew] 4.4e6 0.05] \
        [near [dict get $result tau] 50e-9 0.05]
} -result {1 1}

test settle-6.5 {settle_post figures behind a feedthrough ring} -body {
    set directory [postDir post_ring]
    writeSettleRaw $directory $postTimes end 0 0.05
    ::adcmeas::script::spill [file join $directory settle.t0] 5e-07
    lassign [runPost $directory] status output
    list $status [near [figure $output slew_v_per_us] 2.0 0.05] \
        [near [figure $output tau_ns] 60.0 0.05] \
        [near [figure $output time_us] [expr {$postTime * 1e6}] 0.02]
} -result {0 1 1 1}

file delete -force {*}$postDirs
cleanupTests
