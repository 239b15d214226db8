#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# bands.tcl -- band overlap and band frequencies from the bands bench
# ---------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] ditlok_meas.tcl]

::ditlok::meas::run_script bands.tcl $argv {
    namespace import ::ditlok::meas::*
    set table [band_table [read_lines [file join $folder run.log]]]
    puts [format "overlap_min_counts = %.2f" [overlap_counts $table]]
    foreach code [lsort -integer [dict keys $table]] {
        puts [format "band%02d_mhz = %.3f" $code [expr {[band_at $table $code 0.8] / 1e6}]]
    }
}
