# ==============================================================================
# verilog_spice.test        tests of the gate netlist converter
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set testsDir [file dirname [file normalize [info script]]]
set rootDir  [file dirname $testsDir]
set casesDir [file join $testsDir cases]
set ports    {clk rst_n d q bus[1] bus[0]}

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

# gates.v holds a flip-flop with an escaped name, an inverter onto a bus bit,
# a tie cell with one output open and an assign onto a port.
proc caseText {name} {
    set channel [open [file join $::casesDir $name] r]
    set text [read $channel]
    close $channel
    return $text
}

proc variant {newName map} {
    makeFile [string map $map [caseText gates.v]] $newName
}

proc convert {netlist {ports ""}} {
    if {$ports eq ""} {
        set ports $::ports
    }
    set output [file join [temporaryDirectory] out.spice]
    file delete $output
    set status [catch {
        exec [info nameofexecutable] [file join $::rootDir scripts verilog_spice.tcl] \
            $netlist [file join $::casesDir gates_kit.spice] $ports $output 2>@1
    } message]
    if {$status} {
        return [list 1 $message]
    }
    set channel [open $output r]
    set text [read $channel]
    close $channel
    file delete $output
    return [list 0 $text]
}

# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

test verilog_spice-1.1 {the case netlist as a subcircuit} -body {
    convert [file join $casesDir gates.v]
} -result [list 0 [join {
    {* out.spice  written by make from gates.v with scripts/verilog_spice.tcl}
    {.subckt pair clk rst_n d q bus_1_ bus_0_ VDD VSS}
    {Xheld_0___DFF_PP0_ clk d rst_n VSS VSS VDD VDD q sky130_fd_sc_hd__dfrtp_1}
    {X_1_ q VSS VSS VDD VDD bus_1_ sky130_fd_sc_hd__inv_1}
    {X_2_ VSS VSS VDD VDD bus_0_ open__2__LO sky130_fd_sc_hd__conb_1}
    {.ends pair}
    {}
} \n]]

test verilog_spice-1.2 {the pins follow the order given} -body {
    set text [lindex [convert [file join $casesDir gates.v] {bus[0] bus[1] q d rst_n clk}] 1]
    lindex [split $text \n] 1
} -result {.subckt pair bus_0_ bus_1_ q d rst_n clk VDD VSS}

# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

test verilog_spice-2.1 {a missing netlist fails} -body {
    lindex [convert [file join [temporaryDirectory] nowhere.v]] 0
} -result 1

test verilog_spice-2.2 {a cell that the kit lacks fails} -body {
    lindex [convert [variant unknown.v {sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__inv_9}]] 0
} -result 1

test verilog_spice-2.3 {an input pin left open fails} -body {
    lindex [convert [variant open.v {".RESET_B(rst_n)" ".RESET_B()"}]] 0
} -result 1

test verilog_spice-2.4 {a constant on a pin fails} -body {
    lindex [convert [variant constant.v {".D(d)" ".D(1'b0)"}]] 0
} -result 1

test verilog_spice-2.5 {a port list that is not the module's fails} -body {
    lindex [convert [file join $casesDir gates.v] {clk rst_n d q bus[1]}] 0
} -result 1

test verilog_spice-2.6 {two nets that meet once renamed fail} -body {
    lindex [convert [variant meet.v {".Y(bus[1])" ".Y(bus_1_)" "  wire _0_;" "  wire bus_1_;"}]] 0
} -result 1

test verilog_spice-2.7 {two ports joined by an assign fail} -body {
    lindex [convert [variant ports.v {"assign q = \\held[0] ;" "assign q = d;"}]] 0
} -result 1

test verilog_spice-2.8 {a pin that the cell lacks fails} -body {
    lindex [convert [variant pin.v {".A(\\held[0] )" ".B(\\held[0] )"}]] 0
} -result 1

test verilog_spice-2.9 {a whole bus on one pin fails} -body {
    lindex [convert [variant bus.v {".Y(bus[1])" ".Y(bus)"}]] 0
} -result 1

cleanupTests
