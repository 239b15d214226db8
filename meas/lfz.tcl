#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# lfz.tcl -- loop filter phase lead and values from its impedance
# ---------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] ditlok_meas.tcl]

::ditlok::meas::run_script lfz.tcl $argv {
    namespace import ::ditlok::meas::*
    set impedance {}
    foreach row [read_table [file join $folder lfz.dat] 4] {
        lassign $row f re f_again im
        lappend impedance [list $f $re $im]
    }
    set filter [filter_values $impedance]
    puts [format "lead_peak_deg = %.2f" [filter_lead $impedance]]
    puts [format "r1_kohm = %.3f" [expr {[dict get $filter r1] / 1e3}]]
    puts [format "c1_pf = %.3f"   [expr {[dict get $filter c1] * 1e12}]]
    puts [format "c2_pf = %.3f"   [expr {[dict get $filter c2] * 1e12}]]
}
