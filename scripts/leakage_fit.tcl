#!/usr/bin/env tclsh
# ==============================================================================
# leakage_fit.tcl           Liberty leakage scaled to 125 C, with the header
# ==============================================================================

# Reads the two reports of leakage.tcl and the log of the header_off bench at
# ff_hot. Each group's leakage is taken as exponential in temperature through
# the kit's own figures at -40 and 100 C, both at 1.95 V, and read at 125 C.
# A missing figure, or a power-down total at or over the aim, exits 1.

if {[llength $argv] != 3} {
    puts stderr "usage: leakage_fit.tcl COLD_REPORT HOT_REPORT HEADER_LOG"
    exit 2
}
lassign $argv coldPath hotPath headerPath

set volts    1.95
set coldTemp -40.0
set hotTemp  100.0
set target   125
set aimUa    4.0

proc fail {message} {
    puts stderr "leakage_fit: $message"
    exit 1
}

proc slurp {path} {
    if {[catch {open $path r} channel]} {
        fail "cannot read $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

foreach {corner path} [list cold $coldPath hot $hotPath] {
    foreach group {all always_on} {
        if {![regexp -line "^leakage: \\S+ $group (\\d+) (\\S+)\$" [slurp $path] -> count watts]
                || ![string is double -strict $watts] || $watts <= 0} {
            fail "no $group leakage in $path"
        }
        dict set figures $group count $count
        dict set figures $group $corner $watts
    }
}

set log [slurp $headerPath]
foreach name {header_na supply_na} {
    if {![regexp -line "^header_off ff_hot: .*\\m$name=(\[^,\\s\]+)" $log -> value]
            || ![string is double -strict $value]} {
        fail "no $name at ff_hot in $headerPath"
    }
    set spice($name) $value
}

# ------------------------------------------------------------------------------
# Fit and report
# ------------------------------------------------------------------------------

proc nanoamps {watts} {
    return [expr {$watts/$::volts*1e9}]
}

puts ""
puts "Liberty leakage at $volts V, scaled to $target C on the exponential through"
puts "ff_n40C_1v95 and ff_100C_1v95 (factor e^(k dT), k fitted for each group)"
puts ""
puts [format "%-10s %6s %12s %12s %10s %12s" Cells Count "-40 C (nA)" "100 C (nA)" "k (1/C)" "$target C (nA)"]
foreach group {all always_on} {
    set cold [dict get $figures $group cold]
    set hot  [dict get $figures $group hot]
    set k    [expr {log($hot/$cold)/($hotTemp - $coldTemp)}]
    set scaled [expr {$hot*exp($k*($target - $hotTemp))}]
    dict set figures $group scaled $scaled
    puts [format "%-10s %6d %12.4g %12.4g %10.4f %12.4g" [string map {_ -} $group] [dict get $figures $group count] \
        [nanoamps $cold] [nanoamps $hot] $k [nanoamps $scaled]]
}

set heldNa  [nanoamps [dict get $figures always_on scaled]]
set totalUa [expr {($heldNa + $spice(supply_na))*1e-3}]
puts ""
puts [format "Header off current, SPICE at ff_hot:                  %.4g nA" $spice(header_na)]
puts [format "Supply block with the header, SPICE at ff_hot:        %.4g nA" $spice(supply_na)]
puts [format "Power-down current of the logic, always-on cells at\
    %g C by the Liberty and the supply block by SPICE: %.3f uA (aim under %g uA)" \
    $target $totalUa $aimUa]

if {$totalUa >= $aimUa} {
    fail "the power-down current of the logic is not under $aimUa uA"
}
