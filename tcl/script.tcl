# ==============================================================================
# script.tcl                failure, reading and writing for the command scripts
# ==============================================================================

# A script that runs from the command line or as a bench names itself once
# with setup, imports these, and then fails with one line on stderr that
# starts with its name, and exit status 1.

namespace eval ::adcmeas::script {
    namespace export fail slurp spill
    variable name script
}

proc ::adcmeas::script::setup {scriptName} {
    variable name $scriptName
}

proc ::adcmeas::script::fail {message} {
    variable name
    puts stderr "$name: $message"
    exit 1
}

proc ::adcmeas::script::slurp {path} {
    if {[catch {open $path r} channel]} {
        fail "cannot read $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

proc ::adcmeas::script::spill {path text} {
    set channel [open $path w]
    puts $channel $text
    close $channel
}

# ------------------------------------------------------------------------------
# Kit cells
# ------------------------------------------------------------------------------

# pins in order of every .subckt of a SPICE text, continuation lines joined
proc ::adcmeas::script::subcktPins {text} {
    set pins [dict create]
    regsub -all {\n\+} $text { } text
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $line -> name list]} {
            dict set pins $name [regexp -all -inline {\S+} $list]
        }
    }
    return $pins
}
