#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# ring_loads.tcl -- wiring load of each VCO ring node, extracted layout
# ---------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] ditlok_meas.tcl]
namespace import ::ditlok::meas::*

set nodes {N1 N2 N3 N4 N5}
set limit 5.0

if {[llength $argv] != 1} {
    puts stderr "ring_loads.tcl: give the extracted netlist"
    exit 2
}
if {[catch {
    set loads [node_loads [read_lines [lindex $argv 0]] $nodes]
    set spread [load_spread $loads]
} message]} {
    puts stderr "ring_loads.tcl: $message"
    exit 1
}

foreach node $nodes {
    puts [format "ring_%s_fF = %.2f" [string tolower $node] [dict get $loads $node]]
}
puts [format "ring_mean_fF = %.2f" [expr {[tcl::mathop::+ {*}[dict values $loads]] / [llength $nodes]}]]
puts [format "ring_spread_pct = %.1f" $spread]
if {$spread > $limit} {
    puts stderr [format "ring_loads.tcl: spread %.1f%% exceeds %.1f%%" $spread $limit]
    exit 1
}
