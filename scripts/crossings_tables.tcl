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

set crossings {
    ss_cold_rc_typ ff_hot_1v62 ss_hot_1v62 ff_cold_1v98
    sf_typ fs_typ ss_cold_rc_low ff_hot_rc_high
}

# The headroom at the top of the swing runs at the two sign-off corners that
# bound it and at the hot crossing with the low supply; the whole conversion
# at the two hot crossings with the low supply.
set cornersOf [dict create \
    headroom {ss_cold ff_hot ff_hot_1v62} \
    convert  {ff_hot_1v62 ss_hot_1v62}]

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
    headroom   "Least drain-source margin of the second-stage and cascode devices, and the open-loop gain, with a 0.8 V residue at VCM - 30 mV, VCM and VCM + 30 mV (schematic)"
               {swing_margin_low_mv "margin at -30 mV (mV)" swing_margin_mid_mv "margin at VCM (mV)"
                swing_margin_high_mv "margin at +30 mV (mV)" swing_gain_low_db "gain at -30 mV (dB)"
                swing_gain_mid_db "gain at VCM (dB)" swing_gain_high_db "gain at +30 mV (dB)"}
    convert    "Codes of eight held inputs at the centres of codes 40 to 980, nominal devices"
               {code0 "at 40" code1 "at 170" code2 "at 300" code3 "at 430" code4 "at 560" code5 "at 690"
                code6 "at 820" code7 "at 980" cm_mean_mv "common mode at the strobe (mV)"}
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
    set corners $crossings
    if {[dict exists $cornersOf $bench]} {
        set corners [dict get $cornersOf $bench]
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
