# ==============================================================================
# rawfile.test              tests of the ngspice raw file reader
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set testsDir [file dirname [file normalize [info script]]]
set written {}
lappend auto_path [file join [file dirname $testsDir] tcl]
package require adcmeas 1.0

# ------------------------------------------------------------------------------
# Writer and helpers
# ------------------------------------------------------------------------------

# Each plot is a dict of name, type, variables and points (one list of
# values per point, {re im} pairs when complex)
proc rawText {format plots} {
    set text ""
    foreach plot $plots {
        set variables [dict get $plot variables]
        set points [dict get $plot points]
        append text "Title: synthetic\nDate: none\n"
        append text "Plotname: [dict get $plot name]\n"
        append text "Flags: [dict get $plot type]\n"
        append text "No. Variables: [llength $variables]\n"
        append text "No. Points: [llength $points]\n"
        append text "Variables:\n"
        set index 0
        foreach variable $variables {
            append text "\t$index\t$variable\tvoltage\n"
            incr index
        }

        if {$format eq "binary"} {
            append text "Binary:\n"
            append text [binary format q* [concat {*}[concat {*}$points]]]
            continue
        }
        append text "Values:\n"
        set index 0
        foreach point $points {
            set prefix " $index"
            foreach value $point {
                append text "$prefix\t[format %.15e [lindex $value 0]]"
                if {[dict get $plot type] eq "complex"} {
                    append text ",[format %.15e [lindex $value 1]]"
                }
                append text "\n"
                set prefix ""
            }
            append text "\n"
            incr index
        }
    }
    return $text
}

proc writeBytes {name text} {
    set path [file join [temporaryDirectory] $name]
    lappend ::written $path
    set channel [open $path wb]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc writeRaw {name format plots} {
    return [writeBytes $name [rawText $format $plots]]
}

# Tolerance is relative to the expected value, absolute below 1
proc near {actual expected tolerance} {
    expr {abs($actual - $expected) <= $tolerance * max(1.0, abs($expected))}
}

proc allNear {actual expected tolerance} {
    if {[llength $actual] != [llength $expected]} {
        return 0
    }
    foreach a [concat {*}$actual] e [concat {*}$expected] {
        if {![near $a $e $tolerance]} {
            return 0
        }
    }
    return 1
}

set transient [dict create name "Transient Analysis" type real \
    variables {time v(outp) v(outn)} \
    points {{0.0 0.9 0.9} {1e-9 1.1 0.7} {2e-9 1.25 0.55} {3e-9 1.3 0.5}}]
set sweep [dict create name "AC Analysis" type complex \
    variables {frequency v(out)} \
    points {{{1e6 0} {0.5 -0.25}} {{1e7 0} {0.125 -0.75}}}]

set outpValues {0.9 1.1 1.25 1.3}
set outValues {{0.5 -0.25} {0.125 -0.75}}

# ------------------------------------------------------------------------------
# Known values
# ------------------------------------------------------------------------------

test raw-1.1 {binary real plot reads back exactly} -body {
    set data [::adcmeas::raw::read [writeRaw real.raw binary [list $transient]]]
    list [dict keys $data] [dict get $data "Transient Analysis" variables] \
        [dict get $data "Transient Analysis" type] \
        [::adcmeas::raw::vector $data "Transient Analysis" v(outp)] \
        [::adcmeas::raw::vector $data "Transient Analysis" time]
} -result [list {{Transient Analysis}} {time v(outp) v(outn)} real \
    {0.9 1.1 1.25 1.3} {0.0 1e-9 2e-9 3e-9}]

test raw-1.2 {ASCII real plot reads back} -body {
    set data [::adcmeas::raw::read [writeRaw real_ascii.raw ascii [list $transient]]]
    allNear [::adcmeas::raw::vector $data "Transient Analysis" v(outp)] $outpValues 1e-15
} -result 1

test raw-1.3 {binary file with a real and a complex plot} -body {
    set data [::adcmeas::raw::read [writeRaw two.raw binary [list $transient $sweep]]]
    list [dict keys $data] [dict get $data "AC Analysis" type] \
        [::adcmeas::raw::vector $data "AC Analysis" v(out)] \
        [::adcmeas::raw::vector $data "Transient Analysis" v(outn)]
} -result [list {{Transient Analysis} {AC Analysis}} complex \
    {{0.5 -0.25} {0.125 -0.75}} {0.9 0.7 0.55 0.5}]

test raw-1.4 {ASCII file with a complex and a real plot} -body {
    set data [::adcmeas::raw::read [writeRaw two_ascii.raw ascii [list $sweep $transient]]]
    list [allNear [::adcmeas::raw::vector $data "AC Analysis" v(out)] $outValues 1e-15] \
        [allNear [::adcmeas::raw::vector $data "AC Analysis" frequency] {{1e6 0} {1e7 0}} 1e-6] \
        [allNear [::adcmeas::raw::vector $data "Transient Analysis" v(outp)] $outpValues 1e-15]
} -result {1 1 1}

test raw-1.5 {repeated plot name gets a number} -body {
    dict keys [::adcmeas::raw::read [writeRaw again.raw binary [list $transient $transient]]]
} -result {{Transient Analysis} {Transient Analysis (2)}}

test raw-1.6 {vector and plot names are case-insensitive} -body {
    set data [::adcmeas::raw::read [writeRaw real.raw binary [list $transient]]]
    ::adcmeas::raw::vector $data "transient analysis" V(OUTN)
} -result {0.9 0.7 0.55 0.5}

test raw-1.7 {missing vector is an error} -body {
    set data [::adcmeas::raw::read [writeRaw real.raw binary [list $transient]]]
    ::adcmeas::raw::vector $data "Transient Analysis" v(out)
} -returnCodes error -match glob -result {no vector "v(out)"*}

test raw-1.8 {missing plot is an error} -body {
    set data [::adcmeas::raw::read [writeRaw real.raw binary [list $transient]]]
    ::adcmeas::raw::vector $data "AC Analysis" v(outp)
} -returnCodes error -match glob -result {no plot "AC Analysis"*}

# ------------------------------------------------------------------------------
# Truncated and garbled files
# ------------------------------------------------------------------------------

test raw-2.1 {binary file short of one value} -body {
    set text [rawText binary [list $transient]]
    ::adcmeas::raw::read [writeBytes short.raw [string range $text 0 end-8]]
} -returnCodes error -match glob -result {*truncated*}

test raw-2.2 {binary file cut after its header} -body {
    set text [rawText binary [list $transient]]
    set cut [expr {[string first "Binary:\n" $text] + 7}]
    ::adcmeas::raw::read [writeBytes header_only.raw [string range $text 0 $cut]]
} -returnCodes error -match glob -result {*truncated*}

test raw-2.3 {binary file cut inside its second plot} -body {
    set text [rawText binary [list $transient $sweep]]
    ::adcmeas::raw::read [writeBytes short_two.raw [string range $text 0 end-20]]
} -returnCodes error -match glob -result {*truncated*}

test raw-2.4 {ASCII file missing its last point} -body {
    set text [rawText ascii [list $transient]]
    set cut [string first " 3\t" $text]
    ::adcmeas::raw::read [writeBytes short_ascii.raw [string range $text 0 $cut-1]]
} -returnCodes error -match glob -result {*truncated*}

test raw-2.5 {ASCII file cut inside a point} -body {
    set text [string trimright [rawText ascii [list $transient]]]
    set lines [split $text "\n"]
    ::adcmeas::raw::read [writeBytes cut_ascii.raw [join [lrange $lines 0 end-1] "\n"]]
} -returnCodes error -match glob -result {*truncated*}

test raw-2.6 {header without a variable table} -body {
    set text [rawText binary [list $transient]]
    regsub {Variables:\n(\t[^\n]*\n)+} $text "" text
    ::adcmeas::raw::read [writeBytes no_variables.raw $text]
} -returnCodes error -match glob -result {*Variables*}

test raw-2.7 {non-numeric point count} -body {
    set text [rawText binary [list $transient]]
    regsub {No. Points: 4} $text {No. Points: four} text
    ::adcmeas::raw::read [writeBytes bad_count.raw $text]
} -returnCodes error -match glob -result {*not a number*}

test raw-2.8 {header without a Binary or Values line} -body {
    set text [rawText binary [list $transient]]
    ::adcmeas::raw::read [writeBytes no_marker.raw \
        [string range $text 0 [string first "Binary:" $text]-1]]
} -returnCodes error -match glob -result {*header ends early*}

test raw-2.9 {variable table out of order} -body {
    set text [rawText ascii [list $transient]]
    regsub {\t1\tv\(outp\)} $text "\t2\tv(outp)" text
    ::adcmeas::raw::read [writeBytes bad_index.raw $text]
} -returnCodes error -match glob -result {*variable line*}

test raw-2.10 {two values on one ASCII line} -body {
    set text [rawText ascii [list $transient]]
    regsub {\t1.100000000000000e\+00} $text "\t1.1e+00 2.0" text
    ::adcmeas::raw::read [writeBytes two_values.raw $text]
} -returnCodes error -match glob -result {*2 values*}

test raw-2.11 {ASCII point line without its value} -body {
    set text [rawText ascii [list $transient]]
    regsub { 2\t2.000000000000000e-09} $text " 2" text
    ::adcmeas::raw::read [writeBytes no_value.raw $text]
} -returnCodes error -match glob -result {*index and one value*}

test raw-2.12 {NaN in an ASCII file} -body {
    set text [rawText ascii [list $transient]]
    regsub {\t1.250000000000000e\+00} $text "\tnan" text
    ::adcmeas::raw::read [writeBytes nan_ascii.raw $text]
} -returnCodes error -match glob -result {*not a number*}

test raw-2.13 {garbage number in an ASCII file} -body {
    set text [rawText ascii [list $transient]]
    regsub {\t1.250000000000000e\+00} $text "\t1.25.0" text
    ::adcmeas::raw::read [writeBytes garbage_ascii.raw $text]
} -returnCodes error -match glob -result {*not a number*}

test raw-2.14 {NaN in a binary file} -body {
    set plot [dict replace $transient points {{0.0 0.9 0.9} {1e-9 1.1 0.7}}]
    set text [rawText binary [list $plot]]
    set nan [binary format w 0x7ff8000000000000]
    ::adcmeas::raw::read [writeBytes nan.raw [string range $text 0 end-8]$nan]
} -returnCodes error -match glob -result {*not finite*}

test raw-2.15 {binary data longer than the header says} -body {
    set text [rawText binary [list $transient]]
    regsub {No. Points: 4} $text {No. Points: 3} text
    ::adcmeas::raw::read [writeBytes long.raw $text]
} -returnCodes error -match glob -result {*}

test raw-2.16 {flags neither real nor complex} -body {
    set text [rawText binary [list $transient]]
    regsub {Flags: real} $text {Flags: padded} text
    ::adcmeas::raw::read [writeBytes bad_flags.raw $text]
} -returnCodes error -match glob -result {*neither real nor complex*}

test raw-2.17 {missing file} -body {
    ::adcmeas::raw::read [file join [temporaryDirectory] absent.raw]
} -returnCodes error -match glob -result {couldn't open*}

test raw-2.18 {empty file} -body {
    ::adcmeas::raw::read [writeBytes empty.raw ""]
} -returnCodes error -match glob -result {*no plot*}

# ------------------------------------------------------------------------------
# Files written by ngspice
# ------------------------------------------------------------------------------

# The deck writes a 1 V step into 1 kOhm and 1 pF, then its AC response
proc ngspiceFiles {} {
    set here [pwd]
    cd [temporaryDirectory]
    lappend ::written [file join [temporaryDirectory] rc_step.raw] \
        [file join [temporaryDirectory] rc_step_ascii.raw]
    try {
        exec ngspice -b [file join $::testsDir cases make_raw.sp] 2>@1
    } finally {
        cd $here
    }
    list [::adcmeas::raw::read [file join [temporaryDirectory] rc_step.raw]] \
        [::adcmeas::raw::read [file join [temporaryDirectory] rc_step_ascii.raw]]
}

test raw-3.1 {ngspice binary and ASCII files agree} -setup {
    lassign [ngspiceFiles] binaryData asciiData
} -body {
    set same 1
    foreach plot {"Transient Analysis" "AC Analysis"} {
        foreach name [dict get $binaryData $plot variables] {
            set a [::adcmeas::raw::vector $binaryData $plot $name]
            set b [::adcmeas::raw::vector $asciiData $plot $name]
            set same [expr {$same && [allNear $a $b 1e-14]}]
        }
    }
    list [dict keys $binaryData] [dict get $binaryData "AC Analysis" variables] $same
} -result {{{Transient Analysis} {AC Analysis}} {frequency v(out)} 1}

test raw-3.2 {ngspice step matches 1 - exp(-t/RC)} -setup {
    lassign [ngspiceFiles] binaryData asciiData
} -body {
    set times [::adcmeas::raw::vector $binaryData "Transient Analysis" time]
    set outputs [::adcmeas::raw::vector $binaryData "Transient Analysis" v(out)]
    set worst 0.0
    foreach time $times output $outputs {
        set worst [expr {max($worst, abs($output - (1 - exp(-$time / 1e-9))))}]
    }
    list [expr {[llength $times] > 50}] [expr {$worst < 2e-3}] \
        [near [lindex $times end] 5e-9 1e-15]
} -result {1 1 1}

test raw-3.3 {ngspice AC response matches 1/(1 + jwRC)} -setup {
    lassign [ngspiceFiles] binaryData asciiData
} -body {
    set worst 0.0
    foreach frequency [::adcmeas::raw::vector $binaryData "AC Analysis" frequency] \
            response [::adcmeas::raw::vector $binaryData "AC Analysis" v(out)] {
        set x [expr {2 * acos(-1) * [lindex $frequency 0] * 1e-9}]
        set re [expr {1.0 / (1 + $x * $x)}]
        set im [expr {-$x / (1 + $x * $x)}]
        set worst [expr {max($worst, abs([lindex $response 0] - $re),
                                    abs([lindex $response 1] - $im))}]
    }
    expr {$worst < 1e-9}
} -result 1

file delete {*}[lsort -unique $written]
cleanupTests
