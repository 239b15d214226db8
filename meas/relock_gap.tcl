#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# relock_gap.tcl -- reference gap bench figures
# ---------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] ditlok_meas.tcl]

::ditlok::meas::run_script relock_gap.tcl $argv {
    namespace import ::ditlok::meas::*
    set edges [read_edges [file join $folder edges.txt]]
    set log   [read_lines [file join $folder run.log]]

    set gap_start [single $edges gap_start]
    set gap_end   [single $edges enable]
    set period    [median_spacing [series $edges ref]]
    set walk      [phase_walk $edges]
    set relock    [lock_time $edges]
    set locked    [expr {$gap_end + $relock < [window_start $edges]}]

    set before [logged $log vctrl_before_v]
    set low    [logged $log vctrl_gap_min_v]
    set high   [logged $log vctrl_gap_max_v]
    set excursion [largest_magnitude [list [expr {$low - $before}] [expr {$high - $before}]]]

    puts [format "gap_us = %.3f"             [expr {($gap_end - $gap_start) * 1e6}]]
    puts [format "vctrl_excursion_mv = %.1f" [expr {$excursion * 1e3}]]
    puts [format "phase_first_ns = %.3f"     [expr {[lindex $walk 0] * 1e9}]]
    puts [format "phase_worst_ns = %.3f"     [expr {[largest_magnitude $walk] * 1e9}]]
    puts [format "slipped_cycles = %d"       [expr {round([lindex $walk end] / $period)}]]
    puts [format "t_relock_us = %.4f"        [expr {$relock * 1e6}]]
    puts [format "relocked = %d"             $locked]
    if {$locked} {
        puts [format "fout_mhz = %.5f"  [expr {[mean_frequency $edges] / 1e6}]]
        puts [format "offset_ns = %.4f" [expr {[static_offset $edges] * 1e9}]]
    }
}
