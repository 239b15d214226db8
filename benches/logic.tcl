#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# logic.tcl -- band-search bench and reset test in Icarus
# ---------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas ditlok_meas.tcl]

::ditlok::meas::run_script logic.tcl $argv {
    namespace import ::ditlok::meas::*
    set sources [list [file join $::root model ditlok_model.sv] \
        [file join $::root model ditlok_logic_tb.sv] [file join $::root rtl ditlok_bandcal.sv]]
    set binary [file join $folder logic.vvp]
    exec iverilog -g2012 -o $binary {*}$sources 2>@1

    set log [file join $folder logic.log]
    set status [catch {exec vvp -n $binary > $log 2>@1} message]
    set lines [read_lines $log]
    if {$status} {
        error "vvp failed: $message"
    }
    set failures [logged $lines failures]
    set unknown  [logged $lines x_outputs]
    if {[logged $lines checks] < 100} {
        error "the bench made fewer than 100 checks"
    }
    foreach line $lines {
        if {[string match FAIL* $line]} {puts stderr $line}
    }
    puts [format "failures = %d"  [expr {int($failures)}]]
    puts [format "x_outputs = %d" [expr {int($unknown)}]]
    puts [format "checks = %d"    [expr {int([logged $lines checks])}]]
}
