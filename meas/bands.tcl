#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# bands.tcl -- band overlap and the band table from the bands bench
# ---------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] ditlok_meas.tcl]

# The bench sweeps every code at the window's ends and at the calibration
# voltage. The overlap is judged at the window's ends, where each band's top
# and the next band's bottom lie, since every band rises with VCTRL (the
# nine-level sweep of the pm bench fails on a band that does not). The gains
# come from that sweep, not from this one.
set window        {0.45 1.15}
set calibration   0.8
set target        64e6

::ditlok::meas::run_script bands.tcl $argv {
    namespace import ::ditlok::meas::*
    global window calibration target
    set table [band_table [read_lines [file join $folder run.log]]]
    set levels [band_sweep $table 16 {*}$window 3]
    if {[lsearch -real $levels $calibration] < 0} {
        error "ditlok_meas: the sweep has no record at $calibration V"
    }
    set steps [lsort -real [band_steps $table $calibration]]

    puts [format "overlap_min_counts = %.2f" [overlap_counts $table {*}$window]]
    puts [format "code_64mhz = %d"           [lock_band $table $calibration $target]]
    puts [format "step_min_mhz = %.3f"       [expr {[lindex $steps 0] / 1e6}]]
    puts [format "step_max_mhz = %.3f"       [expr {[lindex $steps end] / 1e6}]]
    foreach code [lsort -integer [dict keys $table]] {
        puts [format "band%02d_mhz = %.3f" $code [expr {[band_at $table $code $calibration] / 1e6}]]
    }
}
