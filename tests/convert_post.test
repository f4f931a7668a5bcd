# ==============================================================================
# convert_post.test         tests of the convert bench post script
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set testsDir [file dirname [file normalize [info script]]]
set rootDir [file dirname $testsDir]
set lsb [expr {1.6 / 1024}]

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

# Eight inputs at code centres; codes from a gain of 1.01, an offset of
# 3 codes and a bow of 2 codes in the middle, so the endpoint INL is known.
proc writeLog {directory lines} {
    file mkdir $directory
    set channel [open [file join $directory run.log] w]
    puts $channel [join $lines \n]
    close $channel
}

proc logLines {{codes {}}} {
    set centres {40 170 300 430 560 690 820 980}
    if {$codes eq {}} {
        set codes {43 174 308 441 571 701 831 992}
    }
    set lines {"Circuit: convert"}
    foreach centre $centres code $codes index {0 1 2 3 4 5 6 7} {
        lappend lines "code$index = $code"
        lappend lines [format "vin%d = %.6f" $index [expr {($centre - 511.5) * $::lsb}]]
    }
    return $lines
}

proc runPost {directory} {
    global env
    set saved [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : ""}]
    set env(SIGNOFF_DIR) $directory
    set status [catch {
        exec [info nameofexecutable] [file join $::rootDir tcl convert_post.tcl] 2>@1
    } output]
    if {$saved eq ""} {
        unset env(SIGNOFF_DIR)
    } else {
        set env(SIGNOFF_DIR) $saved
    }
    return [list $status $output]
}

proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)$" $output -> value]} {
        return "missing"
    }
    return $value
}

# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

# The endpoint line runs from (40, 43) to (980, 992) in code centres. Code 3
# at centre 430 lies on 43 + 949/940 * 390 = 436.73, so its error is 4.27,
# the largest of the eight.
test convert_post-1.1 {worst INL of a known transfer} -setup {
    writeLog [makeDirectory known] [logLines]
} -body {
    lassign [runPost [file join [temporaryDirectory] known]] status output
    list $status [format %.2f [figure $output inl_lsb]]
} -result {0 4.27}

test convert_post-1.2 {an ideal transfer gives no INL and no gain error} -setup {
    writeLog [makeDirectory ideal] [logLines {40 170 300 430 560 690 820 980}]
} -body {
    lassign [runPost [file join [temporaryDirectory] ideal]] status output
    list $status [figure $output inl_lsb] [figure $output gain_error_pct]
} -result {0 0 0}

test convert_post-1.3 {a transfer twice as steep reads as 100% gain error} -setup {
    set codes {}
    foreach centre {40 170 300 430 560 690 820 980} {
        lappend codes [expr {2 * ($centre - 511.5) + 511.5}]
    }
    writeLog [makeDirectory steep] [logLines $codes]
} -body {
    lassign [runPost [file join [temporaryDirectory] steep]] status output
    list $status [format %.1f [figure $output gain_error_pct]]
} -result {0 100.0}

# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

test convert_post-2.1 {a missing run log fails} -body {
    lindex [runPost [file join [temporaryDirectory] nowhere]] 0
} -result 1

test convert_post-2.2 {a missing code fails} -setup {
    writeLog [makeDirectory short] [lrange [logLines] 0 end-2]
} -body {
    lindex [runPost [file join [temporaryDirectory] short]] 0
} -result 1

test convert_post-2.3 {a garbled code fails} -setup {
    writeLog [makeDirectory garbled] [lreplace [logLines] 3 3 "code1 = 1x74"]
} -body {
    lindex [runPost [file join [temporaryDirectory] garbled]] 0
} -result 1

test convert_post-2.4 {a code printed twice fails} -setup {
    writeLog [makeDirectory twice] [linsert [logLines] 1 "code0 = 44"]
} -body {
    lindex [runPost [file join [temporaryDirectory] twice]] 0
} -result 1

cleanupTests
