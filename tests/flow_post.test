# ==============================================================================
# flow_post.test            tests of the flow bench's report reader
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set testsDir [file dirname [file normalize [info script]]]
set rootDir  [file dirname $testsDir]
set casesDir [file join $testsDir cases flow]

lappend auto_path [file join $rootDir tcl]
package require adcmeas 1.0

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

# The cases are the reports of one flow run: the slow corner sets the worst
# setup slack (8.440 ns against 9.509) and the fast one the worst hold slack
# (0.160 ns against 0.650). route_three.rpt holds three violations taken from
# a route stopped after one iteration, with a metric file to match.
proc caseText {name} {
    set channel [open [file join $::casesDir $name] r]
    set text [read $channel]
    close $channel
    return $text
}

# a copy of a case with some lines replaced, in the scratch folder
proc variant {name newName map} {
    makeFile [string map $map [caseText $name]] $newName
}

proc runPost {args} {
    set status [catch {
        exec [info nameofexecutable] [file join $::rootDir tcl flow_post.tcl] {*}$args 2>@1
    } output]
    return [list $status $output]
}

proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)$" $output -> value]} {
        return "missing"
    }
    return $value
}

proc cases {args} {
    lmap name $args {file join $::casesDir $name}
}

set cleanRoute [cases route_clean.rpt route_clean.json]

# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

test flow_post-1.1 {slacks of one corner's report} -body {
    ::adcmeas::flowreport::slacks [caseText timing_slow.rpt]
} -result {setup 8.440 hold 0.650}

test flow_post-1.2 {the worst of each slack, slow corner first} -body {
    lassign [runPost {*}$cleanRoute {*}[cases timing_slow.rpt timing_fast.rpt]] status output
    list $status [figure $output setup_slack_ns] [figure $output hold_slack_ns]
} -result {0 8.440 0.160}

test flow_post-1.3 {the worst of each slack, fast corner first} -body {
    lassign [runPost {*}$cleanRoute {*}[cases timing_fast.rpt timing_slow.rpt]] status output
    list $status [figure $output setup_slack_ns] [figure $output hold_slack_ns]
} -result {0 8.440 0.160}

test flow_post-1.4 {a negative slack is kept with its sign} -body {
    set fast [variant timing_fast.rpt negative.rpt {"worst slack min 0.160" "worst slack min -0.042"}]
    lassign [runPost {*}$cleanRoute [file join $casesDir timing_slow.rpt] $fast] status output
    list $status [figure $output hold_slack_ns]
} -result {0 -0.042}

test flow_post-1.5 {a clean route has no violation} -body {
    lassign [runPost {*}$cleanRoute {*}[cases timing_slow.rpt]] status output
    list $status [figure $output route_violations]
} -result {0 0}

test flow_post-1.6 {three listed violations} -body {
    lassign [runPost {*}[cases route_three.rpt route_three.json timing_slow.rpt]] status output
    list $status [figure $output route_violations]
} -result {0 3}

# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

test flow_post-2.1 {a missing timing report fails} -body {
    lindex [runPost {*}$cleanRoute [file join [temporaryDirectory] nowhere.rpt]] 0
} -result 1

test flow_post-2.2 {a missing route report fails} -body {
    lindex [runPost [file join [temporaryDirectory] nowhere.rpt] \
        {*}[cases route_clean.json timing_slow.rpt]] 0
} -result 1

test flow_post-2.3 {no timing report at all fails} -body {
    lindex [runPost {*}$cleanRoute] 0
} -result 1

test flow_post-2.4 {a garbled slack fails} -body {
    set path [variant timing_slow.rpt garbled.rpt {"worst slack max 8.440" "worst slack max 8.4x0"}]
    lindex [runPost {*}$cleanRoute $path] 0
} -result 1

test flow_post-2.5 {a report without its hold slack fails} -body {
    set path [variant timing_slow.rpt nohold.rpt {"worst slack min 0.650" ""}]
    lindex [runPost {*}$cleanRoute $path] 0
} -result 1

test flow_post-2.6 {a slack given twice fails} -body {
    set path [variant timing_slow.rpt twice.rpt {"worst slack max 8.440" "worst slack max 8.440\nworst slack max 9.000"}]
    lindex [runPost {*}$cleanRoute $path] 0
} -result 1

test flow_post-2.7 {an unconstrained port fails} -body {
    set path [variant timing_slow.rpt loose.rpt {"Found 4 unannotated" "Warning: There is 1 input port missing set_input_delay.\n  pd\nFound 4 unannotated"}]
    lindex [runPost {*}$cleanRoute $path] 0
} -result 1

test flow_post-2.8 {a connected net without parasitics fails} -body {
    set path [variant timing_slow.rpt unannotated.rpt {"unannotated connected drivers 0" "unannotated connected drivers 1"}]
    lindex [runPost {*}$cleanRoute $path] 0
} -result 1

test flow_post-2.9 {a partly annotated net fails} -body {
    set path [variant timing_slow.rpt partial.rpt {"Found 0 partially" "Found 2 partially"}]
    lindex [runPost {*}$cleanRoute $path] 0
} -result 1

test flow_post-2.10 {a route report that disagrees with its metric fails} -body {
    lindex [runPost {*}[cases route_three.rpt route_clean.json timing_slow.rpt]] 0
} -result 1

test flow_post-2.11 {route metrics without the final count fail} -body {
    set path [variant route_clean.json nocount.json {"\"detailedroute__route__drc_errors\": 0," ""}]
    lindex [runPost [file join $casesDir route_clean.rpt] $path {*}[cases timing_slow.rpt]] 0
} -result 1

test flow_post-2.12 {a garbled violation count fails} -body {
    set path [variant route_clean.json garbled.json {"\"detailedroute__route__drc_errors\": 0," "\"detailedroute__route__drc_errors\": none,"}]
    lindex [runPost [file join $casesDir route_clean.rpt] $path {*}[cases timing_slow.rpt]] 0
} -result 1

cleanupTests
