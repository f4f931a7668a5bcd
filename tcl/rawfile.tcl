# ==============================================================================
# rawfile.tcl               ngspice raw file reader
# ==============================================================================

package provide adcmeas 1.0

namespace eval ::adcmeas::raw {
    namespace export read vector
}

# A read returns a dict keyed by plot name. Each plot holds title, type (real
# or complex), points, variables (names in file order) and vectors (name ->
# list of values). Every vector of a complex plot, the frequency scale too,
# holds {re im} pairs. A plot name met again in the same file gets " (2)",
# " (3)" and so on appended.

proc ::adcmeas::raw::read {path} {
    set channel [open $path rb]
    try {
        set data [::read $channel]
    } finally {
        close $channel
    }

    set plots [dict create]
    set offset 0
    set length [string length $data]
    while {1} {
        regexp -start $offset -indices {\A\s*} $data blank
        set offset [expr {[lindex $blank 1] + 1}]
        if {$offset >= $length} {
            break
        }

        set header [ReadHeader data offset]
        set count [expr {[dict get $header points] * [llength [dict get $header variables]]}]
        if {[dict get $header format] eq "binary"} {
            set values [ReadBinary data offset $count [dict get $header type]]
        } else {
            set values [ReadAscii data offset $header]
        }

        set name [dict get $header plotname]
        set base $name
        for {set copy 2} {[dict exists $plots $name]} {incr copy} {
            set name "$base ($copy)"
        }
        dict set plots $name [Assemble $header $values]
    }

    if {[dict size $plots] == 0} {
        error "raw file $path holds no plot"
    }
    return $plots
}

proc ::adcmeas::raw::vector {data plot name} {
    set plotKey ""
    foreach key [dict keys $data] {
        if {[string equal -nocase $key $plot]} {
            set plotKey $key
            break
        }
    }
    if {$plotKey eq ""} {
        error "no plot \"$plot\" (plots: [join [dict keys $data] {, }])"
    }

    set vectors [dict get $data $plotKey vectors]
    foreach key [dict keys $vectors] {
        if {[string equal -nocase $key $name]} {
            return [dict get $vectors $key]
        }
    }
    error "no vector \"$name\" in plot \"$plotKey\"\
        (vectors: [join [dict get $data $plotKey variables] {, }])"
}

# ------------------------------------------------------------------------------
# Header
# ------------------------------------------------------------------------------

proc ::adcmeas::raw::NextLine {dataName offsetName} {
    upvar 1 $dataName data $offsetName offset
    set end [string first "\n" $data $offset]
    if {$end < 0} {
        error "raw header ends early"
    }
    set line [string trimright [string range $data $offset [expr {$end - 1}]] "\r"]
    set offset [expr {$end + 1}]
    return $line
}

proc ::adcmeas::raw::ReadHeader {dataName offsetName} {
    upvar 1 $dataName data $offsetName offset
    set fields [dict create]
    set variables {}

    while {1} {
        set line [NextLine data offset]
        if {[regexp {^(Binary|Values):\s*$} $line -> marker]} {
            break
        }
        if {![regexp {^([^:]+):\s*(.*)$} $line -> key value]} {
            error "garbled raw header line \"[string range $line 0 60]\""
        }
        set key [string tolower [string trim $key]]

        if {$key ne "variables"} {
            dict set fields $key [string trim $value]
            continue
        }

        # Variable table follows its count
        if {![dict exists $fields "no. variables"]} {
            error "raw header lists variables before their count"
        }
        set variableCount [Count $fields "no. variables"]
        for {set index 0} {$index < $variableCount} {incr index} {
            set words [regexp -all -inline {\S+} [NextLine data offset]]
            if {[llength $words] < 3 || [lindex $words 0] ne $index} {
                error "garbled raw variable line [expr {$index + 1}]"
            }
            set variable [lindex $words 1]
            if {[lsearch -exact -nocase $variables $variable] >= 0} {
                error "raw variable \"$variable\" appears twice"
            }
            lappend variables $variable
        }
    }

    foreach key {plotname flags "no. variables" "no. points"} {
        if {![dict exists $fields $key]} {
            error "raw header has no \"$key\" line"
        }
    }
    if {[llength $variables] == 0} {
        error "raw header has no \"Variables:\" table"
    }
    set points [Count $fields "no. points"]
    if {$points < 1} {
        error "raw plot has no points"
    }

    set flags [string tolower [dict get $fields flags]]
    set isReal [expr {"real" in $flags}]
    set isComplex [expr {"complex" in $flags}]
    if {$isReal == $isComplex} {
        error "raw flags \"$flags\" are neither real nor complex"
    }

    return [dict create \
        plotname  [dict get $fields plotname] \
        title     [expr {[dict exists $fields title] ? [dict get $fields title] : ""}] \
        type      [expr {$isComplex ? "complex" : "real"}] \
        points    $points \
        variables $variables \
        format    [expr {$marker eq "Binary" ? "binary" : "ascii"}]]
}

proc ::adcmeas::raw::Count {fields key} {
    set value [dict get $fields $key]
    if {![regexp {^[0-9]+$} $value]} {
        error "raw header count \"$key\" is not a number: \"$value\""
    }
    scan $value %d number
    return $number
}

# ------------------------------------------------------------------------------
# Values
# ------------------------------------------------------------------------------

# Binary data are little-endian doubles, point by point, two per value when
# complex. The next plot's header follows the last byte directly.
proc ::adcmeas::raw::ReadBinary {dataName offsetName count type} {
    upvar 1 $dataName data $offsetName offset
    set doubles [expr {$type eq "complex" ? 2 * $count : $count}]
    set bytes [expr {8 * $doubles}]
    set available [expr {[string length $data] - $offset}]
    if {$available < $bytes} {
        error "raw file is truncated: $available of $bytes data bytes"
    }

    binary scan $data @${offset}q$doubles numbers
    set offset [expr {$offset + $bytes}]
    foreach number $numbers {
        CheckFinite $number
    }
    if {$type eq "real"} {
        return $numbers
    }
    set values {}
    foreach {re im} $numbers {
        lappend values [list $re $im]
    }
    return $values
}

# ASCII data are one value a line, the first line of each point led by the
# point index. Complex values are written "re,im".
proc ::adcmeas::raw::ReadAscii {dataName offsetName header} {
    upvar 1 $dataName data $offsetName offset
    set points [dict get $header points]
    set variableCount [llength [dict get $header variables]]
    set isComplex [expr {[dict get $header type] eq "complex"}]
    set values {}

    for {set point 0} {$point < $points} {incr point} {
        set line ""
        while {[string trim $line] eq ""} {
            if {$offset >= [string length $data]} {
                error "raw file is truncated: $point of $points points"
            }
            set line [DataLine data offset]
        }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 2 || [lindex $words 0] ne $point} {
            error "raw point $point does not start with its index and one value"
        }
        lappend values [AsciiValue [lindex $words 1] $isComplex]

        for {set index 1} {$index < $variableCount} {incr index} {
            if {$offset >= [string length $data]} {
                error "raw file is truncated inside point $point"
            }
            set words [regexp -all -inline {\S+} [DataLine data offset]]
            if {[llength $words] != 1} {
                error "raw point $point has [llength $words] values on line\
                    [expr {$index + 1}] instead of one"
            }
            lappend values [AsciiValue [lindex $words 0] $isComplex]
        }
    }
    return $values
}

# Like NextLine, but the last line of the file may lack its newline
proc ::adcmeas::raw::DataLine {dataName offsetName} {
    upvar 1 $dataName data $offsetName offset
    if {[string first "\n" $data $offset] < 0} {
        set line [string range $data $offset end]
        set offset [string length $data]
        return $line
    }
    return [NextLine data offset]
}

proc ::adcmeas::raw::AsciiValue {text isComplex} {
    if {!$isComplex} {
        return [Number $text]
    }
    set parts [split $text ","]
    if {[llength $parts] != 2} {
        error "raw complex value \"$text\" is not re,im"
    }
    return [list [Number [lindex $parts 0]] [Number [lindex $parts 1]]]
}

# Parse with scan, never expr, because expr reads a leading zero as octal
proc ::adcmeas::raw::Number {text} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]} {
        error "raw value \"[string range $text 0 30]\" is not a number"
    }
    scan $text %g number
    CheckFinite $number
    return $number
}

proc ::adcmeas::raw::CheckFinite {number} {
    if {$number != $number || abs($number) > 1.7976931348623157e308} {
        error "raw value $number is not finite"
    }
}

# ------------------------------------------------------------------------------
# Plot assembly
# ------------------------------------------------------------------------------

proc ::adcmeas::raw::Assemble {header values} {
    set variables [dict get $header variables]
    set variableCount [llength $variables]

    set index 0
    foreach value $values {
        lappend column($index) $value
        if {[incr index] == $variableCount} {
            set index 0
        }
    }

    set vectors [dict create]
    for {set index 0} {$index < $variableCount} {incr index} {
        dict set vectors [lindex $variables $index] $column($index)
    }
    return [dict create \
        title     [dict get $header title] \
        type      [dict get $header type] \
        points    [dict get $header points] \
        variables $variables \
        vectors   $vectors]
}
