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

cleanupTests
