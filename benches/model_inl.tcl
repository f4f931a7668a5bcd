#!/usr/bin/env tclsh
# ==============================================================================
# model_inl.tcl             model of one mismatch sample at the convert inputs
# ==============================================================================

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require adcmeas 1.0

set lsb         [expr {1.6 / 1024}]
set reference   0.8
set phases      10
set inputCommon 0.9
set seed        1

namespace import ::adcmeas::script::* ::adcmeas::runs::*
::adcmeas::script::setup model_inl

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set"
    }
}
set runDir $env(SIGNOFF_DIR)
::adcmeas::runs::setup $root $runDir

# ------------------------------------------------------------------------------
# Convert bench inputs
# ------------------------------------------------------------------------------

# the code centres that the convert deck holds, read from the deck itself
set found [regexp -all -inline -line \
    {^\.param\s+vin\d+\s*=\s*\{\(\s*(\d+)\s*-\s*511\.5\)\*lsb\}} \
    [slurp [file join $root benches convert.sp]]]
set centres [lmap {line code} $found {set code}]
if {[llength $centres] != 8} {
    fail "convert.sp holds [llength $centres] inputs at code centres, not 8"
}
set inputs [lmap code $centres {expr {($code - 511.5) * $lsb}}]

# ------------------------------------------------------------------------------
# Transistor runs
# ------------------------------------------------------------------------------

# The residue run converts the convert bench's first input on the same
# netlist, so under one seed it draws the same mismatch and repeats the
# convert run's first conversion. Its residues give the stage gain and offset.
set fitInput [lindex $inputs 0]
set stageRun [startDeck residue residue [list vin [format %.9f $fitInput]]]

set shape [settleShape]

set thresholds [runDeck threshold [list cm $inputCommon] threshold_input]
set inputHigh [expr {[figure $thresholds high_mv] * 1e-3}]
set inputLow [expr {[figure $thresholds low_mv] * 1e-3}]

set residues [finishDeck $stageRun]
if {[catch {
    set chain [::adcmeas::stage::chain $residues $phases]
    ::adcmeas::stage::fit $fitInput [dict get $chain digits] [dict get $chain residues] $reference
} stage]} {
    fail "residue run: $stage"
}
set runCode [expr {round([figure $residues code])}]
set runResidue [figure $residues residue_mv_3]

# residue thresholds at the output common mode of the residue run
set outputCommon [expr {0.9 + [figure $residues cm_mean_mv] * 1e-3}]
set thresholds [runDeck threshold [list cm [format %.4f $outputCommon]]]
set thresholdHigh [expr {[figure $thresholds high_mv] * 1e-3}]
set thresholdLow [expr {[figure $thresholds low_mv] * 1e-3}]

# ------------------------------------------------------------------------------
# Model
# ------------------------------------------------------------------------------

# noiseless, as the transient is
set parameters [dict create \
    STAGE_GAIN     [dict get $stage gain] \
    SLEW_RATE      [dict get $shape slew] \
    TAU            [dict get $shape tau] \
    THRESHOLD_HIGH $thresholdHigh \
    THRESHOLD_LOW  $thresholdLow \
    INPUT_HIGH     $inputHigh \
    INPUT_LOW      $inputLow \
    OFFSET         [dict get $stage offset] \
    NOISE_RMS      0.0 \
    SEED           $seed]
set vvp [buildModel model_inl $parameters]
lassign [runHeld $vvp held $inputs] modelCodes modelResidues

if {[catch {::adcmeas::endfit::fit $inputs $modelCodes $lsb} line]} {
    fail "endpoint fit: $line"
}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

puts [format "stage_gain = %.6f"        [dict get $stage gain]]
puts [format "offset_mv = %.4f"         [expr {[dict get $stage offset] * 1e3}]]
puts [format "fit_rms_mv = %.3f"        [expr {[dict get $stage rms] * 1e3}]]
puts [format "output_cm_v = %.4f"       $outputCommon]
puts [format "threshold_high_mv = %.2f" [expr {$thresholdHigh * 1e3}]]
puts [format "threshold_low_mv = %.2f"  [expr {$thresholdLow * 1e3}]]
puts [format "input_high_mv = %.2f"     [expr {$inputHigh * 1e3}]]
puts [format "input_low_mv = %.2f"      [expr {$inputLow * 1e3}]]
puts "run_code = $runCode"
puts [format "run_residue_mv = %.3f"    $runResidue]
puts [format "%-11s %-11s %s" input_v code_model residue_model_mv]
foreach input $inputs code $modelCodes residue $modelResidues {
    puts [format "%-11.7f %-11d %.3f" $input $code $residue]
}
puts [format "inl_lsb = %.4g"           [dict get $line inl_max]]
puts [format "offset_lsb = %.4g"        [dict get $line offset_lsb]]
puts [format "gain_error_pct = %.4g"    [dict get $line gain_error_pct]]
