# ---------------------------------------------------------------------------
# netlists.test -- leaf netlists against their recorded devices
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set recorded [file join $root tests cases netlists]

# Device lines of every subcircuit, continuation lines joined and spaces
# squeezed, sorted by instance name. Comments and the port info line drop out.
proc netlist_devices {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle

    set lines {}
    foreach line [split $text \n] {
        if {[string match +* $line] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }

    set cells [dict create]
    set cell ""
    foreach line $lines {
        set line [regsub -all {\s+} [string trim $line] " "]
        switch -glob -nocase -- $line {
            "" - {[*]*} - ".end" {}
            ".subckt *" {
                set cell [lindex $line 1]
                dict set cells $cell [list ports [lrange $line 2 end] devices {}]
            }
            ".ends*" {set cell ""}
            default {
                if {$cell eq ""} {
                    error "netlist_devices: device outside a subcircuit in $path: $line"
                }
                dict with cells $cell {lappend devices $line}
            }
        }
    }
    if {[dict size $cells] == 0} {
        error "netlist_devices: no subcircuit in $path"
    }
    dict for {cell body} $cells {
        dict set cells $cell devices [lsort -dictionary [dict get $body devices]]
    }
    return $cells
}

# Differences as cell, what and the two versions
proc netlist_differences {recorded_path written_path} {
    set before [netlist_devices $recorded_path]
    set after  [netlist_devices $written_path]
    set found {}
    foreach cell [lsort -unique [concat [dict keys $before] [dict keys $after]]] {
        if {![dict exists $after $cell]} {
            lappend found [list $cell missing]
            continue
        }
        if {![dict exists $before $cell]} {
            lappend found [list $cell added]
            continue
        }
        foreach part {ports devices} {
            set old [dict get $before $cell $part]
            set new [dict get $after $cell $part]
            if {$old ne $new && $part eq "ports"} {
                lappend found [list $cell ports $old $new]
            } elseif {$old ne $new} {
                set only_old {}
                foreach line $old {if {$line ni $new} {lappend only_old $line}}
                set only_new {}
                foreach line $new {if {$line ni $old} {lappend only_new $line}}
                lappend found [list $cell $part $only_old $only_new]
            }
        }
    }
    return $found
}

proc write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# ---- Comparison ------------------------------------------------------------------

test netlists-1 {device lines are compared by name, not by order} -setup {
    set folder [makeDirectory order]
    set one [write_file [file join $folder one.spice] \
        ".subckt a X Y\nR1 X Y 1k\nC1 X 0 1p\n.ends\n"]
    set two [write_file [file join $folder two.spice] \
        "* other order\n.subckt a X Y\nC1   X 0 1p\nR1 X\n+ Y 1k\n.ends\n"]
} -body {
    netlist_differences $one $two
} -cleanup {
    removeDirectory order
} -result {}

test netlists-2 {a changed size, a moved node and a lost device are all found} -setup {
    set folder [makeDirectory changed]
    set one [write_file [file join $folder one.spice] \
        ".subckt a X Y\nM1 X Y 0 0 n W=2\nM2 Y X 0 0 n W=1\nR1 X Y 1k\n.ends\n"]
    set two [write_file [file join $folder two.spice] \
        ".subckt a X Y\nM1 X Y 0 0 n W=4\nM2 X Y 0 0 n W=1\n.ends\n"]
} -body {
    netlist_differences $one $two
} -cleanup {
    removeDirectory changed
} -result {{a devices {{M1 X Y 0 0 n W=2} {M2 Y X 0 0 n W=1} {R1 X Y 1k}} {{M1 X Y 0 0 n W=4} {M2 X Y 0 0 n W=1}}}}

test netlists-3 {a swapped port order and a missing subcircuit are found} -setup {
    set folder [makeDirectory ports]
    set one [write_file [file join $folder one.spice] \
        ".subckt a X Y\nR1 X Y 1k\n.ends\n.subckt b P\nC1 P 0 1p\n.ends\n"]
    set two [write_file [file join $folder two.spice] \
        ".subckt a Y X\nR1 X Y 1k\n.ends\n"]
} -body {
    netlist_differences $one $two
} -cleanup {
    removeDirectory ports
} -result {{a ports {X Y} {Y X}} {b missing}}

test netlists-4 {a file with no subcircuit fails} -setup {
    set folder [makeDirectory empty]
    set one [write_file [file join $folder one.spice] "* nothing here\n"]
} -body {
    netlist_devices $one
} -cleanup {
    removeDirectory empty
} -returnCodes error -match glob -result {netlist_devices: no subcircuit in *}

test netlists-5 {a device outside a subcircuit fails} -setup {
    set folder [makeDirectory loose]
    set one [write_file [file join $folder one.spice] "R1 a b 1k\n.subckt a X\n.ends\n"]
} -body {
    netlist_devices $one
} -cleanup {
    removeDirectory loose
} -returnCodes error -match glob -result {netlist_devices: device outside a subcircuit in *}

# ---- Leaves --------------------------------------------------------------------

# Every leaf is netlisted afresh from xschem/ and must hold the devices, nodes
# and sizes recorded before the schematics were drawn with wires.
set leaves [lsort [glob -directory $recorded -tails *.spice]]

test netlists-6 {a recorded netlist exists for every leaf} -body {
    set leaves
} -result {ditlok_cp.spice ditlok_div8.spice ditlok_lf.spice ditlok_pfd.spice ditlok_vco.spice ditlok_vco_stage.spice}

set index 7
foreach leaf $leaves {
    set cell [file rootname $leaf]
    test netlists-$index "$cell netlists to its recorded devices" -setup {
        set folder [makeDirectory netlist_$cell]
        file mkdir [file join $folder home .xschem]
    } -body {
        exec env HOME=[file join $folder home] xschem -n -s -q -x \
            --rcfile [file join $root xschem xschemrc] \
            --tcl {set top_is_subckt 1; set undo_type memory} \
            -o $folder [file join $root xschem $cell.sch] >& /dev/null
        netlist_differences [file join $recorded $leaf] [file join $folder $leaf]
    } -cleanup {
        removeDirectory netlist_$cell
    } -result {}
    incr index
}

cleanupTests
