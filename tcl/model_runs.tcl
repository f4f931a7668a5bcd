# ==============================================================================
# model_runs.tcl            deck and model runs of the model command benches
# ==============================================================================

package provide adcmeas 1.0

namespace eval ::adcmeas::runs {
    namespace export startDeck finishDeck runDeck figure settleShape buildModel runModel runHeld
    variable root   {}
    variable runDir {}
}

# project root and run folder; the sign-off's header and netlist come from
# the environment
proc ::adcmeas::runs::setup {projectRoot folder} {
    variable root $projectRoot
    variable runDir $folder
}

# Starts a bench deck of the project on the sign-off's netlists in FOLDER of
# the run folder, with the .param lines of OVERRIDES replaced, and returns the
# run: the deck's name, its folder and the pipe of its ngspice process.
proc ::adcmeas::runs::startDeck {name folder {overrides {}}} {
    variable root
    variable runDir
    global env
    set path [file join $runDir $folder]
    file mkdir $path
    if {[catch {
        ::adcmeas::deck::signoff [file join $root benches $name.sp] $root \
            $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST)
    } deck]} {
        ::adcmeas::script::fail $deck
    }
    dict for {parameter value} $overrides {
        if {![regsub -line "^\\.param\\s+$parameter\\s*=.*$" $deck ".param $parameter = $value" deck]} {
            ::adcmeas::script::fail "$name.sp sets no parameter $parameter"
        }
    }
    ::adcmeas::script::spill [file join $path $name.sp] $deck
    # the shell writes ngspice's output to the log and exits with its status,
    # which close then reports
    cd $path
    set pipe [open [list |sh -c {ngspice -b "$1" < /dev/null > "$2" 2>&1} \
        sh $name.sp $name.log] r]
    cd $runDir
    return [list $name $path $pipe]
}

# Waits for a run that startDeck started to end, and returns its output
proc ::adcmeas::runs::finishDeck {run} {
    lassign $run name path pipe
    set status [catch {close $pipe}]
    set log [file join $path $name.log]
    set output [::adcmeas::script::slurp $log]
    if {$status || [regexp -line -nocase {^\s*error|error:} $output]} {
        ::adcmeas::script::fail "ngspice failed on $name.sp, see $log"
    }
    return $output
}

# Runs a bench deck in FOLDER, by default one of the deck's name, and
# returns the output
proc ::adcmeas::runs::runDeck {name {overrides {}} {folder {}}} {
    if {$folder eq ""} {
        set folder $name
    }
    return [finishDeck [startDeck $name $folder $overrides]]
}

# the last "NAME = number" line of an output
proc ::adcmeas::runs::figure {output name} {
    set found [regexp -all -inline -line "^\\s*$name\\s*=\\s*(\\S+)" $output]
    if {[llength $found] == 0 || ![string is double -strict [lindex $found end]]} {
        ::adcmeas::script::fail "no figure $name in the output"
    }
    return [lindex $found end]
}

# Runs the settle bench and returns the slew rate and time constant of its
# amplify phase
proc ::adcmeas::runs::settleShape {} {
    variable runDir
    runDeck settle
    if {[catch {
        set folder [file join $runDir settle]
        set t0 [string trim [::adcmeas::script::slurp [file join $folder settle.t0]]]
        set data [::adcmeas::raw::read [file join $folder settle.raw]]
        set times [::adcmeas::raw::vector $data "Transient Analysis" time]
        set positive [::adcmeas::raw::vector $data "Transient Analysis" v(outp)]
        set negative [::adcmeas::raw::vector $data "Transient Analysis" v(outn)]
        set output [lmap plus $positive minus $negative {expr {$plus - $minus}}]
        ::adcmeas::settle::fit $times $output $t0
    } shape]} {
        ::adcmeas::script::fail "settle: $shape"
    }
    return $shape
}

# Compiles the model bench with PARAMETERS and returns its vvp file
proc ::adcmeas::runs::buildModel {name parameters} {
    variable root
    variable runDir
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
        ::adcmeas::script::fail "iverilog: $message"
    }
    return $vvp
}

# Runs the model bench with ARGUMENTS and returns the codes it wrote
proc ::adcmeas::runs::runModel {vvp name arguments} {
    variable runDir
    set codePath [file join $runDir $name.codes]
    file delete $codePath
    if {[catch {exec vvp -n $vvp +codes=$codePath {*}$arguments 2>@1} message]} {
        ::adcmeas::script::fail "model run $name: $message"
    }
    if {![regexp {codes written} $message]} {
        ::adcmeas::script::fail "model run $name ended early: $message"
    }
    return [string trim [::adcmeas::script::slurp $codePath]]
}

# Runs the model bench on the held INPUTS and returns its codes and the
# first residue of each conversion in mV
proc ::adcmeas::runs::runHeld {vvp name inputs} {
    variable runDir
    set inputPath [file join $runDir $name.inputs]
    set residuePath [file join $runDir $name.residues]
    ::adcmeas::script::spill $inputPath [join $inputs \n]
    file delete $residuePath
    set codes [runModel $vvp $name [list +mode=held +inputs=$inputPath +residues=$residuePath]]
    set residues [string trim [::adcmeas::script::slurp $residuePath]]
    set count [llength $inputs]
    if {[llength $codes] != $count || [llength $residues] != $count} {
        ::adcmeas::script::fail "the model gave [llength $codes] codes and\
            [llength $residues] residues for $count inputs"
    }
    return [list $codes $residues]
}
