#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# pm.tcl -- loop phase margin and window margin from block benches
# ---------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas ditlok_meas.tcl]
namespace import ::ditlok::meas::*

# ---- Deck runs ----------------------------------------------------------------

proc run_deck {name} {
    global root env
    set folder $env(SIGNOFF_DIR)
    bench_deck $root $folder $name $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST)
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

    # VCO gain and step of every band
    set table [band_table [run_deck bands]]
    set gains [lsort -real [band_gains $table]]
    set kvco_min [lindex $gains 0]
    set kvco_max [lindex $gains end]
    set least_margin ""
    foreach kvco $gains {
        set margin [phase_margin $impedance $ip $kvco]
        if {$least_margin eq "" || $margin < $least_margin} {set least_margin $margin}
    }
    set step [band_step $table 0.8]
    set ipr1 [expr {$ip * [dict get $filter r1]}]

    puts [format "pm_min_deg = %.2f"       $least_margin]
    puts [format "window_margin_mv = %.1f" [expr {[window_margin $ipr1 $step $kvco_min] * 1e3}]]
    puts [format "kvco_min_mhz_per_v = %.2f" [expr {$kvco_min / 1e6}]]
    puts [format "kvco_max_mhz_per_v = %.2f" [expr {$kvco_max / 1e6}]]
    puts [format "band_step_max_mhz = %.3f"  [expr {$step / 1e6}]]
    puts [format "ip_ua = %.4f"             [expr {$ip * 1e6}]]
    puts [format "ipr1_v = %.4f"            $ipr1]
    puts [format "r1_kohm = %.3f"           [expr {[dict get $filter r1] / 1e3}]]
    puts [format "c1_pf = %.3f"             [expr {[dict get $filter c1] * 1e12}]]
    puts [format "c2_pf = %.3f"             [expr {[dict get $filter c2] * 1e12}]]
}

if {[catch main message]} {
    puts stderr "pm.tcl: $message"
    exit 1
}
