# ---------------------------------------------------------------------------
# benches.test -- cases for the bench decks
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

proc read_text {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

test benches-1 {the lock probe's copies of R1 have R1's length} -body {
    set schematic [read_text [file join $root xschem ditlok_lf.sch]]
    set deck      [read_text [file join $root benches lock_probe.sp]]
    if {![regexp {\{name=R1\s+L=(\S+)} $schematic -> length]} {
        error "no R1 length in ditlok_lf.sch"
    }
    if {![regexp -line {^\.param\s+r1_l\s*=\s*(\S+)} $deck -> copy]} {
        error "no r1_l in lock_probe.sp"
    }
    expr {$copy == $length}
} -result 1

test benches-2 {the relock benches keep the lock bench's reference and enable timing} -body {
    set lock [read_text [file join $root benches lock.sp]]
    set found {}
    foreach name {relock.sp relock_gap.sp} {
        set deck [read_text [file join $root benches $name]]
        foreach pattern {{^vrefsrc\s+refsrc\s+0\s+(.*)$} {^\.param\s+tenable\s*=\s*(\S+)}} {
            regexp -line $pattern $lock -> expected
            regexp -line $pattern $deck -> actual
            lappend found [expr {$actual eq $expected}]
        }
    }
    set found
} -result {1 1 1 1}

# ---- Divider clock load -------------------------------------------------------

# Subcircuits of a SPICE file as a dict name -> {ports {...} lines {...}},
# continuation lines joined.
proc spice_subckts {path} {
    set lines {}
    foreach line [split [read_text $path] \n] {
        set line [string trim $line]
        if {[string match +* $line] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } elseif {$line ne "" && ![string match {[*]*} $line]} {
            lappend lines $line
        }
    }
    set cells [dict create]
    set cell ""
    foreach line $lines {
        switch -glob -nocase -- $line {
            ".subckt *" {
                set cell [string tolower [lindex $line 1]]
                dict set cells $cell ports [string tolower [lrange $line 2 end]]
                dict set cells $cell lines {}
            }
            ".ends*" {set cell ""}
            default {
                if {$cell ne ""} {dict with cells $cell {lappend lines [string tolower $line]}}
            }
        }
    }
    return $cells
}

# Kit transistors whose gate is on a net of a cell, through its instances,
# as sorted "model W L" entries.
proc gates_on {cells cell net} {
    set found {}
    foreach line [dict get $cells $cell lines] {
        if {![string match x* $line]} continue
        set words [regsub -all {\s*=\s*} [regsub -all {'[^']*'} $line expression] =]
        set nodes {}
        set sizes [dict create]
        foreach word [lrange $words 1 end] {
            if {[regexp {^(\w+)=(\S+)$} $word -> key value]} {
                dict set sizes $key $value
            } elseif {[dict size $sizes] == 0} {
                lappend nodes $word
            }
        }
        set model [lindex $nodes end]
        set nodes [lrange $nodes 0 end-1]
        if {[string match sky130_fd_pr__*fet* $model]} {
            if {[lindex $nodes 1] eq $net} {
                lappend found "$model [dict get $sizes w] [dict get $sizes l]"
            }
        } elseif {[dict exists $cells $model]} {
            foreach port [dict get $cells $model ports] node $nodes {
                if {$node eq $net} {
                    lappend found {*}[gates_on $cells $model $port]
                }
            }
        }
    }
    return [lsort $found]
}

test benches-3 {the clock load holds every gate that CLK drives in the divider} -setup {
    set folder [makeDirectory div8_netlist]
    file mkdir [file join $folder home .xschem]
} -body {
    exec env HOME=[file join $folder home] xschem -n -s -q -x \
        --rcfile [file join $root xschem xschemrc] \
        --tcl {set top_is_subckt 1; set undo_type memory} \
        -o $folder [file join $root xschem ditlok_div8.sch] >& /dev/null
    set divider [gates_on [spice_subckts [file join $folder ditlok_div8.spice]] ditlok_div8 clk]
    set load [gates_on [spice_subckts [file join $root benches div8_clock_load.inc]] div8_clock_load clk]
    list [llength $divider] [expr {$divider eq $load}]
} -cleanup {
    removeDirectory div8_netlist
} -result {16 1}

test benches-4 {the bands and jitter benches load CLK with the divider's gates} -body {
    set found {}
    foreach name {bands.sp jitter.sp} {
        set deck [read_text [file join $root benches $name]]
        lappend found [regexp -line {^\.include\s+benches/div8_clock_load\.inc\s*$} $deck] \
            [regexp -line {^x\S+\s+clk\s+vdd\s+0\s+div8_clock_load\s*$} $deck]
    }
    set found
} -result {1 1 1 1}

cleanupTests
