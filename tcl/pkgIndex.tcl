# ==============================================================================
# pkgIndex.tcl              index of the adcmeas package
# ==============================================================================

package ifneeded adcmeas 1.0 [list apply {{dir} {
    foreach file {rawfile settling endfit schematic_deck command_deck signoff_deck amp_netlist
                  cascode_settling spectrum density flowreport script stage model_runs} {
        source -encoding utf-8 [file join $dir $file.tcl]
    }
}} $dir]
