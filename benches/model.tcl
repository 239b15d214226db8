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

# Bench timing of benches/lock.sp, for runs with no transistor lock
set lock_timing {ref_first 10.1e-9 enable 230.1e-9 stop 16.2301e-6}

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

proc compile_model {folder} {
    global root
    set model [file join $root model]
    exec iverilog -g2012 -o [file join $folder model.vvp] \
        [file join $model ditlok_model.sv] [file join $model ditlok_model_run.sv] \
        [file join $root rtl ditlok_bandcal.sv] 2>@1
}

# One model run on a parameter file. Returns its log lines and edge record.
proc run_model {folder name lines timing {ref_period 125e-9}} {
    set handle [open [file join $folder $name.par] w]
    puts $handle [join $lines \n]
    close $handle
    set arguments [list +params=[file join $folder $name.par] \
        +edges=[file join $folder ${name}_edges.txt] +record=[file join $folder ${name}_record.dat] \
        +ref_first=[dict get $timing ref_first] +enable=[dict get $timing enable] \
        +stop=[dict get $timing stop] +ref_period=$ref_period]
    set status [catch {exec vvp -n [file join $folder model.vvp] {*}$arguments} output]
    set log [file join $folder $name.log]
    set handle [open $log w]
    puts $handle $output
    close $handle
    if {$status || [regexp -line {^(FATAL|ERROR)} $output]} {
        error "the model failed (see $log)"
    }
    return [list [split $output \n] [read_edges [file join $folder ${name}_edges.txt]]]
}

# Room left in the 0.45 to 1.15 V window by the lock voltage and the pump's
# step on R1, in volts.
proc overload_margin {output} {
    set vlock [logged $output vctrl_lock_v]
    return [expr {min($vlock - [logged $output ipr1_dn_v] - 0.45,
                      1.15 - $vlock - [logged $output ipr1_up_v])}]
}

# ---- Block runs ------------------------------------------------------------------

# Parameters of a block deck: the model interpolates each band's curve, so
# the band sweep has nine levels.
proc block_deck_parameters {name} {
    if {$name eq "bands"} {return {nlevels 9}}
    return {}
}

proc block_parameters {folder logs} {
    upvar $logs block_logs
    set impedance {}
    foreach row [read_table [file join $folder lfz.dat] 4] {
        lassign $row f re f_again im
        lappend impedance [list $f $re $im]
    }
    return [dict create \
        filter      [filter_values $impedance] \
        pump        [read_table [file join $folder cp.dat] 4] \
        bands       [band_table $block_logs(bands)] \
        start_delay [expr {[logged $block_logs(bands) start_ns] * 1e-9}] \
        reset_delay [expr {[logged $block_logs(pfd) reset_delay_ns] * 1e-9}]]
}

proc model_lines {blocks release_delay forced_band} {
    dict with blocks {
        return [parameter_lines $filter $pump $bands $reset_delay $release_delay \
            $start_delay $forced_band]
    }
}

# ---- Model against transistors ----------------------------------------------------

proc compare {folder header netlist} {
    global root lock_run
    bench_deck $root $folder lock $header $netlist [list trun $lock_run]
    set lock [start_ngspice $folder lock]
    foreach name {lfz cp bands pfd} {
        bench_deck $root $folder $name $header $netlist [block_deck_parameters $name]
        set block_logs($name) [run_ngspice $folder $name]
    }
    set lock_log [finish_ngspice $lock $folder lock {tedge}]
    set blocks [block_parameters $folder block_logs]

    # Transistor figures
    set edges [read_edges [file join $folder edges.txt]]
    set band_transistor [expr {int([logged $lock_log band])}]
    set t_transistor [lock_time $edges]
    if {$t_transistor > [single $edges stop] - [single $edges enable] - 2e-6} {
        error "the transistor lock time [format %.2f [expr {$t_transistor * 1e6}]] us\
               leaves no locked record"
    }

    # Model on the transistors' band, with their bench timing
    compile_model $folder
    set timing [dict create ref_first [lindex [series $edges ref] 0] \
        enable [single $edges enable] stop [single $edges stop]]
    lassign [run_model $folder model [model_lines $blocks [release_delay $edges] $band_transistor] \
        $timing] output model_edges
    if {[logged $output overload]} {
        error "the model overloads on band $band_transistor"
    }
    set t_model [lock_time $model_edges]
    set band_search [expr {int([logged $output search_band])}]

    puts [format "t_lock_error_pct = %.2f" [expr {abs($t_model - $t_transistor) / $t_transistor * 100}]]
    puts [format "t_lock_model_us = %.3f" [expr {$t_model * 1e6}]]
    puts [format "t_lock_transistor_us = %.3f" [expr {$t_transistor * 1e6}]]
    puts [format "t_lock_difference_us = %.3f" [expr {($t_model - $t_transistor) * 1e6}]]
    puts [format "band_transistor = %d" $band_transistor]
    puts [format "band_model_search = %d" $band_search]
    puts [format "band_match = %d" [expr {$band_search == $band_transistor}]]
    puts [format "fout_model_mhz = %.5f" [logged $output fout_mhz]]
    puts [format "vctrl_lock_model_v = %.4f" [logged $output vctrl_lock_v]]
    puts [format "overload_margin_model_mv = %.1f" [expr {[overload_margin $output] * 1e3}]]
}

# ---- Long records -------------------------------------------------------------------

# Settled: within 14 us of enable, and within 0.1% of eight times the
# reference over the last 16 cycles.
proc model_settled {output edges ref_period} {
    if {[logged $output overload]} {return 0}
    set target [expr {8.0 / $ref_period}]
    set fout [expr {[logged $output fout_mhz] * 1e6}]
    return [expr {[lock_time $edges] <= 14e-6 && abs($fout / $target - 1.0) <= 1e-3}]
}

# Locked: settled with VCTRL at lock inside the span of the band's own
# table. The model carries the tables on past their ends, so a lock found
# there is not counted.
proc model_locked {output edges ref_period bands code} {
    if {![model_settled $output $edges $ref_period]} {return 0}
    set points [band_points $bands $code]
    set vlock [logged $output vctrl_lock_v]
    return [expr {$vlock >= [lindex $points 0] && $vlock <= [lindex $points end-1]}]
}

proc records {folder header netlist} {
    global root lock_timing
    foreach name {lfz cp bands pfd} {
        bench_deck $root $folder $name $header $netlist [block_deck_parameters $name]
        set block_logs($name) [run_ngspice $folder $name]
    }
    set blocks [block_parameters $folder block_logs]
    set bands [dict get $blocks bands]
    compile_model $folder
    set release_delay 0.6e-9
    set table [open [file join $folder records.txt] w]

    # Every band at the band bench's control voltages
    dict for {code points} [dict get $blocks bands] {
        foreach {v f} $points {
            puts $table [format "band %2d %.2f %8.3f" $code $v [expr {$f / 1e6}]]
        }
    }

    # Own search and lock at 8 MHz
    lassign [run_model $folder search [model_lines $blocks $release_delay -1] $lock_timing] \
        output edges
    set band [expr {int([logged $output search_band])}]
    puts [format "search_band = %d" $band]
    puts [format "t_lock_model_us = %.3f" [expr {[lock_time $edges] * 1e6}]]
    puts [format "overload_margin_model_mv = %.1f" [expr {[overload_margin $output] * 1e3}]]

    # Overload margin in every band
    for {set code 0} {$code < 16} {incr code} {
        lassign [run_model $folder band$code [model_lines $blocks $release_delay $code] \
            $lock_timing] output edges
        set settled [model_settled $output $edges 125e-9]
        set locked [model_locked $output $edges 125e-9 $bands $code]
        set margin [expr {[overload_margin $output] * 1e3}]
        puts $table [format "overload %2d %d %d %7.4f %7.1f" $code $settled $locked \
            [logged $output vctrl_lock_v] $margin]
    }

    # Lock range: the reference swept with the search and loop in action
    set low ""
    set high ""
    for {set step 0} {$step <= 120} {incr step} {
        set fref [expr {2.0e6 + $step * 0.1e6}]
        set period [expr {1.0 / $fref}]
        set timing [dict replace $lock_timing stop [expr {[dict get $lock_timing enable] + 128 * $period}]]
        lassign [run_model $folder range [model_lines $blocks $release_delay -1] $timing $period] \
            output edges
        set locked [model_locked $output $edges $period $bands \
            [expr {int([logged $output loop_band])}]]
        puts $table [format "range %6.2f %d %2d %7.4f" [expr {$fref / 1e6}] $locked \
            [expr {int([logged $output search_band])}] [logged $output vctrl_lock_v]]
        if {$locked} {
            if {$low eq ""} {set low $fref}
            set high $fref
        }
    }
    close $table
    if {$low eq ""} {
        error "the model locks at no reference frequency from 2 to 14 MHz"
    }
    puts [format "lock_low_mhz = %.2f" [expr {8 * $low / 1e6}]]
    puts [format "lock_high_mhz = %.2f" [expr {8 * $high / 1e6}]]
}

# ---- Command line ------------------------------------------------------------------

proc main {arguments} {
    global env
    set folder [command_bench_folder]
    switch -- $arguments {
        ""        {compare $folder $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST)}
        "records" {records $folder $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST)}
        default   {error "unknown mode '$arguments'"}
    }
}

if {[catch {main $argv} message]} {
    puts stderr "model.tcl: $message"
    exit 1
}
