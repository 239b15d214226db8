# ---------------------------------------------------------------------------
# flow.test -- cases for the flow script's report parsing
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root flow flow.tcl]

set cases [file join $root tests cases flow]

proc case {name} {
    file join $::cases $name
}

# ---- Routing violations ----------------------------------------------------

test drc-1 {each violation of the router's report counts once} -body {
    ::bandcal::drc_violations [case drc_three.rpt]
} -result 3
test drc-2 {an empty report is a clean route} -body {
    ::bandcal::drc_violations [case drc_clean.rpt]
} -result 0
test drc-3 {a missing report fails} -body {
    ::bandcal::drc_violations [case drc_none.rpt]
} -returnCodes error -match glob -result {no report *drc_none.rpt}
test drc-4 {a line of another kind fails} -body {
    ::bandcal::drc_violations [case drc_garbled.rpt]
} -returnCodes error -match glob -result {unexpected line in *: Routing finished}
test drc-5 {a violation without its box fails} -body {
    ::bandcal::drc_violations [case drc_cut.rpt]
} -returnCodes error -match glob -result {*2 violation types but 1 boxes}

# ---- Antenna violations ----------------------------------------------------

test antenna-1 {each net of the report counts once, whatever its pins} -body {
    ::bandcal::antenna_violations [case antennas_two.rpt]
} -result 2
test antenna-2 {an empty report has no violation} -body {
    ::bandcal::antenna_violations [case antennas_clean.rpt]
} -result 0
test antenna-3 {a missing report fails} -body {
    ::bandcal::antenna_violations [case antennas_none.rpt]
} -returnCodes error -match glob -result {no report *antennas_none.rpt}
test antenna-4 {log lines in place of the report fail} -body {
    ::bandcal::antenna_violations [case antennas_garbled.rpt]
} -returnCodes error -match glob -result {unexpected line in *ANT-0002*}
test antenna-5 {a listed net with no violated ratio fails} -body {
    ::bandcal::antenna_violations [case antennas_unmarked.rpt]
} -returnCodes error -match glob -result {net en in * breaks no rule}

# ---- Worst slack -----------------------------------------------------------

test slack-1 {the worst group is taken when it comes last} -body {
    ::bandcal::worst_slack [case slack_vco_worst.rpt]
} -result 2.263
test slack-2 {the worst group is taken when it comes first} -body {
    ::bandcal::worst_slack [case slack_first_worst.rpt]
} -result 0.157
test slack-3 {a negative slack between two positive ones is the worst} -body {
    ::bandcal::worst_slack [case slack_ref_worst.rpt]
} -result -0.157
test slack-4 {a table without a group fails} -body {
    ::bandcal::worst_slack [case slack_empty.rpt]
} -returnCodes error -match glob -result {*is not a slack table}
test slack-5 {a slack that is not a number fails} -body {
    ::bandcal::worst_slack [case slack_inf.rpt]
} -returnCodes error -match glob -result {unexpected row in *: ref_clk * INF}
test slack-6 {a full path report in place of the table fails} -body {
    ::bandcal::worst_slack [case slack_full_path.rpt]
} -returnCodes error -match glob -result {*is not a slack table}
test slack-7 {a missing report fails} -body {
    ::bandcal::worst_slack [case slack_none.rpt]
} -returnCodes error -match glob -result {no report *slack_none.rpt}

# ---- Flow variables and steps ----------------------------------------------

# printf stands in for the flow's make, and echoes each print target as a
# line of its own.
test variables-1 {variables are read from the flow's print lines} -body {
    ::bandcal::flow_variables {printf {%s\n} "RESULTS_DIR: /run/results" "REPORTS_DIR: /run/reports"} \
        {RESULTS_DIR REPORTS_DIR}
} -result {RESULTS_DIR /run/results REPORTS_DIR /run/reports}
test variables-2 {a variable that the flow leaves empty fails} -body {
    ::bandcal::flow_variables {printf {%s\n} "RESULTS_DIR: /run/results" "SLOW_LIB_FILES: "} \
        {RESULTS_DIR SLOW_LIB_FILES}
} -returnCodes error -result {the flow does not set SLOW_LIB_FILES}
test step-1 {a failed step fails with the end of its log} -body {
    set log [makeFile {} step.log]
    ::bandcal::run_logged $log sh -c {echo "[ERROR GRT-0118] Routing congestion too high."; exit 2}
} -returnCodes error -match glob -result {sh failed, see *step.log:*GRT-0118*}

cleanupTests
