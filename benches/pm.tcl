#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# pm.tcl -- loop phase margin and window margin from block benches
# ---------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas ditlok_meas.tcl]
namespace import ::ditlok::meas::*

# ---- Deck runs ----------------------------------------------------------------

proc run_deck {name {parameters {}}} {
    global root env
    set folder $env(SIGNOFF_DIR)
    bench_deck $root $folder $name $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $parameters
    return [run_ngspice $folder $name]
}

# ---- Figures ----------------------------------------------------------------------

proc main {} {
    global env
    set folder [command_bench_folder]

    # Filter from its impedance
    run_deck lfz
    set impedance {}
    foreach row [read_table [file join $folder lfz.dat] 4] {
        lassign $row f re f_again im
        lappend impedance [list $f $re $im]
    }
    set filter [filter_values $impedance]

    # Pump current at the calibration voltage
    run_deck cp
    set ip [pump_current [read_table [file join $folder cp.dat] 4] 0.8]

    # VCO gain where each band runs at 64 MHz inside the sweep of nine levels
    set table [band_table [run_deck bands {nlevels 9}]]
    band_sweep $table
    set gains {}
    set least_margin ""
    foreach code [lsort -integer [dict keys $table]] {
        set vband [band_voltage $table $code 64e6]
        if {$vband eq ""} continue
        set kvco [band_slope $table $code $vband]
        lappend gains $kvco
        set margin [phase_margin $impedance $ip $kvco]
        if {$least_margin eq "" || $margin < $least_margin} {set least_margin $margin}
    }
    if {[llength $gains] == 0} {
        error "no band reaches 64 MHz inside the sweep"
    }
    set gains [lsort -real $gains]

    # Window margin with the least gain over the lock band's excursion
    set ipr1 [expr {$ip * [dict get $filter r1]}]
    lassign [lock_point $table 0.8 64e6] lock vlock
    set kvco_window [band_least_gain $table $lock [expr {$vlock - $ipr1}] [expr {$vlock + $ipr1}]]
    set step [band_step $table 0.8]

    puts [format "pm_min_deg = %.2f"            $least_margin]
    puts [format "window_margin_mv = %.1f"      [expr {[window_margin $ipr1 $step $kvco_window] * 1e3}]]
    puts [format "pm_bands = %d"                [llength $gains]]
    puts [format "kvco_min_mhz_per_v = %.2f"    [expr {[lindex $gains 0] / 1e6}]]
    puts [format "kvco_max_mhz_per_v = %.2f"    [expr {[lindex $gains end] / 1e6}]]
    puts [format "lock_band = %d"               $lock]
    puts [format "vctrl_lock_v = %.4f"          $vlock]
    puts [format "kvco_window_mhz_per_v = %.2f" [expr {$kvco_window / 1e6}]]
    puts [format "band_step_max_mhz = %.3f"     [expr {$step / 1e6}]]
    puts [format "ip_ua = %.4f"                 [expr {$ip * 1e6}]]
    puts [format "ipr1_v = %.4f"                $ipr1]
    puts [format "r1_kohm = %.3f"               [expr {[dict get $filter r1] / 1e3}]]
    puts [format "c1_pf = %.3f"                 [expr {[dict get $filter c1] * 1e12}]]
    puts [format "c2_pf = %.3f"                 [expr {[dict get $filter c2] * 1e12}]]
}

if {[catch main message]} {
    puts stderr "pm.tcl: $message"
    exit 1
}
