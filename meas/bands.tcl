#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# bands.tcl -- band overlap, gains and steps from the bands bench
# ---------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] ditlok_meas.tcl]

# The overlap and the gains are judged over the whole VCTRL window.
set window        {0.45 1.15}
set calibration   0.8
set target        64e6

::ditlok::meas::run_script bands.tcl $argv {
    namespace import ::ditlok::meas::*
    global window calibration target
    set table [band_table [read_lines [file join $folder run.log]]]
    band_sweep $table

    # Lock band and its gain at 64 MHz
    lassign [lock_point $table $calibration $target] lock vlock
    set gains [lsort -real [band_gains $table]]
    set steps [lsort -real [band_steps $table $calibration]]

    puts [format "overlap_min_counts = %.2f" [overlap_counts $table {*}$window]]
    puts [format "code_64mhz = %d"           $lock]
    puts [format "vctrl_64mhz_v = %.4f"      $vlock]
    puts [format "kvco_lock_mhz_v = %.2f"    [expr {[band_slope $table $lock $vlock] / 1e6}]]
    puts [format "kvco_min_mhz_v = %.2f"     [expr {[lindex $gains 0] / 1e6}]]
    puts [format "kvco_max_mhz_v = %.2f"     [expr {[lindex $gains end] / 1e6}]]
    puts [format "step_min_mhz = %.3f"       [expr {[lindex $steps 0] / 1e6}]]
    puts [format "step_max_mhz = %.3f"       [expr {[lindex $steps end] / 1e6}]]
    foreach code [lsort -integer [dict keys $table]] {
        puts [format "band%02d_mhz = %.3f" $code [expr {[band_at $table $code $calibration] / 1e6}]]
    }
}
