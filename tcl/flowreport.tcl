# ==============================================================================
# flowreport.tcl            route and timing figures from flow reports
# ==============================================================================

package provide adcmeas 1.0

namespace eval ::adcmeas::flowreport {
    namespace export violations slacks worst
}

# ------------------------------------------------------------------------------
# Routing
# ------------------------------------------------------------------------------

# The router's report is empty when it holds no violation, so its count must
# agree with the metric that the router writes beside it.
proc ::adcmeas::flowreport::violations {drcText metricsText} {
    set listed [regexp -all -line {^\s*violation type:} $drcText]
    set found [regexp -all -inline {"detailedroute__route__drc_errors"\s*:\s*([^,\s\}]+)} $metricsText]
    if {[llength $found] != 2} {
        error "the route metrics hold [expr {[llength $found] / 2}] violation counts, not one"
    }
    set counted [lindex $found 1]
    if {![string is integer -strict $counted] || $counted < 0} {
        error "the route metrics' violation count is not a count: $counted"
    }
    if {$counted != $listed} {
        error "the route report lists $listed violations, its metric counts $counted"
    }
    return $listed
}

# ------------------------------------------------------------------------------
# Timing
# ------------------------------------------------------------------------------

# One corner's report from timing.tcl. Every net that connects must carry
# parasitics, and check_setup must find nothing unconstrained.
proc ::adcmeas::flowreport::slacks {reportText} {
    if {[regexp -line {^Warning.*$} $reportText warning]} {
        error "check_setup: $warning"
    }
    foreach {pattern what} {
        {^Found (\S+) partially unannotated drivers\.$} "partly annotated drivers"
        {^unannotated connected drivers (\S+)$}          "unannotated connected drivers"
    } {
        set count [Single $reportText $pattern $what]
        if {$count ne "0"} {
            error "$count $what"
        }
    }
    dict create \
        setup [Number [Single $reportText {^worst slack max (\S+)$} "worst setup slack"]] \
        hold  [Number [Single $reportText {^worst slack min (\S+)$} "worst hold slack"]]
}

# the least of each slack over the corners' dictionaries
proc ::adcmeas::flowreport::worst {cornerSlacks} {
    if {[llength $cornerSlacks] == 0} {
        error "no corner to take the worst of"
    }
    set result [lindex $cornerSlacks 0]
    foreach slacks [lrange $cornerSlacks 1 end] {
        foreach key {setup hold} {
            if {[dict get $slacks $key] < [dict get $result $key]} {
                dict set result $key [dict get $slacks $key]
            }
        }
    }
    return $result
}

proc ::adcmeas::flowreport::Single {text pattern what} {
    set found [regexp -all -inline -line $pattern $text]
    if {[llength $found] != 2} {
        error "the report holds [expr {[llength $found] / 2}] lines of $what, not one"
    }
    lindex $found 1
}

proc ::adcmeas::flowreport::Number {value} {
    if {![string is double -strict $value]} {
        error "slack is not a number: $value"
    }
    return $value
}
