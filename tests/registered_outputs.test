# ==============================================================================
# registered_outputs.test   tests of the check that ports come from flip-flops
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set testsDir [file dirname [file normalize [info script]]]
set rootDir  [file dirname $testsDir]
set kit      [file join $testsDir cases gates_kit.spice]

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

# a subcircuit of the case kit's cells: q from a flip-flop, qb from an
# inverter of it, and y from an inverter of the input d
proc netlist {name {extra ""}} {
    makeFile [join [list \
        ".subckt pair clk rst_n d q qb y VDD VSS" \
        "Xq clk d rst_n VSS VSS VDD VDD q sky130_fd_sc_hd__dfrtp_1" \
        "Xqb q VSS VSS VDD VDD qb sky130_fd_sc_hd__inv_1" \
        "Xy d VSS VSS VDD VDD y sky130_fd_sc_hd__inv_1" \
        {*}$extra \
        ".ends pair"] \n] $name
}

proc check {path ports} {
    set status [catch {
        exec [info nameofexecutable] [file join $::rootDir scripts registered_outputs.tcl] \
            $path $::kit $ports 2>@1
    } message]
    return [list $status $message]
}

# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------

test registered_outputs-1.1 {a flip-flop and an inverter of one pass} -body {
    check [netlist ok.spice] {q qb}
} -result {0 {registered_outputs: 2 ports, each from a flip-flop}}

test registered_outputs-1.2 {an inverter of an input fails} -body {
    check [netlist gate.spice] {q y}
} -result {1 {registered_outputs: decoded in gates, not from a flip-flop: y (sky130_fd_sc_hd__inv_1 Xy)
child process exited abnormally}}

test registered_outputs-1.3 {a port that nothing drives fails} -body {
    check [netlist open.spice] {q missing}
} -result {1 {registered_outputs: no cell drives missing
child process exited abnormally}}

test registered_outputs-1.4 {a cell that the kit does not hold fails} -body {
    check [netlist foreign.spice [list "Xz d VSS VSS VDD VDD z nokit_inv"]] {q}
} -result {1 {registered_outputs: Xz is a nokit_inv, which the kit file does not hold
child process exited abnormally}}

test registered_outputs-1.5 {a missing netlist fails} -body {
    check [file join [temporaryDirectory] absent.spice] {q}
} -match glob -result {1 {registered_outputs: cannot read *absent.spice*}}

cleanupTests
