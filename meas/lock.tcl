#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# lock.tcl -- lock bench figures from its edge and VCTRL records
# ---------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] ditlok_meas.tcl]
set probe_deck [file join [file dirname [file dirname [file normalize [info script]]]] \
    benches lock_probe.sp]

::ditlok::meas::run_script lock.tcl $argv {
    namespace import ::ditlok::meas::*
    set edges   [read_edges [file join $folder edges.txt]]
    set samples [window_samples $edges [read_table [file join $folder vctrl.dat] 2]]
    set lock    [mean_level $samples]

    # Ip R1 at the lock voltage, from the probe deck at this run's corner
    set probe     [follow_up $folder $::probe_deck [list vlock $lock]]
    set up_drop   [logged $probe ipr1_up_v]
    set down_drop [logged $probe ipr1_dn_v]

    puts [format "fout_mhz = %.5f"       [expr {[mean_frequency $edges] / 1e6}]]
    puts [format "t_lock_us = %.4f"      [expr {[lock_time $edges] * 1e6}]]
    puts [format "vctrl_lock_v = %.4f"   $lock]
    puts [format "vctrl_low_v = %.4f"    [expr {$lock - $down_drop}]]
    puts [format "vctrl_high_v = %.4f"   [expr {$lock + $up_drop}]]
    puts [format "ripple_mv = %.3f"      [expr {[ripple $samples] * 1e3}]]
    puts [format "offset_ns = %.4f"      [expr {[static_offset $edges] * 1e9}]]
    puts [format "first_pulse_ns = %.3f" [expr {[first_pulse $edges] * 1e9}]]
}
