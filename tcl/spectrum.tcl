# ==============================================================================
# spectrum.tcl              SNDR of a coherently sampled sine
# ==============================================================================

package require math::fourier
package provide adcmeas 1.0

namespace eval ::adcmeas::spectrum {
    namespace export sndr
}

# SAMPLES must hold a whole number of sine cycles, so no window is applied
# (rectangular). The signal is the largest bin above DC; noise and distortion
# are every other bin up to half the sample rate.
proc ::adcmeas::spectrum::sndr {samples} {
    set count [llength $samples]
    if {$count < 16 || ($count & ($count - 1)) != 0} {
        error "record of $count samples is not a power of 2 of at least 16"
    }
    set mean 0.0
    foreach sample $samples {
        if {![string is double -strict $sample] || $sample != $sample} {
            error "sample \"$sample\" is not a number"
        }
        set mean [expr {$mean + $sample}]
    }
    set mean [expr {$mean / $count}]
    set centred [lmap sample $samples {expr {$sample - $mean}}]

    set transform [math::fourier::dft $centred]
    set half [expr {$count / 2}]
    set powers {}
    for {set bin 1} {$bin <= $half} {incr bin} {
        lassign [lindex $transform $bin] real imaginary
        set power [expr {$real * $real + $imaginary * $imaginary}]
        if {$bin == $half} {
            set power [expr {$power / 2.0}]
        }
        lappend powers $power
    }

    set signalBin 1
    set signal 0.0
    set total 0.0
    set bin 1
    foreach power $powers {
        set total [expr {$total + $power}]
        if {$power > $signal} {
            set signal $power
            set signalBin $bin
        }
        incr bin
    }
    set rest [expr {$total - $signal}]
    if {$signal <= 0.0} {
        error "record holds no signal"
    }
    if {$rest <= 0.0} {
        error "record holds no noise, so SNDR is unbounded"
    }
    return [dict create \
        sndr_db    [expr {10.0 * log10($signal / $rest)}] \
        signal_bin $signalBin]
}
