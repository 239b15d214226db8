# ---------------------------------------------------------------------------
# all.tcl -- runs every tcltest file of the project
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set scratch [file join [file dirname $here] build tests]
file mkdir $scratch
configure -testdir $here -tmpdir $scratch -singleproc 1 {*}$argv

array set totals {Passed 0 Failed 0 Skipped 0}
proc ::tcltest::cleanupTestsHook {} {
    variable numTests
    foreach key {Passed Failed Skipped} {
        set ::totals($key) $numTests($key)
    }
}
runAllTests

puts "$totals(Passed) passed, $totals(Failed) failed, $totals(Skipped) skipped"
if {$totals(Failed) > 0 || $totals(Passed) == 0} {
    exit 1
}
