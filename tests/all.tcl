#!/usr/bin/env tclsh
# ==============================================================================
# all.tcl                   runs every tcltest file of adcmeas
# ==============================================================================

set testsDir [file dirname [file normalize [info script]]]
set shell [info nameofexecutable]

# Scratch folder for the files the tests write
set base [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set scratch [file join $base adcmeas-tests-[pid]]
file mkdir $scratch

set passed 0
set failed 0
set skipped 0

# Each file runs in its own process. A file that dies before its summary
# line counts as one failure, so a broken file can never pass silently.
foreach testFile [lsort [glob -directory $testsDir *.test]] {
    set name [file tail $testFile]
    set status [catch {exec $shell $testFile -tmpdir $scratch 2>@1} output]
    puts $output

    if {[regexp -line "^$name:\\s+Total\\s+(\\d+)\\s+Passed\\s+(\\d+)\\s+Skipped\\s+(\\d+)\\s+Failed\\s+(\\d+)" \
            $output -> total filePassed fileSkipped fileFailed]} {
        incr passed $filePassed
        incr skipped $fileSkipped
        incr failed $fileFailed
        if {$status && $fileFailed == 0} {
            puts "$name: exited with an error"
            incr failed
        }
    } else {
        puts "$name: no summary line, counted as one failure"
        incr failed
    }
}

file delete -force $scratch

if {$skipped > 0} {
    puts "$passed passed, $failed failed, $skipped skipped"
} else {
    puts "$passed passed, $failed failed"
}
exit [expr {$failed > 0}]
