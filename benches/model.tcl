#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# model.tcl -- event-driven model against the transistor lock
# ---------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas ditlok_meas.tcl]
namespace import ::ditlok::meas::*

# The transistor lock needs 12 us: it locks within 8 us at typical, and the
# 16 reference cycles after that are all that the judge reads.
set lock_run 12u

# ---- Model parameters ------------------------------------------------------------

proc parameter_lines {filter pump bands reset_delay release_delay start_delay forced_band} {
    set lines {}
    foreach name {r1 c1 c2} {
        lappend lines [format "%-14s %.6e" $name [dict get $filter $name]]
    }
    lappend lines [format "%-14s %.4f" vcal 0.8]
    lappend lines [format "%-14s %.6e" reset_delay $reset_delay]
    lappend lines [format "%-14s %.6e" release_delay $release_delay]
    lappend lines [format "%-14s %.6e" start_delay $start_delay]
    lappend lines [format "%-14s %.6e" start_phase 0.0]
    lappend lines [format "%-14s %d" forced_band $forced_band]
    foreach row $pump {
        lassign $row v up v_again down
        lappend lines [format "pump %.4f %.6e %.6e" $v $up $down]
    }
    foreach code [lsort -integer [dict keys $bands]] {
        foreach {v f} [band_points $bands $code] {
            lappend lines [format "band %d %.4f %.6e" $code $v $f]
        }
    }
    return $lines
}

proc run_model {folder edges} {
    global root
    set model [file join $root model]
    exec iverilog -g2012 -o [file join $folder model.vvp] \
        [file join $model ditlok_model.sv] [file join $model ditlok_model_run.sv] \
        [file join $root rtl ditlok_bandcal.sv] 2>@1
    set arguments [list +params=[file join $folder model.par] \
        +edges=[file join $folder model_edges.txt] +record=[file join $folder model_record.dat] \
        +ref_first=[lindex [series $edges ref] 0] +enable=[single $edges enable] \
        +stop=[single $edges stop]]
    set status [catch {exec vvp -n [file join $folder model.vvp] {*}$arguments} output]
    set log [file join $folder model.log]
    set handle [open $log w]
    puts $handle $output
    close $handle
    if {$status || [regexp -line {^(FATAL|ERROR)} $output]} {
        error "the model failed (see $log)"
    }
    return [split $output \n]
}

# ---- Figures -----------------------------------------------------------------

proc main {} {
    global root env lock_run
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists env($name)]} {
            error "$name is not set"
        }
    }
    set folder $env(SIGNOFF_DIR)
    write_spiceinit $folder

    # Transistor lock beside the block benches
    set header $env(SIGNOFF_HEADER)
    set netlist $env(SIGNOFF_NETLIST)
    bench_deck $root $folder lock $header $netlist [list trun $lock_run]
    set lock [start_ngspice $folder lock]
    foreach name {lfz cp bands pfd} {
        bench_deck $root $folder $name $header $netlist
        set block_logs($name) [run_ngspice $folder $name]
    }
    set lock_log [finish_ngspice $lock $folder lock]

    # Block parameters at this corner
    set impedance {}
    foreach row [read_table [file join $folder lfz.dat] 4] {
        lassign $row f re f_again im
        lappend impedance [list $f $re $im]
    }
    set filter [filter_values $impedance]
    set pump [read_table [file join $folder cp.dat] 4]
    set bands [band_table $block_logs(bands)]
    set start_delay [expr {[logged $block_logs(bands) start_ns] * 1e-9}]
    set reset_delay [expr {[logged $block_logs(pfd) reset_delay_ns] * 1e-9}]

    # Transistor figures
    set edges [read_edges [file join $folder edges.txt]]
    set band_transistor [expr {int([logged $lock_log band])}]
    set t_transistor [lock_time $edges]
    if {$t_transistor > [single $edges stop] - [single $edges enable] - 2e-6} {
        error "the transistor lock time [format %.2f [expr {$t_transistor * 1e6}]] us\
               leaves no locked record"
    }

    # Model on the transistors' band
    set lines [parameter_lines $filter $pump $bands $reset_delay [release_delay $edges] \
        $start_delay $band_transistor]
    set handle [open [file join $folder model.par] w]
    puts $handle [join $lines \n]
    close $handle
    set output [run_model $folder $edges]
    set model_edges [read_edges [file join $folder model_edges.txt]]
    set t_model [lock_time $model_edges]
    set band_search [expr {int([logged $output search_band])}]
    set vlock [logged $output vctrl_lock_v]
    set margin [expr {min($vlock - [logged $output ipr1_dn_v] - 0.45,
                          1.15 - $vlock - [logged $output ipr1_up_v])}]

    puts [format "t_lock_error_pct = %.2f" [expr {abs($t_model - $t_transistor) / $t_transistor * 100}]]
    puts [format "t_lock_model_us = %.3f" [expr {$t_model * 1e6}]]
    puts [format "t_lock_transistor_us = %.3f" [expr {$t_transistor * 1e6}]]
    puts [format "band_transistor = %d" $band_transistor]
    puts [format "band_model_search = %d" $band_search]
    puts [format "band_match = %d" [expr {$band_search == $band_transistor}]]
    puts [format "fout_model_mhz = %.5f" [logged $output fout_mhz]]
    puts [format "vctrl_lock_model_v = %.4f" $vlock]
    puts [format "overload_margin_model_mv = %.1f" [expr {$margin * 1e3}]]
}

if {[catch main message]} {
    puts stderr "model.tcl: $message"
    exit 1
}
