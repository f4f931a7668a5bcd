#!/usr/bin/env tclsh
# ==============================================================================
# crossings_tables.tcl      crossings log into reStructuredText tables
# ==============================================================================

# Reads the log of `make crossings` and writes one table for each bench, a
# row for each crossing. A bench or corner missing from the log is written
# as "not run" and makes the script exit 1.

if {[llength $argv] != 2} {
    puts stderr "usage: crossings_tables.tcl LOG OUTPUT"
    exit 2
}
lassign $argv logPath outputPath

set corners {
    ss_cold_rc_typ ff_hot_1v62 ss_hot_1v62 ff_cold_1v98
    sf_typ fs_typ ss_cold_rc_low ff_hot_rc_high
}

# bench, title, then figure and column heading pairs
set tables {
    settle     "Settling to 0.8 mV after a 0.8 V step"
               {time_us "time (us)" slew_20_80_v_per_us "slew 20 to 80% (V/us)"}
    gain       "Open-loop gain"
               {dc_gain_db "DC gain (dB)" gbw_mhz "GBW (MHz)" idd_ua "supply (uA)"}
    loop       "Loop phase margins at the MDAC feedback factor"
               {pm_deg "differential (deg)" ugf_mhz "unity gain (MHz)" cm_pm_deg "common mode (deg)"}
    comparator "Comparator thresholds and decision time"
               {thr_high_mv_cm085 "high at 0.85 V (mV)" thr_high_mv_cm095 "high at 0.95 V (mV)"
                thr_high_mv_cm105 "high at 1.05 V (mV)" thr_high_mv_cm115 "high at 1.15 V (mV)"
                thr_low_mv_cm085 "low at 0.85 V (mV)" thr_low_mv_cm115 "low at 1.15 V (mV)"
                tdec_ns "decision (ns)"}
    switch     "Switch on-resistance over 0.4 to 1.4 V"
               {ron_max_kohm "multiplexer (kOhm)" ron_max_set_kohm "capacitor set (kOhm)"}
    startup    "Bias start-up"
               {time_us "time (us)" ibota_ua "IBOTA (uA)"}
    pd         "Power-down supply current"
               {idd_ua "current (uA)"}
}

# ------------------------------------------------------------------------------
# Log
# ------------------------------------------------------------------------------

if {[catch {open $logPath r} channel]} {
    puts stderr "crossings_tables: cannot read $logPath"
    exit 1
}
set figures [dict create]
while {[gets $channel line] >= 0} {
    if {![regexp {^(\w+) (\w+): (.*)$} $line -> bench corner rest]} {
        continue
    }
    foreach pair [split $rest ,] {
        if {[regexp {^\s*(\w+)=(\S+)\s*$} $pair -> name value]} {
            dict set figures $bench $corner $name $value
        }
    }
}
close $channel

# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

set missing 0
set lines {}
foreach {bench title columns} $tables {
    lappend lines $title "" ".. list-table::" "   :header-rows: 1" ""
    lappend lines "   * - Crossing"
    foreach {name heading} $columns {
        lappend lines "     - $heading"
    }
    foreach corner $corners {
        lappend lines "   * - $corner"
        foreach {name heading} $columns {
            if {[dict exists $figures $bench $corner $name]} {
                set value [dict get $figures $bench $corner $name]
                lappend lines "     - [format %.4g $value]"
            } else {
                lappend lines "     - not run"
                incr missing
            }
        }
    }
    lappend lines ""
}

set channel [open $outputPath w]
puts $channel [join $lines \n]
close $channel
if {$missing} {
    puts stderr "crossings_tables: $missing figures missing from $logPath"
    exit 1
}
