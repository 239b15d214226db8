#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# mismatch.tcl -- pump up-to-down mismatch from the cp sweep
# ---------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] ditlok_meas.tcl]

::ditlok::meas::run_script mismatch.tcl $argv {
    namespace import ::ditlok::meas::*
    set rows [read_table [file join $folder cp.dat] 4]
    puts [format "mismatch_pct = %.3f" [mismatch $rows]]
}
