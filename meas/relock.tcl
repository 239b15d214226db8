#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# relock.tcl -- relock bench figures, second lock after enable
# ---------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] ditlok_meas.tcl]

::ditlok::meas::run_script relock.tcl $argv {
    namespace import ::ditlok::meas::*
    set edges   [read_edges [file join $folder edges.txt]]
    set samples [window_samples $edges [read_table [file join $folder vctrl.dat] 2]]

    # First lock, judged up to disable
    set first [dict replace $edges \
                   enable [list [single $edges enable_first]] \
                   stop   [list [single $edges disable]]]

    puts [format "t_lock_first_us = %.4f" [expr {[lock_time $first] * 1e6}]]
    puts [format "fout_mhz = %.5f"        [expr {[mean_frequency $edges] / 1e6}]]
    puts [format "t_lock_us = %.4f"       [expr {[lock_time $edges] * 1e6}]]
    puts [format "vctrl_lock_v = %.4f"    [mean_level $samples]]
    puts [format "ripple_mv = %.3f"       [expr {[ripple $samples] * 1e3}]]
    puts [format "offset_ns = %.4f"       [expr {[static_offset $edges] * 1e9}]]
    puts [format "first_pulse_ns = %.3f"  [expr {[first_pulse $edges] * 1e9}]]
}
