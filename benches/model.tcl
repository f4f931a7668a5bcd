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
set seed          1

namespace import ::adcmeas::script::*
::adcmeas::script::setup model

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_TEMP} {
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set"
    }
}
set runDir $env(SIGNOFF_DIR)

# Starts a bench deck of the project on the sign-off's netlists in FOLDER of
# the run folder, with the .param lines of OVERRIDES replaced, and returns the
# run: the deck's name, its folder and the pipe of its ngspice process.
proc startDeck {name folder {overrides {}}} {
    global root runDir env
    set path [file join $runDir $folder]
    file mkdir $path
    if {[catch {
        ::adcmeas::deck::signoff [file join $root benches $name.sp] $root \
            $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST)
    } deck]} {
        fail $deck
    }
    dict for {parameter value} $overrides {
        if {![regsub -line "^\\.param\\s+$parameter\\s*=.*$" $deck ".param $parameter = $value" deck]} {
            fail "$name.sp sets no parameter $parameter"
        }
    }
    spill [file join $path $name.sp] $deck
    # the shell writes ngspice's output to the log and exits with its status,
    # which close then reports
    cd $path
    set pipe [open [list |sh -c {ngspice -b "$1" < /dev/null > "$2" 2>&1} \
        sh $name.sp $name.log] r]
    cd $runDir
    return [list $name $path $pipe]
}

# Waits for a run that startDeck started to end, and returns its output
proc finishDeck {run} {
    lassign $run name path pipe
    set status [catch {close $pipe}]
    set log [file join $path $name.log]
    set output [slurp $log]
    if {$status || [regexp -line -nocase {^\s*error|error:} $output]} {
        fail "ngspice failed on $name.sp, see $log"
    }
    return $output
}

# Runs a bench deck in FOLDER, by default one of the deck's name, and
# returns the output
proc runDeck {name {overrides {}} {folder {}}} {
    if {$folder eq ""} {
        set folder $name
    }
    return [finishDeck [startDeck $name $folder $overrides]]
}

# the last "NAME = number" line of an output
proc figure {output name} {
    set found [regexp -all -inline -line "^\\s*$name\\s*=\\s*(\\S+)" $output]
    if {[llength $found] == 0 || ![string is double -strict [lindex $found end]]} {
        fail "no figure $name in the output"
    }
    return [lindex $found end]
}

# ------------------------------------------------------------------------------
# Block runs
# ------------------------------------------------------------------------------

# The transistor conversion needs none of the block runs, so its two pairs of
# held inputs start first, one ngspice run each, and run beside them.
set pairs {}
foreach pair {0 1} {
    lappend pairs [startDeck model_convert model_convert_$pair [list pair $pair]]
}

# slew rate and time constant of one amplify phase
runDeck settle
if {[catch {
    set folder [file join $runDir settle]
    set t0 [string trim [slurp [file join $folder settle.t0]]]
    set data [::adcmeas::raw::read [file join $folder settle.raw]]
    set times [::adcmeas::raw::vector $data "Transient Analysis" time]
    set positive [::adcmeas::raw::vector $data "Transient Analysis" v(outp)]
    set negative [::adcmeas::raw::vector $data "Transient Analysis" v(outn)]
    set output [lmap plus $positive minus $negative {expr {$plus - $minus}}]
    set shape [::adcmeas::settle::fit $times $output $t0]
} message]} {
    fail "settle: $message"
}
set slewRate [dict get $shape slew]
set tau [dict get $shape tau]

# stage gain from the differential loop gain at DC
set loopGain [expr {10.0 ** ([figure [runDeck loop] dm_dc_gain_db] / 20.0)}]
set stageGain [expr {2.0 / (1.0 + 1.0 / $loopGain)}]

# The first decision compares the input pins, which sit at their own common
# mode, so both thresholds are also bisected there
set thresholds [runDeck threshold [list cm $inputCommon] threshold_input]
set inputHigh [expr {[figure $thresholds high_mv] * 1e-3}]
set inputLow [expr {[figure $thresholds low_mv] * 1e-3}]

# Input-referred noise of each sample: the amplifier's closed-loop output
# noise from .noise over the stage gain, and kT/C of one side's Cs + Cf,
# differential. Both are estimates.
set outputNoise [expr {[figure [runDeck gain] out_noise_uv] * 1e-6}]
set kelvin [expr {$env(SIGNOFF_TEMP) + 273.15}]
set noise [expr {sqrt(($outputNoise / $stageGain) ** 2 + 2.0 * $boltzmann * $kelvin / $sampleCap)}]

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
    NOISE_RMS      $noise \
    SEED           $seed]

# The transistor run is noiseless, so the model that it is held against is
# built without noise too; the sine and the ramp keep the noise.
proc buildModel {name parameters} {
    global root runDir
    set defines {}
    dict for {parameter value} $parameters {
        lappend defines -P model_bench.$parameter=$value
    }
    set vvp [file join $runDir $name.vvp]
    if {[catch {
        exec iverilog -g2012 -s model_bench -o $vvp {*}$defines \
            [file join $root model model_bench.sv] [file join $root model cyclic_adc_model.sv] \
            [file join $root rtl sequencer.sv] 2>@1
    } message]} {
        fail "iverilog: $message"
    }
    return $vvp
}
set noisy [buildModel model $parameters]
set quiet [buildModel model_quiet [dict replace $parameters NOISE_RMS 0.0]]

# Runs the model bench with ARGUMENTS and returns the codes it wrote
proc runModel {vvp name arguments} {
    global runDir
    set codePath [file join $runDir $name.codes]
    file delete $codePath
    if {[catch {exec vvp -n $vvp +codes=$codePath {*}$arguments 2>@1} message]} {
        fail "model run $name: $message"
    }
    if {![regexp {codes written} $message]} {
        fail "model run $name ended early: $message"
    }
    return [string trim [slurp $codePath]]
}

set inputPath [file join $runDir held.inputs]
set residuePath [file join $runDir held.residues]
spill $inputPath [join $inputs \n]
file delete $residuePath
set modelCodes [runModel $quiet held [list +mode=held +inputs=$inputPath +residues=$residuePath]]
set modelResidues [string trim [slurp $residuePath]]
if {[llength $modelCodes] != 4 || [llength $modelResidues] != 4} {
    fail "the model gave [llength $modelCodes] codes and [llength $modelResidues] residues for 4 inputs"
}
set codeError 0
set residueError 0.0
foreach model $modelCodes transistor $transistorCodes \
        modelResidue $modelResidues transistorResidue $transistorResidues {
    set codeError [expr {max($codeError, abs($model - $transistor))}]
    set residueError [expr {max($residueError, abs($modelResidue - $transistorResidue))}]
}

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
puts [format "slew_v_per_us = %.4g"     [expr {$slewRate * 1e-6}]]
puts [format "tau_ns = %.4g"            [expr {$tau * 1e9}]]
puts [format "threshold_high_mv = %.2f" [expr {$thresholdHigh * 1e3}]]
puts [format "threshold_low_mv = %.2f"  [expr {$thresholdLow * 1e3}]]
puts [format "input_high_mv = %.2f"     [expr {$inputHigh * 1e3}]]
puts [format "input_low_mv = %.2f"      [expr {$inputLow * 1e3}]]
puts [format "noise_uv = %.1f"          [expr {$noise * 1e6}]]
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
