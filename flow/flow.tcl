#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# flow.tcl -- band search through the stock OpenROAD flow on sky130hd
# ---------------------------------------------------------------------------

namespace eval ::bandcal {
    variable corners {slow fast}
    variable copied  {flow/config.mk flow/ditlok_bandcal.sdc flow/flow.tcl rtl/ditlok_bandcal.sv}
}

# ---- Repair after the clock tree (inside the flow) -------------------------

# The SDC is read again once the tree exists, so the output budgets count
# from the tree's mean clock arrival before timing is repaired.
proc ::bandcal::repair_after_tree {} {
    set ::clock_tree_built 1
    read_sdc $::env(BANDCAL_SDC)
    estimate_parasitics -placement
    repair_timing_helper
    detailed_placement
}

# ---- Timing of one corner (openroad) ---------------------------------------

# Only the corner's own Liberty is loaded. The SPEF is read again after the
# SDC, because a load set after the parasitics is timed wrongly until then.
proc ::bandcal::time_corner {} {
    set ::clock_tree_built 1
    set corner  $::env(BANDCAL_CORNER)
    set results $::env(BANDCAL_RESULTS)
    set reports $::env(BANDCAL_REPORTS)
    set spef    [file join $results 6_final.spef]

    read_liberty $::env(BANDCAL_LIBERTY)
    read_db [file join $results 6_final.odb]
    read_spef $spef
    read_sdc $::env(BANDCAL_SDC)
    read_spef $spef

    check_setup -verbose
    report_checks -path_delay max -format slack_only -digits 3 > [file join $reports setup_$corner.rpt]
    report_checks -path_delay min -format slack_only -digits 3 > [file join $reports hold_$corner.rpt]
    report_checks -path_delay max -fields {slew cap fanout} -digits 3
    report_checks -path_delay min -fields {slew cap fanout} -digits 3

    if {$corner eq "slow"} {
        check_antennas -report_file [file join $reports antennas.rpt]
        report_design_area
        report_cell_usage
    }
}

# ---- Report parsing --------------------------------------------------------

proc ::bandcal::read_report {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "no report $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# The router writes an empty report when it leaves no violation. Each
# violation is a type line, its sources and its box.
proc ::bandcal::drc_violations {path} {
    set types 0
    set boxes 0
    foreach line [split [read_report $path] \n] {
        if {[regexp {^violation type: \S} $line]} {
            incr types
        } elseif {[regexp {^\s+bbox = \(.*\) on Layer \S+$} $line]} {
            incr boxes
        } elseif {![regexp {^\s+srcs:} $line] && [string trim $line] ne ""} {
            error "unexpected line in $path: $line"
        }
    }
    if {$types != $boxes} {
        error "$path has $types violation types but $boxes boxes"
    }
    return $types
}

# check_antennas lists only the nets that break a rule, each from a "Net:"
# line, with at least one ratio marked VIOLATED.
proc ::bandcal::antenna_violations {path} {
    set nets {}
    foreach line [split [read_report $path] \n] {
        if {[regexp {^Net: (\S+)$} $line -> net]} {
            lappend nets $net
            set marked($net) 0
        } elseif {[regexp {^\s+(Pin|Layer): |^\s+(Partial|Cumulative) area ratio: |^\s+Required ratio: } $line]} {
            if {![llength $nets]} {
                error "ratio before the first net in $path: $line"
            }
            if {[string first "(VIOLATED)" $line] >= 0} {
                set marked([lindex $nets end]) 1
            }
        } elseif {[string trim $line] ne ""} {
            error "unexpected line in $path: $line"
        }
    }
    foreach net $nets {
        if {!$marked($net)} {
            error "net $net in $path breaks no rule"
        }
    }
    return [llength $nets]
}

# report_checks -format slack_only gives one row for each path group, and
# the worst row is the figure.
proc ::bandcal::worst_slack {path} {
    set lines {}
    foreach line [split [read_report $path] \n] {
        if {[string trim $line] ne ""} {
            lappend lines [string trim $line]
        }
    }
    if {[llength $lines] < 3 || ![regexp {^Group\s+Slack$} [lindex $lines 0]]
            || ![regexp {^-+$} [lindex $lines 1]]} {
        error "$path is not a slack table"
    }
    set worst ""
    foreach line [lrange $lines 2 end] {
        if {[llength $line] != 2 || ![regexp {^-?[0-9]+\.[0-9]+$} [lindex $line 1]]} {
            error "unexpected row in $path: $line"
        }
        set slack [lindex $line 1]
        if {$worst eq "" || $slack < $worst} {
            set worst $slack
        }
    }
    return $worst
}

# ---- Flow run (tclsh) ------------------------------------------------------

proc ::bandcal::run_logged {log args} {
    if {[catch {exec {*}$args >& $log}]} {
        set handle [open $log r]
        set tail [lrange [split [string trimright [read $handle]] \n] end-19 end]
        close $handle
        error "[lindex $args 0] failed, see $log:\n[join $tail \n]"
    }
}

# Variables as the flow's own print-NAME target gives them.
proc ::bandcal::flow_variables {make names} {
    set values [dict create]
    foreach line [split [exec {*}$make {*}[lmap name $names {string cat print- $name}] 2>@1] \n] {
        if {[regexp {^(\w+): (.*)$} $line -> name value] && $name in $names} {
            dict set values $name [string trim $value]
        }
    }
    foreach name $names {
        if {![dict exists $values $name] || [dict get $values $name] eq ""} {
            error "the flow does not set $name"
        }
    }
    return $values
}

proc ::bandcal::main {} {
    variable corners
    variable copied
    global env

    set root [file dirname [file dirname [file normalize [info script]]]]
    if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
        set run [file normalize $env(SIGNOFF_DIR)]
    } else {
        set run [file join $root build flow]
    }
    set flow_home [expr {[info exists env(FLOW_HOME)] ? $env(FLOW_HOME) : "/opt/orfs/flow"}]

    # Run folder
    foreach folder {results logs reports objects timing} {
        file delete -force [file join $run $folder]
    }
    file mkdir [file join $run timing]
    foreach path $copied {
        file copy -force [file join $root $path] $run
    }

    # Yosys's abc can hang under a long TMPDIR.
    set env(TMPDIR) /tmp
    set env(BANDCAL_SDC) [file join $run ditlok_bandcal.sdc]
    set make [list make --no-print-directory -C $run -f [file join $flow_home Makefile] \
                  DESIGN_CONFIG=[file join $run config.mk] WORK_HOME=$run]

    # Stock flow
    run_logged [file join $run flow.log] {*}$make finish
    set flow [flow_variables $make {RESULTS_DIR REPORTS_DIR SLOW_LIB_FILES FAST_LIB_FILES}]

    # Timing, one corner a session
    set timing [file join $run timing]
    set env(BANDCAL_RESULTS) [file normalize [dict get $flow RESULTS_DIR]]
    set env(BANDCAL_REPORTS) $timing
    foreach corner $corners {
        set env(BANDCAL_CORNER)  $corner
        set env(BANDCAL_LIBERTY) [dict get $flow [string toupper $corner]_LIB_FILES]
        run_logged [file join $timing $corner.log] \
            openroad -exit -no_init -no_splash [file join $run flow.tcl]
    }

    # Figures
    set figures [list \
        drc_violations     [drc_violations [file join [dict get $flow REPORTS_DIR] 5_route_drc.rpt]] \
        antenna_violations [antenna_violations [file join $timing antennas.rpt]]]
    foreach corner $corners {
        lappend figures setup_slack_${corner}_ns [worst_slack [file join $timing setup_$corner.rpt]]
        lappend figures hold_slack_${corner}_ns  [worst_slack [file join $timing hold_$corner.rpt]]
    }
    foreach {name value} $figures {
        puts "$name = $value"
    }
}

# ---- Entry -----------------------------------------------------------------

# This file runs in three places. The flow sources it after clock tree
# synthesis (POST_CTS_TCL), openroad runs it once for each corner to time the
# final design, and tclsh runs it to drive both and print the figures.
if {[info commands repair_timing_helper] ne ""} {
    ::bandcal::repair_after_tree
} elseif {[info commands read_db] ne ""} {
    ::bandcal::time_corner
} elseif {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch ::bandcal::main message]} {
        puts stderr "flow.tcl: $message"
        exit 1
    }
}
