#!/usr/bin/env tclsh
# ==============================================================================
# settling_tool.tcl         predicted against simulated MDAC settling times
# ==============================================================================

# The settle bench's circuit runs on the sign-off's netlists: once to find the
# amplifier's operating point at the end of reset and its feedback network,
# then for each step. The model is that of "Calculation of settling time and
# slew rate of two-stage CMOS amplifiers with cascode compensation".

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require adcmeas 1.0

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

set band      0.8e-3
set residue   0.8
set probeStep 0.01
set probeSpan 400n
set opLead    5e-9
set probeFrom 30e-9
set instance  xdut
set cell      amp

# share of the boundary taken by the input step of each run
set shares {half 0.5 double 2.0}

namespace import ::adcmeas::script::*
::adcmeas::script::setup settling_tool

# Runs one deck in the run folder; any error line or exit status fails
proc simulate {name deck} {
    global env
    set path [file join $env(SIGNOFF_DIR) $name.sp]
    spill $path $deck
    set status [catch {exec ngspice -b $path 2>@1} output]
    spill [file join $env(SIGNOFF_DIR) $name.log] $output
    if {$status} {
        fail "ngspice failed on $name.sp: [string range $output end-400 end]"
    }
    if {[regexp -nocase -line {^.*\merror\M.*$} $output line]} {
        fail "ngspice reported on $name.sp: [string trim $line]"
    }
    return $output
}

proc control {lines} {
    join [list .control "set num_threads=1" "set noaskquit" {*}$lines .endc .end] \n
}

proc vectors {data names} {
    lmap name $names {::adcmeas::raw::vector $data "Transient Analysis" $name}
}

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set"
    }
}
set runDir $env(SIGNOFF_DIR)
set benchDir [file join $root benches]
set settleText [slurp [file join $benchDir settle.sp]]
cd $runDir

# ------------------------------------------------------------------------------
# Devices by their nets
# ------------------------------------------------------------------------------

if {[catch {
    set netlist [::adcmeas::ampnet::parse [slurp $env(SIGNOFF_NETLIST)] $cell]
    set roles [::adcmeas::ampnet::roles $netlist]
} message]} {
    fail "$cell in $env(SIGNOFF_NETLIST): $message"
}
set ports [dict get $netlist ports]
set models [dict create]
foreach element [dict get $netlist elements] {
    dict set models [dict get $element name] [dict get $element model]
}

proc deviceParameter {device parameter} {
    global instance models
    return "@m.$instance.$device.m[dict get $models $device]\[$parameter\]"
}

# ------------------------------------------------------------------------------
# Operating point and feedback network
# ------------------------------------------------------------------------------

# The probe run takes a small step whose phase A is cut short: the record
# holds the end of reset and the linear part of the response.
if {[catch {
    set circuit [::adcmeas::deck::command $settleText $benchDir $env(SIGNOFF_HEADER) \
        $env(SIGNOFF_NETLIST) [list vstep $probeStep t_end "{t_amp + $probeSpan}"]]
    set nets [::adcmeas::deck::connections $circuit $instance $ports]
    set meters {}
    foreach output {outp outn} {
        lassign [::adcmeas::deck::meter $circuit $instance $ports $output] circuit source
        lappend meters $source
    }
} message]} {
    fail $message
}

set tail [dict get $roles tail net]
set measures {}
set names {t_start}
set saves [list v(phr) v(pha) v([dict get $nets inp]) v([dict get $nets inn]) \
    v([dict get $nets outp]) v([dict get $nets outn]) v($instance.$tail) \
    v([dict get $nets vdd]) i([lindex $meters 0]) i([lindex $meters 1])]

proc measure {name vector} {
    global measures names saves
    lappend saves $vector
    lappend measures "meas tran $name find $vector at=t_op"
    lappend names $name
}

foreach side {inp inn} {
    foreach device [dict get $roles $side devices] {
        measure ${device}_id [deviceParameter $device id]
        measure ${device}_gm [deviceParameter $device gm]
    }
    foreach device [dict get $roles $side loads] {
        measure ${device}_id [deviceParameter $device id]
    }
    foreach capacitor [dict get $roles $side capacitors] {
        lappend measures "let ${capacitor}_c = @c.$instance.$capacitor.c1\[capacitance\]"
        lappend names ${capacitor}_c
    }
}
foreach device [dict get $roles tail devices] {
    measure ${device}_id [deviceParameter $device id]
    measure ${device}_gds [deviceParameter $device gds]
}
foreach port {inp inn vdd} {
    measure v_$port v([dict get $nets $port])
}
measure v_$tail v($instance.$tail)

# gain of the MDAC from its two capacitors on each side
foreach side {xsp xsn} {
    foreach capacitor {xcf xcs} {
        lappend measures "let ${side}_${capacitor}_c = @c.$side.$capacitor.c1\[capacitance\]"
        lappend names ${side}_${capacitor}_c
    }
}

set probeDeck [join [list $circuit [control [list \
    "save [join [lsort -unique $saves]]" \
    {tran 0.5n $&t_end 0 1n} \
    {meas tran t_reset when v(phr)=vdd_level/2 fall=1} \
    {meas tran t_start when v(pha)=vdd_level/2 rise=1} \
    "let t_op = t_reset - $opLead" \
    {*}$measures \
    "print [join $names] > op.txt" \
    "write probe.raw v([dict get $nets inp]) v([dict get $nets inn])\
        v([dict get $nets outp]) v([dict get $nets outn]) i([lindex $meters 0])\
        i([lindex $meters 1])"]]] \n]
simulate probe $probeDeck

if {[catch {
    set record [::adcmeas::cascode::readRecord [slurp op.txt] $names]
    set amplifier [::adcmeas::cascode::amplifier $record $roles]

    set data [::adcmeas::raw::read probe.raw]
    lassign [vectors $data [list time v([dict get $nets inp]) v([dict get $nets inn]) \
        v([dict get $nets outp]) v([dict get $nets outn]) i([lindex $meters 0]) \
        i([lindex $meters 1])]] times inp inn outp outn ip in
    set network [::adcmeas::cascode::feedback $times \
        [lmap plus $inp minus $inn {expr {$plus - $minus}}] \
        [lmap plus $outp minus $outn {expr {$plus - $minus}}] \
        [lmap plus $ip minus $in {expr {$plus - $minus}}] \
        [expr {[dict get $record t_start] + $probeFrom}]]
} message]} {
    fail $message
}

# Each output's load is the network outside, measured, and the amplifier's
# own wiring on that net; the wiring to X is part of Cc already
dict set amplifier beta [dict get $network beta]
foreach side {inp inn} {
    set output [dict get $roles $side output]
    set opposite [expr {$output eq "outp" ? "outn" : "outp"}]
    set skip [list [dict get $roles $side drain]]
    foreach port $ports {
        if {[dict get $nets $port] eq [dict get $nets $output]} {
            lappend skip $port
        }
    }
    set wiring [::adcmeas::ampnet::wireLoad $netlist $output $skip $opposite]
    dict set amplifier $side load [expr {[dict get $network load] + $wiring}]
}

set feedbackCapacitance [expr {[dict get $record xsp_xcf_c] + [dict get $record xsn_xcf_c]}]
set sampleCapacitance   [expr {[dict get $record xsp_xcs_c] + [dict get $record xsn_xcs_c]}]
set gain [expr {1.0 + $sampleCapacitance / $feedbackCapacitance}]

# ------------------------------------------------------------------------------
# Steps
# ------------------------------------------------------------------------------

# The residue is positive, so the first input error is negative and the INN
# device is the one cut off; any negative step gives that side's boundary
if {[catch {
    set limit [dict get [::adcmeas::cascode::cutoff $amplifier -1.0] boundary]
} message]} {
    fail $message
}
set beta [dict get $amplifier beta]
set finals {}
foreach {run share} $shares {
    lappend finals $run [expr {$share * $limit / $beta}]
}
lappend finals residue $residue

set figures {}
foreach {run final} $finals {
    set step [expr {$final / (2.0 * $gain)}]
    if {[catch {
        set circuit [::adcmeas::deck::command $settleText $benchDir $env(SIGNOFF_HEADER) \
            $env(SIGNOFF_NETLIST) [list vstep $step]]
    } message]} {
        fail $message
    }
    simulate $run [join [list $circuit [control [list \
        {save v(outp) v(outn) v(pha)} \
        {tran 0.5n $&t_end 0 1n} \
        {meas tran t_start when v(pha)=vdd_level/2 rise=1} \
        "print t_start > $run.t0" \
        "write $run.raw v(outp) v(outn)"]]] \n]

    if {[catch {
        set start [dict get [::adcmeas::cascode::readRecord [slurp $run.t0] t_start] t_start]
        set data [::adcmeas::raw::read $run.raw]
        lassign [vectors $data {time v(outp) v(outn)}] times outp outn
        set output [lmap plus $outp minus $outn {expr {$plus - $minus}}]
        set simulated [::adcmeas::settle::time $times $output $start $band]
        set shape [::adcmeas::settle::fit $times $output $start]

        # the last point stands in for the final value, as in the settle bench
        set tailSpan [expr {[lindex $times end] - $start - $simulated}]
        if {$tailSpan < 3.0 * [dict get $shape tau]} {
            error "$run: the record ends under 3 tau after settling"
        }

        set predicted [::adcmeas::cascode::settling $amplifier $final $band]
    } message]} {
        fail $message
    }

    lappend figures \
        ${run}_input_mv      [expr {abs([dict get $predicted step]) * 1e3}] \
        ${run}_final_v       [lindex $output end] \
        ${run}_predicted_ns  [expr {[dict get $predicted time] * 1e9}] \
        ${run}_simulated_ns  [expr {$simulated * 1e9}] \
        ${run}_ratio         [expr {[dict get $predicted time] / $simulated}] \
        ${run}_tau_ns        [expr {1e9 / [dict get $predicted alpha]}] \
        ${run}_tau_sim_ns    [expr {[dict get $shape tau] * 1e9}]
    if {[dict get $predicted above]} {
        set rate [dict get $predicted rate]
        set simulatedRate [expr {abs([dict get $shape slew])}]
        lappend figures \
            ${run}_slew_v_per_us     [expr {$rate * 1e-6}] \
            ${run}_slew_sim_v_per_us [expr {$simulatedRate * 1e-6}] \
            ${run}_slew_ratio        [expr {$rate / $simulatedRate}] \
            ${run}_slew_ns           [expr {[dict get $predicted slew_time] * 1e9}] \
            ${run}_linear_ns         [expr {[dict get $predicted linear_time] * 1e9}] \
            ${run}_linear_ratio      [expr {[dict get $predicted linear_time] / $simulated}]
    }
    if {$run eq "residue"} {
        set residueSlew [expr {[dict get $predicted above] ? [dict get $predicted rate] : ""}]
    }
}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

proc mean {key scale} {
    global amplifier
    expr {([dict get $amplifier inp $key] + [dict get $amplifier inn $key]) / 2.0 * $scale}
}

puts [format "boundary_mv = %.6g"    [expr {$limit * 1e3}]]
if {$residueSlew ne ""} {
    puts [format "slew_v_per_us = %.6g" [expr {$residueSlew * 1e-6}]]
}
puts [format "beta = %.6g"           $beta]
puts [format "tail_ua = %.6g"        [expr {[dict get $amplifier tail current] * 1e6}]]
puts [format "gm_inp_us = %.6g"      [expr {[dict get $amplifier inp gm] * 1e6}]]
puts [format "gm_inn_us = %.6g"      [expr {[dict get $amplifier inn gm] * 1e6}]]
foreach side {inp inn} {
    set output [dict get $roles $side output]
    puts [format "second_%s_ua = %.6g" $output [expr {[dict get $amplifier $side second] * 1e6}]]
}
puts [format "cc_pf = %.6g"          [mean cc 1e12]]
puts [format "load_pf = %.6g"        [mean load 1e12]]
foreach {name value} $figures {
    puts [format "%s = %.6g" $name $value]
}
