#!/usr/bin/env tclsh
# ==============================================================================
# model.tcl                 model parameters, model runs and transistor match
# ==============================================================================

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require adcmeas 1.0

set lsb           [expr {1.6 / 1024}]
set boltzmann     1.380649e-23
set sampleCap     0.97e-12
set sineCount     4096
set sineBin       163
set sineAmplitude 0.79
set rampCount     65536
set rampFrom      -0.81
set rampTo        0.81
set inputCommon   0.9
set reference     0.8
set phases        10
set seed          1

# One conversion whose residues take both signs in both capacitor sets, which
# gives the stage gain and offset. It is the convert bench's first input, the
# centre of code 40.
set fitInput [expr {(40 - 511.5) * $lsb}]

namespace import ::adcmeas::script::* ::adcmeas::runs::*
::adcmeas::script::setup model

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_TEMP} {
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set"
    }
}
set runDir $env(SIGNOFF_DIR)
::adcmeas::runs::setup $root $runDir

# ------------------------------------------------------------------------------
# Block runs
# ------------------------------------------------------------------------------

# The transistor conversion needs none of the block runs, so its two pairs of
# held inputs start first, one ngspice run each, and run beside them, as does
# the shorter residue run of the whole macro.
set pairs {}
foreach pair {0 1} {
    lappend pairs [startDeck model_convert model_convert_$pair [list pair $pair]]
}
set stageRun [startDeck residue residue [list vin [format %.9f $fitInput]]]

# slew rate and time constant of one amplify phase
set shape [settleShape]
set slewRate [dict get $shape slew]
set tau [dict get $shape tau]

# stage gain from the differential loop gain at DC, which leaves out the
# capacitors and switches
set loopGain [expr {10.0 ** ([figure [runDeck loop] dm_dc_gain_db] / 20.0)}]
set loopStageGain [expr {2.0 / (1.0 + 1.0 / $loopGain)}]

# The first decision compares the input pins, which sit at their own common
# mode, so both thresholds are also bisected there
set thresholds [runDeck threshold [list cm $inputCommon] threshold_input]
set inputHigh [expr {[figure $thresholds high_mv] * 1e-3}]
set inputLow [expr {[figure $thresholds low_mv] * 1e-3}]

set outputNoise [expr {[figure [runDeck gain] out_noise_uv] * 1e-6}]

# Stage gain and offset from the residues of the whole macro: each amplify
# phase against the value that it held, the offset referred to that value
if {[catch {
    set chain [::adcmeas::stage::chain [finishDeck $stageRun] $phases]
    ::adcmeas::stage::fit $fitInput [dict get $chain digits] [dict get $chain residues] $reference
} stage]} {
    fail "residue run: $stage"
}
set stageGain [dict get $stage gain]
set offset [dict get $stage offset]

# Input-referred noise of each sample: the amplifier's closed-loop output
# noise from .noise over the stage gain, and kT/C of one side's Cs + Cf,
# differential. Both are estimates.
set kelvin [expr {$env(SIGNOFF_TEMP) + 273.15}]
set noise [expr {sqrt(($outputNoise / $stageGain) ** 2 + 2.0 * $boltzmann * $kelvin / $sampleCap)}]

# one conversion: the input sample and ten residues, each residue's noise
# referred to the input by the stage gains ahead of it
set powerSum 0.0
for {set sample 0} {$sample < 11} {incr sample} {
    set powerSum [expr {$powerSum + ($noise / $stageGain ** $sample) ** 2}]
}
set conversionNoise [expr {sqrt($powerSum)}]

# ------------------------------------------------------------------------------
# Transistor conversion
# ------------------------------------------------------------------------------

set inputs {}
set transistorCodes {}
set transistorResidues {}
set commonSum 0.0
foreach run $pairs {
    set converted [finishDeck $run]
    for {set k 0} {$k < 2} {incr k} {
        lappend inputs [figure $converted vin$k]
        lappend transistorCodes [expr {round([figure $converted code$k])}]
        lappend transistorResidues [figure $converted residue_mv$k]
    }
    set commonSum [expr {$commonSum + [figure $converted cm_mean_mv]}]
}

# Both thresholds at the output common mode that the converting macro has.
# The two runs hold the same number of amplify phases, so the mean of their
# means is the mean over the four conversions.
set outputCommon [expr {0.9 + 0.5 * $commonSum * 1e-3}]
set thresholds [runDeck threshold [list cm [format %.4f $outputCommon]]]
set thresholdHigh [expr {[figure $thresholds high_mv] * 1e-3}]
set thresholdLow [expr {[figure $thresholds low_mv] * 1e-3}]

# ------------------------------------------------------------------------------
# Model
# ------------------------------------------------------------------------------

set parameters [dict create \
    STAGE_GAIN     $stageGain \
    SLEW_RATE      $slewRate \
    TAU            $tau \
    THRESHOLD_HIGH $thresholdHigh \
    THRESHOLD_LOW  $thresholdLow \
    INPUT_HIGH     $inputHigh \
    INPUT_LOW      $inputLow \
    OFFSET         $offset \
    NOISE_RMS      $noise \
    SEED           $seed]

# The transistor run is noiseless, so the model that it is held against is
# built without noise too; the sine and the ramp keep the noise.
set noisy [buildModel model $parameters]
set quiet [buildModel model_quiet [dict replace $parameters NOISE_RMS 0.0]]

lassign [runHeld $quiet held $inputs] modelCodes modelResidues
set codeError [expr {round([::adcmeas::stage::worst $modelCodes $transistorCodes])}]
set residueError [::adcmeas::stage::worst $modelResidues $transistorResidues]

# 1 kHz sine: a prime number of cycles in the record, so no window is needed
set sampleRate [expr {1.0 / (12 * 3333.333e-9)}]
set frequency [expr {$sineBin * $sampleRate / $sineCount}]
set sineCodes [runModel $noisy sine [list +mode=sine +count=$sineCount \
    +amplitude=$sineAmplitude +frequency=$frequency]]
if {[catch {::adcmeas::spectrum::sndr $sineCodes} spectrum]} {
    fail "sine: $spectrum"
}
if {[dict get $spectrum signal_bin] != $sineBin} {
    fail "sine: the largest bin is [dict get $spectrum signal_bin], not $sineBin"
}

set rampCodes [runModel $noisy ramp [list +mode=ramp +count=$rampCount +from=$rampFrom +to=$rampTo]]
if {[catch {::adcmeas::density::dnl $rampCodes 10} density]} {
    fail "ramp: $density"
}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

puts [format "stage_gain = %.6f"        $stageGain]
puts [format "loop_stage_gain = %.6f"   $loopStageGain]
puts [format "offset_mv = %.4f"         [expr {$offset * 1e3}]]
puts [format "fit_rms_mv = %.3f"        [expr {[dict get $stage rms] * 1e3}]]
puts [format "slew_v_per_us = %.4g"     [expr {$slewRate * 1e-6}]]
puts [format "tau_ns = %.4g"            [expr {$tau * 1e9}]]
puts [format "threshold_high_mv = %.2f" [expr {$thresholdHigh * 1e3}]]
puts [format "threshold_low_mv = %.2f"  [expr {$thresholdLow * 1e3}]]
puts [format "input_high_mv = %.2f"     [expr {$inputHigh * 1e3}]]
puts [format "input_low_mv = %.2f"      [expr {$inputLow * 1e3}]]
puts [format "noise_uv = %.1f"          [expr {$noise * 1e6}]]
puts [format "conversion_noise_uv = %.1f" [expr {$conversionNoise * 1e6}]]
puts [format "output_cm_v = %.4f"       $outputCommon]
puts [format "%-11s %-16s %-11s %-22s %s" input_v code_transistor code_model \
    residue_transistor_mv residue_model_mv]
foreach input $inputs transistor $transistorCodes model $modelCodes \
        transistorResidue $transistorResidues modelResidue $modelResidues {
    puts [format "%-11.7f %-16d %-11d %-22.3f %.3f" $input $transistor $model \
        $transistorResidue $modelResidue]
}
puts [format "sine_hz = %.2f"           $frequency]
puts "code_error_lsb = $codeError"
puts [format "residue_error_mv = %.3f"  $residueError]
puts [format "sndr_db = %.2f"           [dict get $spectrum sndr_db]]
puts [format "dnl_lsb = %.3f"           [dict get $density dnl_max]]
